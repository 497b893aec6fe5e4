gain_chain: whole channel, two pixel steps converted at each gain

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp

* PHOTODIODE
* Line 1 calibrates the photocurrent and settles the channel from its operating
* point. Lines 2 to 9 take steps of 20% and 80% of the pixel full scale at gains
* 1, 1, 2, 2, 4, 4, 8, 8 (0.4, 0.4, 0.3 and 0.15 V). Each line is converted in
* the next one.
.include $ROOT/benches/common/pixel.sp
vphoto photo 0 pwl(0 0.32 20.3u 0.32 20.301u 0.08 40.3u 0.08 40.301u 0.32 60.3u 0.32 60.301u 0.08
+ 80.3u 0.08 80.301u 0.32 100.3u 0.32 100.301u 0.06 120.3u 0.06 120.301u 0.24
+ 140.3u 0.24 140.301u 0.03 160.3u 0.03 160.301u 0.12)
gpd pix 0 photo 0 1.4786n

* GAIN GROUPS
* Set inside ph1 of lines 5, 7 and 9, as the sequencer does.
.include $ROOT/benches/common/gain_steps.sp

xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel
.include $ROOT/benches/common/column_load.sp

.control
set num_threads=1
save v(outp) v(outn) v(pix) v(samp) v(photo)

* PIXEL CALIBRATION
* Line 1 takes the current that 20.7 fF would need for its step. gpd is then
* scaled by the step reached, so every later line reaches its named step with
* 2.5% to spare whatever C_pd is at the corner.
stop when time > 16.5u
tran 5n 193.95u 0 20n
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

let pixstep = vector(8)
let vout = vector(8)
let k = 1
while k < 9
  let reset_edge = 2 * k + 1
  let signal_edge = 2 * k + 2
  let t_valid = k * 20u + 33.9u
  meas tran pix_reset find v(pix) when v(samp)=0.9 fall=$&reset_edge
  meas tran pix_signal find v(pix) when v(samp)=0.9 fall=$&signal_edge
  meas tran out_valid find vout_diff at=$&t_valid
  let pixstep[k - 1] = pix_reset - pix_signal
  let vout[k - 1] = out_valid
  let this_step = pix_reset - pix_signal
  echo "pixel_step_v = $&this_step"
  let t_named = k * 20u + 10u
  meas tran named find v(photo) at=$&t_named
  let reached = (this_step / named - 1) * 100
  echo "step_reached_pct = $&reached"
  echo "output_v = $&out_valid"
  let k = k + 1
end

let g1 = (vout[1] - vout[0]) / (pixstep[1] - pixstep[0])
let g2 = (vout[3] - vout[2]) / (pixstep[3] - pixstep[2])
let g4 = (vout[5] - vout[4]) / (pixstep[5] - pixstep[4])
let g8 = (vout[7] - vout[6]) / (pixstep[7] - pixstep[6])
let e1 = (g1 / 1 - 1) * 100
let e2 = (g2 / 2 - 1) * 100
let e4 = (g4 / 4 - 1) * 100
let e8 = (g8 / 8 - 1) * 100
echo "error_g1_pct = $&e1"
echo "error_g2_pct = $&e2"
echo "error_g4_pct = $&e4"
echo "error_g8_pct = $&e8"
.endc

.end
