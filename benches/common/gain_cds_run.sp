* CDS gain run: bank-line source, gain code, capacitor ratio and the measurement.
* The including deck drives the core's input from xin_s and names the core xcore.

* STEPS
* The source sits at the 1.2 V reset level and takes the signal level while
* rd_s is closed. Lines 1 and 2 settle the stage from its operating point
* (the common-mode refresh needs two lines), and lines 3 to 10 step 80, 320, 80,
* 320, 60, 240, 30 and 120 mV at gains 1, 1, 2, 2, 4, 4, 8, 8.
vxin xin_s 0 pwl(0 1.2 44.15u 1.2 44.151u 1.12 54u 1.12 54.001u 1.2
+ 64.15u 1.2 64.151u 0.88 74u 0.88 74.001u 1.2
+ 84.15u 1.2 84.151u 1.12 94u 1.12 94.001u 1.2
+ 104.15u 1.2 104.151u 0.88 114u 0.88 114.001u 1.2
+ 124.15u 1.2 124.151u 1.14 134u 1.14 134.001u 1.2
+ 144.15u 1.2 144.151u 0.96 154u 0.96 154.001u 1.2
+ 164.15u 1.2 164.151u 1.17 174u 1.17 174.001u 1.2
+ 184.15u 1.2 184.151u 1.08 194u 1.08 194.001u 1.2)

* GAIN GROUPS, set inside ph1 of lines 5, 7 and 9
.include $ROOT/benches/common/gain_steps.sp

* CAPACITOR RATIO
* Carried to the control block as a voltage.
.include $ROOT/benches/common/bank_ratio.sp
vratio ratio 0 {cu_over_cf}
rratio ratio 0 1meg

.control
set num_threads=1
save v(outp) v(outn) v(xcore.linep) v(ratio)
tran 5n 193.95u 0 20n
let vout_diff = v(outp) - v(outn)

* Bank line step: signal level less reset level, each just before rd opens (at
* 3.95 and 13.95 us of the line), as the source drove them.
let linestep = vector(8)
let vout = vector(8)
let k = 1
while k < 9
  let t_reset = k * 20u + 23.94u
  let t_valid = k * 20u + 33.94u
  meas tran line_reset find v(xcore.linep) at=$&t_reset
  meas tran line_signal find v(xcore.linep) at=$&t_valid
  meas tran out_valid find vout_diff at=$&t_valid
  let linestep[k - 1] = line_reset - line_signal
  let vout[k - 1] = out_valid
  let k = k + 1
end

meas tran ratio find v(ratio) at=1u
let e1 = ((vout[1] - vout[0]) / (linestep[1] - linestep[0]) / (1 * ratio) - 1) * 100
let e2 = ((vout[3] - vout[2]) / (linestep[3] - linestep[2]) / (2 * ratio) - 1) * 100
let e4 = ((vout[5] - vout[4]) / (linestep[5] - linestep[4]) / (4 * ratio) - 1) * 100
let e8 = ((vout[7] - vout[6]) / (linestep[7] - linestep[6]) / (8 * ratio) - 1) * 100
echo "error_g1_pct = $&e1"
echo "error_g2_pct = $&e2"
echo "error_g4_pct = $&e4"
echo "error_g8_pct = $&e8"
echo "cu_over_cf = $&ratio"

* Sign: zero level at -0.6 V, light toward +0.6 V
let zero = vout[0] - ratio * linestep[0]
echo "zero_v = $&zero"
let light = vout[7]
echo "light_g8_v = $&light"
.endc
