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
xdrive3 high mux_en mux_en_b vdd 0 phase_driver
xmuxp outp muxp mux_en mux_en_b vdd 0 tgate
xmuxn outn muxn mux_en mux_en_b vdd 0 tgate
cmuxp muxp 0 2p
cmuxn muxn 0 2p
xcfp vcm outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn vcm outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* DC FEEDBACK, AC DRIVE
* The offset sources move the outputs apart by twice their value, and the inductors open the loop above
* a millihertz.
voffp outp fbn dc 0
voffn fbp outn dc 0
lfbn fbn inn 1e6
lfbp fbp inp 1e6
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac 0.5 180
csigp sigp inp 1
csign sign inn 1

.control
set num_threads=1
let a0min = 1000

foreach offset -0.3 -0.15 0 0.15 0.3
  alter voffp dc = $offset
  alter voffn dc = $offset
  op
  print v(outp) v(outn)
  ac dec 20 1 1e9
  let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  meas ac a0_point find gain_db at=10
  let a0min = min(a0min, a0_point)
end

alter voffp dc = 0
alter voffn dc = 0
ac dec 50 1e4 1e9
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac ugf when gain_db=0
let ugf_mhz = ugf/1e6
echo "ugf_ota_mhz = $&ugf_mhz"
echo "a0_ota_db = $&a0min"

op
let i_ota = abs(i(vsense))*1e6
let i_bias = abs(i(vsense_bias))*1e6
echo "i_ota_ua = $&i_ota"
echo "i_bias_ua = $&i_bias"
.endc
.end
