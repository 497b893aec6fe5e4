linearity: whole channel at gain 1, six pixel steps over the 0.4 V swing

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp

* PHOTODIODE
* Line 1 settles the channel from its operating point. Lines 2 to 7 take steps
* of 0, 80, 160, 240, 320 and 400 mV, 1.4786 pA a mV.
ipd pix 0 pwl(0 0 40.2u 0 40.3u 118.3p 60.2u 118.3p 60.3u 236.6p 80.2u 236.6p
+ 80.3u 354.9p 100.2u 354.9p 100.3u 473.2p 120.2u 473.2p 120.3u 591.4p)
xcpd pix 0 sky130_fd_pr__cap_mim_m3_1 W=2.9 L=2.9 MF=1 m=1

vq_gain0 gain0 0 {vdd}
vq_gain1 gain1 0 0
vq_gain2 gain2 0 0
vq_gain3 gain3 0 0

xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel
.include $ROOT/benches/common/mux_load.sp

.control
set num_threads=1
save v(outp) v(outn) v(pix) v(samp)
tran 5n 153.95u 0 20n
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
echo "inl_pct = $&inl"
echo "slope = $&slope"
.endc

.end
