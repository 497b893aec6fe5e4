readout: column holds read by the output driver into the pad load, select lines early and late

.include $ROOT/spice/carmine_readout.spice

vdd vdd 0 {vdd}
vvref vref 0 0.45
vvocm vocm 0 0.85
ibias vdd ibias 10u

* PAD LOAD
* 15 pF at each pin, then 50 Ohm to the ADC's 15 pF.
cpadp padp 0 15p
radcp padp adcp 50
cadcp adcp 0 15p
cpadn padn 0 15p
radcn padn adcn 50
cadcn adcn 0 15p

* HELD CHANNELS
* Every hold tracks its stage output from the operating point until hold_e opens at
* 50 ns and hold at 100 ns; the clamps close by 200 ns. Channels 0 to 7 are read
* with sel early by the skew, 8 to 15 with sel late, and both read one pattern:
* full scale of either sign after an equal and after an opposite neighbour, dark,
* and half scale. The other 48 channels hold zero.
vstage_m06p stage_m06p 0 0.55
vstage_m06n stage_m06n 0 1.15
vstage_m03p stage_m03p 0 0.7
vstage_m03n stage_m03n 0 1
vstage_p00p stage_p00p 0 0.85
vstage_p00n stage_p00n 0 0.85
vstage_p03p stage_p03p 0 1
vstage_p03n stage_p03n 0 0.7
vstage_p06p stage_p06p 0 1.15
vstage_p06n stage_p06n 0 0.55
vstage_rest stage_rest 0 0.85
vq_hold q_hold 0 pwl(0 {vdd} 100n {vdd} 101n 0)
r_hold q_hold hold 200
vq_hold_e q_hold_e 0 pwl(0 {vdd} 50n {vdd} 51n 0)
r_hold_e q_hold_e hold_e 200

* SCAN
* One sample every 100 ns from 300 ns: ro_read low for the reset clock and high for
* three; each sel rises 12.5 ns into its sample's reset clock and falls 12.5 ns into
* the next one, moved by the skew. The routed sequencer puts sel 11.8 to 13.0 ns
* from the edges of ro_read at its slow and fast corners, so sel runs 0.7 ns early
* and late.
.param skew=0.7n
vq_ro_read q_ro_read 0 pulse(0 {vdd} 325n 1n 1n 74n 100n)
r_ro_read q_ro_read ro_read 200
vq_sel0 q_sel0 0 pwl(0 0 {312.5e-9-skew} 0 {313.5e-9-skew} {vdd}
+ {412.5e-9-skew} {vdd} {413.5e-9-skew} 0)
r_sel0 q_sel0 sel0 200
vq_sel1 q_sel1 0 pwl(0 0 {412.5e-9-skew} 0 {413.5e-9-skew} {vdd}
+ {512.5e-9-skew} {vdd} {513.5e-9-skew} 0)
r_sel1 q_sel1 sel1 200
vq_sel2 q_sel2 0 pwl(0 0 {512.5e-9-skew} 0 {513.5e-9-skew} {vdd}
+ {612.5e-9-skew} {vdd} {613.5e-9-skew} 0)
r_sel2 q_sel2 sel2 200
vq_sel3 q_sel3 0 pwl(0 0 {612.5e-9-skew} 0 {613.5e-9-skew} {vdd}
+ {712.5e-9-skew} {vdd} {713.5e-9-skew} 0)
r_sel3 q_sel3 sel3 200
vq_sel4 q_sel4 0 pwl(0 0 {712.5e-9-skew} 0 {713.5e-9-skew} {vdd}
+ {812.5e-9-skew} {vdd} {813.5e-9-skew} 0)
r_sel4 q_sel4 sel4 200
vq_sel5 q_sel5 0 pwl(0 0 {812.5e-9-skew} 0 {813.5e-9-skew} {vdd}
+ {912.5e-9-skew} {vdd} {913.5e-9-skew} 0)
r_sel5 q_sel5 sel5 200
vq_sel6 q_sel6 0 pwl(0 0 {912.5e-9-skew} 0 {913.5e-9-skew} {vdd}
+ {1012.5e-9-skew} {vdd} {1013.5e-9-skew} 0)
r_sel6 q_sel6 sel6 200
vq_sel7 q_sel7 0 pwl(0 0 {1012.5e-9-skew} 0 {1013.5e-9-skew} {vdd}
+ {1112.5e-9-skew} {vdd} {1113.5e-9-skew} 0)
r_sel7 q_sel7 sel7 200
vq_sel8 q_sel8 0 pwl(0 0 {1112.5e-9+skew} 0 {1113.5e-9+skew} {vdd}
+ {1212.5e-9+skew} {vdd} {1213.5e-9+skew} 0)
r_sel8 q_sel8 sel8 200
vq_sel9 q_sel9 0 pwl(0 0 {1212.5e-9+skew} 0 {1213.5e-9+skew} {vdd}
+ {1312.5e-9+skew} {vdd} {1313.5e-9+skew} 0)
r_sel9 q_sel9 sel9 200
vq_sel10 q_sel10 0 pwl(0 0 {1312.5e-9+skew} 0 {1313.5e-9+skew} {vdd}
+ {1412.5e-9+skew} {vdd} {1413.5e-9+skew} 0)
r_sel10 q_sel10 sel10 200
vq_sel11 q_sel11 0 pwl(0 0 {1412.5e-9+skew} 0 {1413.5e-9+skew} {vdd}
+ {1512.5e-9+skew} {vdd} {1513.5e-9+skew} 0)
r_sel11 q_sel11 sel11 200
vq_sel12 q_sel12 0 pwl(0 0 {1512.5e-9+skew} 0 {1513.5e-9+skew} {vdd}
+ {1612.5e-9+skew} {vdd} {1613.5e-9+skew} 0)
r_sel12 q_sel12 sel12 200
vq_sel13 q_sel13 0 pwl(0 0 {1612.5e-9+skew} 0 {1613.5e-9+skew} {vdd}
+ {1712.5e-9+skew} {vdd} {1713.5e-9+skew} 0)
r_sel13 q_sel13 sel13 200
vq_sel14 q_sel14 0 pwl(0 0 {1712.5e-9+skew} 0 {1713.5e-9+skew} {vdd}
+ {1812.5e-9+skew} {vdd} {1813.5e-9+skew} 0)
r_sel14 q_sel14 sel14 200
vq_sel15 q_sel15 0 pwl(0 0 {1812.5e-9+skew} 0 {1813.5e-9+skew} {vdd}
+ {1912.5e-9+skew} {vdd} {1913.5e-9+skew} 0)
r_sel15 q_sel15 sel15 200
vunselected unselected 0 0

