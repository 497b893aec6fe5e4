CDS OTA open-loop gain, unity-gain frequency and supply current

* SUPPLY, REFERENCE AND LEVELS
vdd vdd 0 {vdd}
vsense vdd vdd_ota 0
vsense_bias vdd vdd_bias 0
iref vdd_bias ibias 10u
vcm vcm 0 0.85
vhigh high 0 {vdd}
vlow low 0 0

xbias ibias nbias pbias ncas pcas vcmfb vdd_bias 0 bias

* AMPLIFIER
xota inp inn outp outn cmfb nbias pbias ncas pcas vdd_ota 0 cds_ota

* CMFB HELD IN PH2
xdrive1 low ph1 ph1_b vdd 0 phase_driver
xdrive2 high ph2 ph2_b vdd 0 phase_driver
xcmfb outp outn vcm vcmfb cmfb ph1 ph1_b ph2 ph2_b vdd 0 cds_cmfb

* The switched-capacitor loop leaves cmfb without a DC path. This source sets the operating point that
* the refresh reaches (Cc holding vcm - vcmfb) and the inductor hides it from every AC frequency.
bcm cmfb_dc 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(vcmfb)
lcm cmfb_dc cmfb 1e6

* LOADS
xload outp outn load_vref load_vocm high high 0 0 load_vref load_vref load_vocm load_vocm vdd 0 column_hold
vload_vref load_vref 0 0.45
vload_vocm load_vocm 0 0.85
xcfp vcm outp sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78
xcfn vcm outn sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78

* DC FEEDBACK, AC DRIVE
* The offset sources move the outputs apart by twice their value, and the inductors open the loop above
* a millihertz. vdrop lowers the input common mode along with the output step, as the plus bank does in
* ph2 (n (Vr - Vs)/18, which is 67 mV at gain 8 full scale and zero at dark).
voffp outp fbn dc 0
voffn fbp outn dc 0
vdropp fbn fbn_cm dc 0
vdropn fbp fbp_cm dc 0
lfbn fbn_cm inn 1e6
lfbp fbp_cm inp 1e6
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac 0.5 180
csigp sigp inp 1
csign sign inn 1

.control
set num_threads=1
let a0min = 1000
let marginmin = 1

* OUTPUT SWEEP
* Each output from 0.532 to 1.168 V: full scale plus the 3% gain tolerance of the 1.2 V swing.
foreach offset -0.318 -0.2 -0.1 0 0.1 0.2 0.318
  let drop = max(0, 0.0335 + 0.1117 * $offset)
  alter voffp dc = $offset
  alter voffn dc = $offset
  alter vdropp dc = $&drop
  alter vdropn dc = $&drop
  op
  * The tail margin is its Vds less its Vdsat, least at full scale where the input common mode is lowest
  let margin = v(xota.tail) - @m.xota.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
  print v(outp) v(outn) v(inp) margin
  let marginmin = min(marginmin, margin)
  ac dec 20 1 1e9
  let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  meas ac a0_point find gain_db at=10
  let a0min = min(a0min, a0_point)
end

* UNITY-GAIN FREQUENCY
alter voffp dc = 0
alter voffn dc = 0
alter vdropp dc = 0
alter vdropn dc = 0
ac dec 50 1e4 1e9
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac ugf when gain_db=0
let ugf_mhz = ugf/1e6
let tail_margin_mv = marginmin * 1000
echo "ugf_ota_mhz = $&ugf_mhz"
echo "a0_ota_db = $&a0min"
echo "tail_margin_mv = $&tail_margin_mv"

op
let i_ota = abs(i(vsense))*1e6
let i_bias = abs(i(vsense_bias))*1e6
echo "i_ota_ua = $&i_ota"
echo "i_bias_ua = $&i_bias"
.endc
.end
