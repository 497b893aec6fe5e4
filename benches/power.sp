power: whole channel over one line at gain 8, reference current included

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp

* A lit pixel (0.22 nA), so the drivers and amplifiers see a real line.
ipd pix 0 221.8p
.include $ROOT/benches/common/pixel.sp

.include $ROOT/benches/common/gain8.sp

xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel
.include $ROOT/benches/common/column_load.sp

.control
set num_threads=1
save i(vdd) v(vdd)
tran 5n 40u 0 20n

* The second line, after the first has set every held level
meas tran supply_current avg i(vdd) from=20u to=40u
meas tran supply_voltage avg v(vdd) from=20u to=40u
let power = -supply_current * supply_voltage * 1e6
echo "power_uw = $&power"
.endc

.end
