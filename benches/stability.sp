stability: loop gain of both followers, the OTA in amplify and reset, and the common-mode loop

* The loop is broken at R1, the metal feedback wire inside each follower. A current source across R1
* stands for a series voltage source of R1 times that current, so xNAME.fb is the only inner net used.
* Every copy has its own bias diode and switch driver, because the 1 A injections would otherwise
* couple between copies through shared nodes.

vdd vdd 0 {vdd}
vf1_phase f1_phase 0 {vdd}
vf2_phase f2_phase 0 {vdd}
vf1_level f1_level 0 1.0
vf2_level f2_level 0 1.0

* FEEDBACK WIRE REFERENCE
vf1_wire f1_wire 0 1
rf1_wire f1_wire 0 sky130_fd_pr__res_generic_m1 w=0.14 l=20

* F1 LIGHTEST LOAD, SWITCH AND WIRE
if1_ltv_bias vdd f1_ltv_nbias 10u
xf1_ltv_bias f1_ltv_nbias f1_ltv_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf1_ltv_phase f1_phase f1_ltv_phase 1k
xf1_ltv_driver f1_ltv_phase f1_ltv_en f1_ltv_en_b vdd 0 phase_driver
rf1_ltv_src f1_level f1_ltv_in 10k
xf1_ltv f1_ltv_in f1_ltv_out f1_ltv_nbias vdd 0 pixel_follower
xf1_ltv_switch f1_ltv_out f1_ltv_far f1_ltv_en f1_ltv_en_b vdd 0 tgate
cf1_ltv_wire f1_ltv_far 0 5f
if1_ltv f1_ltv_out xf1_ltv.fb dc 0 ac 1

if1_lti_bias vdd f1_lti_nbias 10u
xf1_lti_bias f1_lti_nbias f1_lti_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf1_lti_phase f1_phase f1_lti_phase 1k
xf1_lti_driver f1_lti_phase f1_lti_en f1_lti_en_b vdd 0 phase_driver
rf1_lti_src f1_level f1_lti_in 10k
xf1_lti f1_lti_in f1_lti_out f1_lti_nbias vdd 0 pixel_follower
xf1_lti_switch f1_lti_out f1_lti_far f1_lti_en f1_lti_en_b vdd 0 tgate
cf1_lti_wire f1_lti_far 0 5f
if1_lti 0 f1_lti_out dc 0 ac 1

* F1 HEAVIEST LOAD, CB THROUGH SAMP
if1_hvv_bias vdd f1_hvv_nbias 10u
xf1_hvv_bias f1_hvv_nbias f1_hvv_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf1_hvv_phase f1_phase f1_hvv_phase 1k
xf1_hvv_driver f1_hvv_phase f1_hvv_en f1_hvv_en_b vdd 0 phase_driver
rf1_hvv_src f1_level f1_hvv_in 10k
xf1_hvv f1_hvv_in f1_hvv_out f1_hvv_nbias vdd 0 pixel_follower
xf1_hvv_switch f1_hvv_out f1_hvv_far f1_hvv_en f1_hvv_en_b vdd 0 tgate
cf1_hvv_wire f1_hvv_far 0 5f
xf1_hvv_load f1_hvv_far 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
if1_hvv f1_hvv_out xf1_hvv.fb dc 0 ac 1

if1_hvi_bias vdd f1_hvi_nbias 10u
xf1_hvi_bias f1_hvi_nbias f1_hvi_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf1_hvi_phase f1_phase f1_hvi_phase 1k
xf1_hvi_driver f1_hvi_phase f1_hvi_en f1_hvi_en_b vdd 0 phase_driver
rf1_hvi_src f1_level f1_hvi_in 10k
xf1_hvi f1_hvi_in f1_hvi_out f1_hvi_nbias vdd 0 pixel_follower
xf1_hvi_switch f1_hvi_out f1_hvi_far f1_hvi_en f1_hvi_en_b vdd 0 tgate
cf1_hvi_wire f1_hvi_far 0 5f
xf1_hvi_load f1_hvi_far 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
if1_hvi 0 f1_hvi_out dc 0 ac 1

* F2 LIGHTEST LOAD, SWITCH AND WIRE
if2_ltv_bias vdd f2_ltv_nbias 10u
xf2_ltv_bias f2_ltv_nbias f2_ltv_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf2_ltv_phase f2_phase f2_ltv_phase 1k
xf2_ltv_driver f2_ltv_phase f2_ltv_en f2_ltv_en_b vdd 0 phase_driver
rf2_ltv_src f2_level f2_ltv_in 10k
xf2_ltv f2_ltv_in f2_ltv_out f2_ltv_nbias vdd 0 transfer_follower
xf2_ltv_switch f2_ltv_out f2_ltv_far f2_ltv_en f2_ltv_en_b vdd 0 tgate
cf2_ltv_wire f2_ltv_far 0 5f
if2_ltv f2_ltv_out xf2_ltv.fb dc 0 ac 1

