frames: whole channel from the sequencer, lines at gain 8, one at gain 1 between them

.include $ROOT/spice/carmine_channel.spice

.include $ROOT/benches/common/levels.sp

* PHOTODIODE
* Photocurrent changes only inside the reset phase of each line. Lines start at
* 0.5 us + 20 us (k - 1). Line 1 is the first after reset, whose output is not
* valid, and calibrates the photocurrent at full scale. Lines 2 to 8 take pixel
* steps of 0, 20, 50, 100, 150, 100 and 50 mV.
.include $ROOT/benches/common/pixel.sp
vphoto photo 0 pwl(0 0.15 20.8u 0.15 20.801u 0 40.8u 0 40.801u 0.02 60.8u 0.02 60.801u 0.05
+ 80.8u 0.05 80.801u 0.1 100.8u 0.1 100.801u 0.15 120.8u 0.15 120.801u 0.1
+ 140.8u 0.1 140.801u 0.05)
gpd pix 0 photo 0 1.4786n

* SEQUENCER
* The code is set in the middle of the line before the one it is meant for: gain
* code 3 (gain 8) for lines 1 to 6, 0 (gain 1) for line 7 alone, and 3 again for
* line 8. Each line is converted in the next one, at its own gain.
* The clock runs from the start. rst_n rises at 0.4 us, inside the 25 ns before
* an edge at 22.5 ns + k 50 ns, and the first line's rst rises at 0.5 us.
vclk_run clk_run 0 {vdd}
vrstn rst_n 0 pwl(0 0 0.4u 0 0.401u {vdd})
vgc0 gc0 0 pwl(0 {vdd} 110u {vdd} 110.001u 0 130u 0 130.001u {vdd})
vgc1 gc1 0 pwl(0 {vdd} 110u {vdd} 110.001u 0 130u 0 130.001u {vdd})
.include $ROOT/benches/common/sequencer.sp

* CHANNEL
xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel

.include $ROOT/benches/common/column_load.sp

* reltol 1e-4, as in line: there the held outputs moved by up to 3.4 mV at the
* default 1e-3 when the largest time step went from 20 to 5 ns, and at 1e-4 by
* 0.2 mV or less.
.options reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(pix) v(samp) v(photo)

* PIXEL CALIBRATION
* Line 1 takes the current that 20.7 fF would need for its step. gpd is then
* scaled by the step reached, so every later line reaches its named step with
* 2.5% to spare whatever C_pd is at the corner.
stop when time > 17u
tran 5n 174.7u 0 20n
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

* PIXEL STEPS
* pix at the falling edges of samp, which end the CDS interval of each line
let k = 2
let pixstep = vector(7)
while k < 9
  let reset_edge = 2 * k - 1
  let signal_edge = 2 * k
  meas tran pix_reset find v(pix) when v(samp)=0.9 fall=$&reset_edge
  meas tran pix_signal find v(pix) when v(samp)=0.9 fall=$&signal_edge
  let pixstep[k - 2] = pix_reset - pix_signal
  let k = k + 1
end

* OUTPUTS
* Each conversion is read at the end of its valid window in the next line,
* and again just after rd opens.
let vout = vector(7)
let k = 2
while k < 9
  let t_valid = 0.5u + k * 20u + 13.9u
  let t_held = t_valid + 0.15u
  meas tran out_valid find vout_diff at=$&t_valid
  meas tran out_held find vout_diff at=$&t_held
  meas tran outp_valid find v(outp) at=$&t_valid
  meas tran outn_valid find v(outn) at=$&t_valid
  let vout[k - 2] = out_valid
  let held = (out_held - out_valid) * 1000
  let cm = (outp_valid + outn_valid) / 2
  let step_mv = pixstep[k - 2] * 1000
  echo "pixel_step_mv = $&step_mv"
  echo "held_shift_mv = $&held"
  echo "out_cm_v = $&cm"
  let k = k + 1
end

* INTERVAL CHECK
* The CDS interval runs between the falling edges of samp, 14 us apart. On the
* 150 mV line the step must equal the pixel slope after the second sample
* (17 to 19 us of the line, same photocurrent) times that interval.
meas tran t_first when v(samp)=0.9 fall=11
meas tran t_second when v(samp)=0.9 fall=12
meas tran pix_late_a find v(pix) at=117.5u
meas tran pix_late_b find v(pix) at=119.5u
let interval_us = (t_second - t_first) * 1e6
let predicted = (pix_late_a - pix_late_b) / 2u * (t_second - t_first)
let step_check_pct = (pixstep[4] / predicted - 1) * 100
echo "interval_us = $&interval_us"
echo "step_check_pct = $&step_check_pct"

* The dark conversion is the zero of every step, and its own small pixel step
* (leakage into pix) is taken off each lit one. Its level shows the sign: dark
* reads near -0.6 V and light moves toward +0.6 V.
let dark = vout[0]
let full_scale_mv = pixstep[4] * 1000
echo "dark_v = $&dark"
echo "full_scale_mv = $&full_scale_mv"
foreach k 1 2 3 4 6
  let err = ((vout[$k] - dark) / (8 * (pixstep[$k] - pixstep[0])) - 1) * 100
  let pixel_mv = pixstep[$k] * 1000
  let output_mv = (vout[$k] - dark) * 1000
  echo "line_error_pct = $&err"
  echo "g8_pixel_mv = $&pixel_mv"
  echo "g8_output_mv = $&output_mv"
end
let err1 = ((vout[5] - dark) / (pixstep[5] - pixstep[0]) - 1) * 100
let pixel1_mv = pixstep[5] * 1000
let output1_mv = (vout[5] - dark) * 1000
echo "gain1_error_pct = $&err1"
echo "g1_pixel_mv = $&pixel1_mv"
echo "g1_output_mv = $&output1_mv"
.endc

.end
