gain_chain: whole channel, two pixel steps converted at each gain

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp

* PHOTODIODE
* Line 1 settles the channel from its operating point. Lines 2 to 9 take steps
* of 20% and 80% of the pixel full scale at gains 1, 1, 2, 2, 4, 4, 8, 8 (0.4,
* 0.4, 0.3 and 0.15 V), 1.4786 pA a mV. Each line is converted in the next one.
ipd pix 0 pwl(0 118.3p 40.2u 118.3p 40.3u 473.2p 60.2u 473.2p 60.3u 118.3p
+ 80.2u 118.3p 80.3u 473.2p 100.2u 473.2p 100.3u 88.7p 120.2u 88.7p 120.3u 354.9p
+ 140.2u 354.9p 140.3u 44.4p 160.2u 44.4p 160.3u 177.4p)
xcpd pix 0 sky130_fd_pr__cap_mim_m3_1 W=2.9 L=2.9 MF=1 m=1

* GAIN GROUPS
* Set inside ph1 of lines 5, 7 and 9, as the sequencer does.
.include $ROOT/benches/common/gain_steps.sp

xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel
.include $ROOT/benches/common/mux_load.sp

.control
set num_threads=1
save v(outp) v(outn) v(pix) v(samp)
tran 5n 193.95u 0 20n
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