if2_lti_bias vdd f2_lti_nbias 10u
xf2_lti_bias f2_lti_nbias f2_lti_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf2_lti_phase f2_phase f2_lti_phase 1k
xf2_lti_driver f2_lti_phase f2_lti_en f2_lti_en_b vdd 0 phase_driver
rf2_lti_src f2_level f2_lti_in 10k
xf2_lti f2_lti_in f2_lti_out f2_lti_nbias vdd 0 transfer_follower
xf2_lti_switch f2_lti_out f2_lti_far f2_lti_en f2_lti_en_b vdd 0 tgate
cf2_lti_wire f2_lti_far 0 5f
if2_lti 0 f2_lti_out dc 0 ac 1

* F2 HEAVIEST LOAD, THE EIGHT BANK UNITS THROUGH THE BANK SWITCH
if2_hvv_bias vdd f2_hvv_nbias 10u
xf2_hvv_bias f2_hvv_nbias f2_hvv_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf2_hvv_phase f2_phase f2_hvv_phase 1k
xf2_hvv_driver f2_hvv_phase f2_hvv_en f2_hvv_en_b vdd 0 phase_driver
rf2_hvv_src f2_level f2_hvv_in 10k
xf2_hvv f2_hvv_in f2_hvv_out f2_hvv_nbias vdd 0 transfer_follower
xf2_hvv_switch f2_hvv_out f2_hvv_far f2_hvv_en f2_hvv_en_b vdd 0 tgate
cf2_hvv_wire f2_hvv_far 0 5f
xf2_hvv_load f2_hvv_far 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=8
if2_hvv f2_hvv_out xf2_hvv.fb dc 0 ac 1

if2_hvi_bias vdd f2_hvi_nbias 10u
xf2_hvi_bias f2_hvi_nbias f2_hvi_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf2_hvi_phase f2_phase f2_hvi_phase 1k
xf2_hvi_driver f2_hvi_phase f2_hvi_en f2_hvi_en_b vdd 0 phase_driver
rf2_hvi_src f2_level f2_hvi_in 10k
xf2_hvi f2_hvi_in f2_hvi_out f2_hvi_nbias vdd 0 transfer_follower
xf2_hvi_switch f2_hvi_out f2_hvi_far f2_hvi_en f2_hvi_en_b vdd 0 tgate
cf2_hvi_wire f2_hvi_far 0 5f
xf2_hvi_load f2_hvi_far 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=8
if2_hvi 0 f2_hvi_out dc 0 ac 1

* CDS CORE LOOPS

* The core brings each loop out split: outp and outn are the OTA pins, fbp and fbn the network that they
* drive, cmfb the CMFB output and cmfb_ota the OTA's sink gates. Each loop gets its own copy of this fixture
* and is broken between those pairs.

.subckt core_loop vdd vcm refp refn ph1e ph1 ph2 outp outn fbp fbn cmfb cmfb_ota
iref vdd ibias 10u
xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias

* Gain 8 with rd closed, the bank line held at vcm by the input.
xcore vcm vcm refp refn vdd ph1e ph1 ph2 vdd vdd vdd vdd outp outn fbp fbn cmfb cmfb_ota
+ nbias pbias ncas pcas vcmfb vdd 0 cds_core

* The refresh leaves cmfb without a DC path. This source holds the operating point that the refresh
* reaches (Cc charged to vcm - vcmfb), and the 10 MOhm keeps it out of the loop above a few kHz.
bservo servo 0 v = (v(fbp) + v(fbn))/2 - v(vcm) + v(vcmfb)
rservo servo cmfb 10meg

* In amplify the summing nodes hold the charge of the reset phase, which an operating point cannot
* see, and switch leakage at 105 C would pull them off. The inductors put them back at the reset level
* and are open at every frequency that the margins use.
lholdp xcore.inn fbp 1e6
lholdn xcore.inp fbn 1e6

* COLUMN HOLD LOAD
* Tracking in amplify, as from 4.15 us on, and open in reset.
xload outp outn load_vref load_vocm ph2 ph2 0 0 load_vref load_vref load_vocm load_vocm vdd 0 column_hold
vload_vref load_vref 0 0.45
vload_vocm load_vocm 0 0.85
.ends

* SUPPLY AND LEVELS
vota_dd ota_vdd 0 {vdd}
vota_cm ota_vcm 0 0.85
vota_refp ota_refp 0 0.55
vota_refn ota_refn 0 1.15
vota_high ota_high 0 {vdd}
vota_low ota_low 0 0