xro vdd 0 ibias vref vocm padp padn ro_read hold hold_e stage_p06p stage_p06n stage_m06p stage_m06n
+ stage_m06p stage_m06n stage_p06p stage_p06n stage_p06p stage_p06n stage_p00p stage_p00n stage_m03p
+ stage_m03n stage_p03p stage_p03n stage_p06p stage_p06n stage_m06p stage_m06n stage_m06p stage_m06n
+ stage_p06p stage_p06n stage_p06p stage_p06n stage_p00p stage_p00n stage_m03p stage_m03n stage_p03p
+ stage_p03n stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest
+ stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest
+ stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest
+ stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest
+ stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest
+ stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest
+ stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest
+ stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest
+ stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest
+ stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest
+ stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest stage_rest sel0 sel1 sel2 sel3
+ sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 unselected unselected unselected
+ unselected unselected unselected unselected unselected unselected unselected unselected unselected
+ unselected unselected unselected unselected unselected unselected unselected unselected unselected
+ unselected unselected unselected unselected unselected unselected unselected unselected unselected
+ unselected unselected unselected unselected unselected unselected unselected unselected unselected
+ unselected unselected unselected unselected unselected unselected unselected unselected unselected carmine_readout

.control
set num_threads=1
save v(padp) v(padn) v(ro_read) v(sel0) v(sel1)
tran 0.1n 1950n 0 1n
let vpad = v(padp) - v(padn)

* Pads at the end of each sample, where the ADC takes them
let out = vector(16)
let k = 0
while k < 16
  let t_sample = 300n + (k + 1) * 100n - 0.5n
  meas tran pad find vpad at=$&t_sample
  let out[k] = pad
  let k = k + 1
end
let level = vector(16)
let level[0] = 0.6
let level[1] = -0.6
let level[2] = -0.6
let level[3] = 0.6
let level[4] = 0.6
let level[5] = 0.0
let level[6] = -0.3
let level[7] = 0.3
let level[8] = 0.6
let level[9] = -0.6
let level[10] = -0.6
let level[11] = 0.6
let level[12] = 0.6
let level[13] = 0.0
let level[14] = -0.3
let level[15] = 0.3
let error = out - level

* FIGURES, ONE SET EACH FOR SEL EARLY AND LATE
* Full scale after an opposite neighbour against the same level after an equal one,
* gain from the two full scales after equal neighbours, offset of the dark channel,
* and the largest deviation of five levels from their straight line, in % of 1.2 V.
let first = 0
while first < 16
  let settle_negative = (error[first + 1] - error[first + 2]) * 1000
  let settle_positive = (error[first + 3] - error[first + 4]) * 1000
  echo "settling_mv = $&settle_negative"
  echo "settling_mv = $&settle_positive"
  let gain_error = ((out[first + 4] - out[first + 2]) / 1.2 - 1) * 100
  echo "gain_pct = $&gain_error"
  let offset = out[first + 5] * 1000
  echo "offset_mv = $&offset"
  let x = vector(5)
  let y = vector(5)
  let x[0] = -0.6
  let y[0] = out[first + 2]
  let x[1] = -0.3
  let y[1] = out[first + 6]
  let x[2] = 0
  let y[2] = out[first + 5]
  let x[3] = 0.3
  let y[3] = out[first + 7]
  let x[4] = 0.6
  let y[4] = out[first + 4]
  let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x) * mean(x))
  let intercept = mean(y) - slope * mean(x)
  let residual = y - (intercept + slope * x)
  let inl = vecmax(abs(residual)) / 1.2 * 100
  echo "nonlinearity_pct = $&inl"
  let first = first + 8
end
.endc

.end
