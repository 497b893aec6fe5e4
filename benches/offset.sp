offset: whole channel, one dark conversion at gain 8 over the real 14 us interval

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp

* Dark pixel: no photocurrent, only the junction leakage of the channel. Line 1
* settles the channel from its operating point, and line 2 is converted in line 3.
.include $ROOT/benches/common/pixel.sp

.include $ROOT/benches/common/gain8.sp

xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel
.include $ROOT/benches/common/column_load.sp

.control
set num_threads=1
save v(outp) v(outn)
tran 5n 53.95u 0 20n
let vout_diff = v(outp) - v(outn)
meas tran out_dark find vout_diff at=53.9u

* Against the zero level refp - refn = -0.6 V, referred to the pixel by gain 8
let offset = (out_dark + 0.6) / 8 * 1000
echo "offset_mv = $&offset"
.endc

.end