* AMPLIFY, DIFFERENTIAL LOOP
xota_amp ota_vdd ota_vcm ota_refp ota_refn ota_low ota_low ota_high ota_amp_outp ota_amp_outn ota_amp_netp
+ ota_amp_netn ota_amp_cmfb ota_amp_cmfb core_loop
vota_amp_p ota_amp_outp ota_amp_netp dc 0 ac 0
vota_amp_n ota_amp_outn ota_amp_netn dc 0 ac 0
iota_amp_p 0 ota_amp_netp dc 0 ac 0
iota_amp_n 0 ota_amp_netn dc 0 ac 0

* RESET, DIFFERENTIAL LOOP
xota_rst ota_vdd ota_vcm ota_refp ota_refn ota_high ota_high ota_low ota_rst_outp ota_rst_outn ota_rst_netp
+ ota_rst_netn ota_rst_cmfb ota_rst_cmfb core_loop
vota_rst_p ota_rst_outp ota_rst_netp dc 0 ac 0
vota_rst_n ota_rst_outn ota_rst_netn dc 0 ac 0
iota_rst_p 0 ota_rst_netp dc 0 ac 0
iota_rst_n 0 ota_rst_netn dc 0 ac 0

* AMPLIFY, COMMON-MODE LOOP
xota_cm ota_vdd ota_vcm ota_refp ota_refn ota_low ota_low ota_high ota_cm_outp ota_cm_outn ota_cm_outp
+ ota_cm_outn ota_cm_net ota_cm_cmfb core_loop
vota_cm_probe ota_cm_cmfb ota_cm_net dc 0 ac 0
iota_cm_probe 0 ota_cm_net dc 0 ac 0

.control
set num_threads=1

* OTA LOOPS

* Tian's method: voltage injection, then current injection. The differential probes are driven in
* antiphase, so half the difference of the two sides is the half-circuit quantity.
alter vota_amp_p acmag = 1
alter vota_amp_n acmag = 1
alter vota_amp_n acphase = 180
alter vota_rst_p acmag = 1
alter vota_rst_n acmag = 1
alter vota_rst_n acphase = 180
alter vota_cm_probe acmag = 1
ac dec 40 1 1e9
let ota_amp_v1 = (v(ota_amp_netp) - v(ota_amp_netn))/2
let ota_amp_i1 = (i(vota_amp_p) - i(vota_amp_n))/2
let ota_rst_v1 = (v(ota_rst_netp) - v(ota_rst_netn))/2
let ota_rst_i1 = (i(vota_rst_p) - i(vota_rst_n))/2
let ota_cm_v1 = v(ota_cm_net)
let ota_cm_i1 = i(vota_cm_probe)
set ota_plot1 = $curplot

alter vota_amp_p acmag = 0
alter vota_amp_n acmag = 0
alter vota_rst_p acmag = 0
alter vota_rst_n acmag = 0
alter vota_cm_probe acmag = 0
alter iota_amp_p acmag = 1
alter iota_amp_n acmag = 1
alter iota_amp_n acphase = 180
alter iota_rst_p acmag = 1
alter iota_rst_n acmag = 1
alter iota_rst_n acphase = 180
alter iota_cm_probe acmag = 1
ac dec 40 1 1e9
let ota_amp_v2 = (v(ota_amp_netp) - v(ota_amp_netn))/2
let ota_amp_i2 = (i(vota_amp_p) - i(vota_amp_n))/2
let ota_rst_v2 = (v(ota_rst_netp) - v(ota_rst_netn))/2
let ota_rst_i2 = (i(vota_rst_p) - i(vota_rst_n))/2
let ota_cm_v2 = v(ota_cm_net)
let ota_cm_i2 = i(vota_cm_probe)

* LOOP GAINS AND MARGINS
let ota_amp_t = -1/(1 - 1/(2*({$ota_plot1}.ota_amp_i1*ota_amp_v2 - {$ota_plot1}.ota_amp_v1*ota_amp_i2) - {$ota_plot1}.ota_amp_v1 - ota_amp_i2))
let ota_rst_t = -1/(1 - 1/(2*({$ota_plot1}.ota_rst_i1*ota_rst_v2 - {$ota_plot1}.ota_rst_v1*ota_rst_i2) - {$ota_plot1}.ota_rst_v1 - ota_rst_i2))
let ota_cm_t = -1/(1 - 1/(2*({$ota_plot1}.ota_cm_i1*ota_cm_v2 - {$ota_plot1}.ota_cm_v1*ota_cm_i2) - {$ota_plot1}.ota_cm_v1 - ota_cm_i2))

