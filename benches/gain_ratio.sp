gain_ratio: CDS stage alone, two steps at gain 1 and two at gain 8

.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp

* Bank line input through the output resistance of the transfer follower.
* Lines 1 and 2 settle the stage from its operating point (the common-mode
* refresh needs two lines). Lines 3 and 4 step 80 and 320 mV at gain 1, lines 5
* and 6 step 30 and 120 mV at gain 8.
vin in_s 0 pwl(0 1.2 44.15u 1.2 44.151u 1.12 54u 1.12 54.001u 1.2
+ 64.15u 1.2 64.151u 0.88 74u 0.88 74.001u 1.2
+ 84.15u 1.2 84.151u 1.17 94u 1.17 94.001u 1.2
+ 104.15u 1.2 104.151u 1.08 114u 1.08 114.001u 1.2)
rin in_s in 2k

vq_gain0 gain0 0 {vdd}
vq_gain1 q_gain1 0 pwl(0 0 82.2u 0 82.201u {vdd})
vq_gain2 q_gain2 0 pwl(0 0 82.2u 0 82.201u {vdd})
vq_gain3 q_gain3 0 pwl(0 0 82.2u 0 82.201u {vdd})
r_gain1 q_gain1 gain1 200
r_gain2 q_gain2 gain2 200
r_gain3 q_gain3 gain3 200

xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias
xcore in vcm refp refn rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn outp outn cmfb cmfb
+ nbias pbias ncas pcas vcmfb vdd 0 cds_core
.include $ROOT/benches/common/column_load.sp

.control
set num_threads=1
save v(outp) v(outn) v(xcore.linep)
tran 5n 113.95u 0 20n
let vout_diff = v(outp) - v(outn)

* Bank line levels just before rd opens at 3.95 and 13.95 us of the line
let step = vector(4)
let vout = vector(4)
let k = 1
while k < 5
  let t_reset = k * 20u + 23.94u
  let t_valid = k * 20u + 33.94u
  meas tran in_reset find v(xcore.linep) at=$&t_reset
  meas tran in_signal find v(xcore.linep) at=$&t_valid
  meas tran out_valid find vout_diff at=$&t_valid
  let step[k - 1] = in_reset - in_signal
  let vout[k - 1] = out_valid
  let k = k + 1
end
let g1 = (vout[1] - vout[0]) / (step[1] - step[0])
let g8 = (vout[3] - vout[2]) / (step[3] - step[2])
let ratio = g8 / g1
echo "ratio_g8_g1 = $&ratio"
.endc

.end
