linearity: whole channel at gain 1, six pixel steps over the 0.4 V swing

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp

* PHOTODIODE
* Line 1 calibrates the photocurrent and settles the channel from its operating
* point. Lines 2 to 7 take steps of 0, 80, 160, 240, 320 and 400 mV.
.include $ROOT/benches/common/pixel.sp
vphoto photo 0 pwl(0 0.4 20.3u 0.4 20.301u 0 40.3u 0 40.301u 0.08 60.3u 0.08 60.301u 0.16
+ 80.3u 0.16 80.301u 0.24 100.3u 0.24 100.301u 0.32 120.3u 0.32 120.301u 0.4)
gpd pix 0 photo 0 1.4786n

vq_gain0 gain0 0 {vdd}
vq_gain1 gain1 0 0
vq_gain2 gain2 0 0
vq_gain3 gain3 0 0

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
tran 5n 153.95u 0 20n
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

let pixstep = vector(6)
let vout = vector(6)
let k = 1
while k < 7
  let reset_edge = 2 * k + 1
  let signal_edge = 2 * k + 2
  let t_valid = k * 20u + 33.9u
  meas tran pix_reset find v(pix) when v(samp)=0.9 fall=$&reset_edge
  meas tran pix_signal find v(pix) when v(samp)=0.9 fall=$&signal_edge
  meas tran out_valid find vout_diff at=$&t_valid
  let pixstep[k - 1] = pix_reset - pix_signal
  let vout[k - 1] = out_valid
  let k = k + 1
end

* Best-fit line by least squares, deviation in % of the 1.2 V full scale
let mx = mean(pixstep)
let my = mean(vout)
let slope = (mean(pixstep * vout) - mx * my) / (mean(pixstep * pixstep) - mx * mx)
let offset = my - slope * mx
let deviation = abs(vout - (slope * pixstep + offset))
let inl = vecmax(deviation) / 1.2 * 100
let swing_mv = pixstep[5] * 1000
echo "swing_mv = $&swing_mv"
echo "inl_pct = $&inl"
echo "slope = $&slope"
.endc

.end