let ota_amp_db = db(ota_amp_t)
let ota_amp_ph = 180/pi*cph(ota_amp_t)
meas ac ota_amp_fc when ota_amp_db=0 fall=last
meas ac ota_amp_phase find ota_amp_ph at=ota_amp_fc
let ota_rst_db = db(ota_rst_t)
let ota_rst_ph = 180/pi*cph(ota_rst_t)
meas ac ota_rst_fc when ota_rst_db=0 fall=last
meas ac ota_rst_phase find ota_rst_ph at=ota_rst_fc
let ota_cm_db = db(ota_cm_t)
let ota_cm_ph = 180/pi*cph(ota_cm_t)
meas ac ota_cm_fc when ota_cm_db=0 fall=last
meas ac ota_cm_phase find ota_cm_ph at=ota_cm_fc

* margins wrapped into one turn, because a resonance below the band can add a whole turn to cph
let pm_amplify = 180 + ota_amp_phase - 360*floor((ota_amp_phase + 180)/360)
let pm_reset = 180 + ota_rst_phase - 360*floor((ota_rst_phase + 180)/360)
let pm_cm = 180 + ota_cm_phase - 360*floor((ota_cm_phase + 180)/360)
echo "pm_amplify_deg = $&pm_amplify"
echo "pm_reset_deg = $&pm_reset"
echo "pm_cm_deg = $&pm_cm"

* FOLLOWER LOOPS
op
let rfb = 1/abs(i(vf1_wire))
set rfb = $&rfb
set pm_pixel_worst = 180
set pm_transfer_worst = 180

foreach level 0.8 1.2
  alter vf1_level dc = $level
  alter vf2_level dc = $level
  ac dec 20 1 10g

  let tv = -v(f1_ltv_out)/(v(f1_ltv_out)+$rfb)
  let ix = (v(f1_lti_out)-v(xf1_lti.fb))/$rfb
  let ti = (1-ix)/ix
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let loop_dc = loop_db[0]
  meas ac f1_lt_ugf when loop_db=0 fall=1
  meas ac f1_lt_phase find loop_phase at=f1_lt_ugf
  let f1_lt_pm = 180+f1_lt_phase
  echo "f1_lt level $level ugf $&f1_lt_ugf pm $&f1_lt_pm dc_db $&loop_dc"
  if f1_lt_pm < $pm_pixel_worst
    set pm_pixel_worst = $&f1_lt_pm
  end

  let tv = -v(f1_hvv_out)/(v(f1_hvv_out)+$rfb)
  let ix = (v(f1_hvi_out)-v(xf1_hvi.fb))/$rfb
  let ti = (1-ix)/ix
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let loop_dc = loop_db[0]
  meas ac f1_hv_ugf when loop_db=0 fall=1
  meas ac f1_hv_phase find loop_phase at=f1_hv_ugf
  let f1_hv_pm = 180+f1_hv_phase
  echo "f1_hv level $level ugf $&f1_hv_ugf pm $&f1_hv_pm dc_db $&loop_dc"
  if f1_hv_pm < $pm_pixel_worst
    set pm_pixel_worst = $&f1_hv_pm
  end

  let tv = -v(f2_ltv_out)/(v(f2_ltv_out)+$rfb)
  let ix = (v(f2_lti_out)-v(xf2_lti.fb))/$rfb
  let ti = (1-ix)/ix
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let loop_dc = loop_db[0]
  meas ac f2_lt_ugf when loop_db=0 fall=1
  meas ac f2_lt_phase find loop_phase at=f2_lt_ugf
  let f2_lt_pm = 180+f2_lt_phase
  echo "f2_lt level $level ugf $&f2_lt_ugf pm $&f2_lt_pm dc_db $&loop_dc"
  if f2_lt_pm < $pm_transfer_worst
    set pm_transfer_worst = $&f2_lt_pm
  end

  let tv = -v(f2_hvv_out)/(v(f2_hvv_out)+$rfb)
  let ix = (v(f2_hvi_out)-v(xf2_hvi.fb))/$rfb
  let ti = (1-ix)/ix
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let loop_dc = loop_db[0]
  meas ac f2_hv_ugf when loop_db=0 fall=1
  meas ac f2_hv_phase find loop_phase at=f2_hv_ugf
  let f2_hv_pm = 180+f2_hv_phase
  echo "f2_hv level $level ugf $&f2_hv_ugf pm $&f2_hv_pm dc_db $&loop_dc"
  if f2_hv_pm < $pm_transfer_worst
    set pm_transfer_worst = $&f2_hv_pm
  end
end

let pm_pixel_deg = $pm_pixel_worst
let pm_transfer_deg = $pm_transfer_worst
print pm_pixel_deg pm_transfer_deg
.endc

.end
