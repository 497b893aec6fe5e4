settling: whole channel at gain 8, full-scale step read from Cs through rd_s and F2, column hold load

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp
.include $ROOT/benches/common/gain8.sp

* PHOTODIODE
* Line 1 calibrates the photocurrent at full scale and settles the channel from its
* operating point, line 2 is dark and line 3 takes the 0.15 V full scale. Each line
* is converted in the next one, so the full-scale step reaches the bank when rd_s
* closes at 64.15 us.
.include $ROOT/benches/common/pixel.sp
vphoto photo 0 pwl(0 0.15 20.3u 0.15 20.301u 0 40.3u 0 40.301u 0.15)
gpd pix 0 photo 0 1.4786n

xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel
.include $ROOT/benches/common/column_load.sp

* A drift of a few uV/us is measured here, so the time step must not move it.
.options reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(pix) v(samp) v(photo)

* PIXEL CALIBRATION
* Line 1 takes the current that 20.7 fF would need for its step. gpd is then
* scaled by the step reached, so line 3 reaches its named step with 2.5% to
* spare whatever C_pd is at the corner.
stop when time > 16.5u
tran 5n 73.8u 0 20n
meas tran cal_reset find v(pix) when v(samp)=0.9 fall=1
meas tran cal_signal find v(pix) when v(samp)=0.9 fall=2
meas tran cal_first when v(samp)=0.9 fall=1
meas tran cal_second when v(samp)=0.9 fall=2
meas tran cal_named find v(photo) at=10u
let g_pd = 1.4786n * 1.025 * cal_named / (cal_reset - cal_signal)
let c_pd_ff = 1.4786n * cal_named * (cal_second - cal_first) / (cal_reset - cal_signal) * 1e15
echo "c_pd_ff = $&c_pd_ff"
alter gpd gain = $&g_pd
delete all
resume
let vout_diff = v(outp) - v(outn)

meas tran pix_reset find v(pix) when v(samp)=0.9 fall=5
meas tran pix_signal find v(pix) when v(samp)=0.9 fall=6
let step_mv = (pix_reset - pix_signal) * 1000
echo "full_scale_mv = $&step_mv"

* FULL-SCALE STEP
* rd_s closes at 64.15 us. The final value is taken just before hold_e opens at
* 73.80 us, where the column hold freezes its charge; the hold's own switch kicks
* the output by about 0.5 mV at 73.85 us, which the held charge no longer sees.
meas tran out_4us find vout_diff at=68.15u
meas tran out_final find vout_diff at=73.79u
let error = (out_4us - out_final) * 1000
echo "error_mv = $&error"
echo "out_final_v = $&out_final"

* DARK LINE
* The same interval in the conversion of line 2, where Cs sits near the reset
* level. The full-scale step is taken from this line's output.
meas tran dark_4us find vout_diff at=48.15u
meas tran dark_final find vout_diff at=53.79u
let dark_drift = (dark_4us - dark_final) * 1000
let output_step = out_final - dark_final
echo "dark_drift_mv = $&dark_drift"
echo "output_step_v = $&output_step"

* Output waveform for the datasheet's settling figure
wrdata settling.txt vout_diff
.endc

.end
