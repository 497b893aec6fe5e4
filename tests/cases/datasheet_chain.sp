chain: pixel follower into the CDS-gain core
.include $ROOT/build/netlist/pixel_follower.spice
.include datasheet_channel.spice
vdd vdd 0 {vdd}
xchannel pix out vdd 0 datasheet_channel
.control
set num_threads=1
.endc
.end
