* channel above the cells
.subckt datasheet_channel pix out vdd vss
xf1 pix f1out nbias vdd vss pixel_follower
* xdead f1out out vdd vss cds_dead
xcore f1out vcm out outn
+ nbias vdd vss cds_core
.ends
