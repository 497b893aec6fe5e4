line: whole channel from the sequencer at gain 8, dark, full-scale, 10 mV and over-range lines

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/benches/common/levels.sp

* PHOTODIODE
* Line 1 is the first after reset, whose output is not valid, and calibrates the
* photocurrent at full scale. Line 2 is dark, line 3 takes the 0.15 V full scale,
* line 4 a 10 mV step, the smallest that the gain rows cover, line 5 a 0.5 V
* over-range step, and line 6 a 35 mV step just after it. Line 5 aims 2% higher,
* because C_pd grows below the 0.8 V end of the swing and the calibration does not
* see it.
.include $ROOT/benches/common/pixel.sp
vphoto photo 0 pwl(0 0.15 20.8u 0.15 20.801u 0 40.8u 0 40.801u 0.15 60.8u 0.15 60.801u 0.01
+ 80.8u 0.01 80.801u 0.51 100.8u 0.51 100.801u 0.035)
gpd pix 0 photo 0 1.4786n

* SEQUENCER AT GAIN 8
* The clock runs from the start. rst_n rises at 0.4 us, inside the 25 ns before
* an edge at 22.5 ns + k 50 ns, and the first line's rst rises at 0.5 us.
vclk_run clk_run 0 {vdd}
vrstn rst_n 0 pwl(0 0 0.4u 0 0.401u {vdd})
vgc0 gc0 0 {vdd}
vgc1 gc1 0 {vdd}
.include $ROOT/benches/common/sequencer.sp

xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel
.include $ROOT/benches/common/column_load.sp

* reltol 1e-4: at the default 1e-3 the held outputs moved by up to 3.4 mV when the
* largest time step went from 20 to 5 ns; at 1e-4 by 0.2 mV or less.
.options reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(pix) v(samp) v(photo)

* PIXEL CALIBRATION
* Line 1 takes the current that 20.7 fF would need for its step. gpd is then
* scaled by the step reached, so every later line reaches its named step with
* 2.5% to spare whatever C_pd is at the corner.
stop when time > 17u
tran 5n 134.5u 0 20n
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

meas tran pix_reset_dark find v(pix) when v(samp)=0.9 fall=3
meas tran pix_signal_dark find v(pix) when v(samp)=0.9 fall=4
meas tran pix_reset find v(pix) when v(samp)=0.9 fall=5
meas tran pix_signal find v(pix) when v(samp)=0.9 fall=6
meas tran pix_reset_small find v(pix) when v(samp)=0.9 fall=7
meas tran pix_signal_small find v(pix) when v(samp)=0.9 fall=8
meas tran pix_reset_over find v(pix) when v(samp)=0.9 fall=9
meas tran pix_signal_over find v(pix) when v(samp)=0.9 fall=10
meas tran pix_reset_after find v(pix) when v(samp)=0.9 fall=11
meas tran pix_signal_after find v(pix) when v(samp)=0.9 fall=12
meas tran out_dark find vout_diff at=54.4u
meas tran out_light find vout_diff at=74.4u
meas tran out_small find vout_diff at=94.4u
meas tran out_after find vout_diff at=134.4u
meas tran outp_light find v(outp) at=74.4u
meas tran outn_light find v(outn) at=74.4u

* The dark line's pixel step is not zero when hot (leakage into pix over the
* interval), so each gain is taken between the dark line and the lit one.
let step_dark = pix_reset_dark - pix_signal_dark
let step = pix_reset - pix_signal
let step_small = pix_reset_small - pix_signal_small
let step_over = pix_reset_over - pix_signal_over
let step_after = pix_reset_after - pix_signal_after
let err = ((out_light - out_dark) / (8 * (step - step_dark)) - 1) * 100
let err_small = ((out_small - out_dark) / (8 * (step_small - step_dark)) - 1) * 100
let err_after = ((out_after - out_dark) / (8 * (step_after - step_dark)) - 1) * 100
let cm = (outp_light + outn_light) / 2
let dark_step_mv = step_dark * 1000
let step_mv = step * 1000
let step_small_mv = step_small * 1000
let light_small_mv = (step_small - step_dark) * 1000
let step_over_mv = step_over * 1000
let step_after_mv = step_after * 1000
echo "line_error_pct = $&err"
echo "line_error_pct = $&err_small"
echo "after_overrange_error_pct = $&err_after"
echo "dark_step_mv = $&dark_step_mv"
echo "full_scale_mv = $&step_mv"
echo "small_step_mv = $&step_small_mv"
echo "small_light_step_mv = $&light_small_mv"
echo "overrange_step_mv = $&step_over_mv"
echo "after_overrange_step_mv = $&step_after_mv"
echo "dark_v = $&out_dark"
echo "out_cm_v = $&cm"
.endc

.end
