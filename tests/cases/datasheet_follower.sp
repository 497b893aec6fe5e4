follower: open-loop gain of the pixel follower
vdd vdd 0 {vdd}
xf1 in out nbias vdd 0 pixel_follower w=1
.control
set num_threads=1
.endc
.end
