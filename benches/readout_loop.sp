Read loop gain of the output driver at feedback factors 0.4 and 0.6, and its common-mode loop

* The differential loop is broken at the driver outputs, between the pads with their load and the select
* switch of plate A. The common-mode loop is broken between the driver's cmfb and cmfb_gate ports, which
* the readout joins with a wire. Every copy has its own bias cell, because the 1 A injections would
* otherwise couple between copies through shared bias nodes.

vdd vdd 0 {vdd}
vvref vref 0 0.45
vvocm vocm 0 0.85
vread ro_read 0 {vdd}

* ONE READ LOOP
* Plate A's and plate B's select switches are 1.15 kOhm each, and the other 63 channels hang on each
* input bus as off plate-B switches. The wire capacitance of the input bus is set from the control block,
* so that the feedback factor is exactly the one named.
.subckt read_loop vdd vref vocm ro_read outp outn fbp fbn cmfb cmfb_gate busp busn
iref vdd ibias 10u
xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias
xdriver busp busn outp outn vocm vref ro_read ro_sel cmfb cmfb_gate nbias vdd 0 output_driver

* pad load
cpadp outp 0 15p
rpadp outp adcp 50
cadcp adcp 0 15p
cpadn outn 0 15p
rpadn outn adcn 50
cadcn adcn 0 15p

* hold capacitors and their select switches
rselap fbp platap 1.15k
xchp platbp platap sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
rselbp platbp busp 1.15k
rselan fbn platan 1.15k
xchn platbn platan sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
rselbn platbn busn 1.15k

* off plate-B switches of the other channels
xoffp busp vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=63
xoffn busn vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=63

* The held charge leaves the input buses without a DC path. These sources and inductors hold them at
* vref plus half the differential output, which closes the differential loop at DC only.
bdcp busp_dc 0 v = v(vref) + (v(fbp) - v(fbn))/2
bdcn busn_dc 0 v = v(vref) - (v(fbp) - v(fbn))/2
ldcp busp_dc busp 1e9
ldcn busn_dc busn 1e9
.ends

* FEEDBACK FACTOR 0.4
xlow vdd vref vocm ro_read low_outp low_outn low_fbp low_fbn low_cmfb low_cmfb low_busp low_busn read_loop
cwire_low_p low_busp 0 1p
cwire_low_n low_busn 0 1p
vlow_p low_outp low_fbp dc 0 ac 0
vlow_n low_outn low_fbn dc 0 ac 0
ilow_p 0 low_fbp dc 0 ac 0
ilow_n 0 low_fbn dc 0 ac 0

* FEEDBACK FACTOR 0.6
xhigh vdd vref vocm ro_read high_outp high_outn high_fbp high_fbn high_cmfb high_cmfb high_busp high_busn
+ read_loop
cwire_high_p high_busp 0 0.3p
cwire_high_n high_busn 0 0.3p
vhigh_p high_outp high_fbp dc 0 ac 0
vhigh_n high_outn high_fbn dc 0 ac 0
ihigh_p 0 high_fbp dc 0 ac 0
ihigh_n 0 high_fbn dc 0 ac 0

* COMMON-MODE LOOP, AT BOTH FEEDBACK FACTORS
xcm_low vdd vref vocm ro_read cm_low_outp cm_low_outn cm_low_outp cm_low_outn cm_low_cmfb cm_low_gate
+ cm_low_busp cm_low_busn read_loop
cwire_cm_low_p cm_low_busp 0 1p
cwire_cm_low_n cm_low_busn 0 1p
vcm_low cm_low_cmfb cm_low_gate dc 0 ac 0
icm_low 0 cm_low_gate dc 0 ac 0

xcm_high vdd vref vocm ro_read cm_high_outp cm_high_outn cm_high_outp cm_high_outn cm_high_cmfb cm_high_gate
+ cm_high_busp cm_high_busn read_loop
cwire_cm_high_p cm_high_busp 0 0.3p
cwire_cm_high_n cm_high_busn 0 0.3p
vcm_high cm_high_cmfb cm_high_gate dc 0 ac 0
icm_high 0 cm_high_gate dc 0 ac 0

.control
set num_threads=1

* FEEDBACK FACTORS
* With the loop closed, the bus over the pad at 5 MHz is Ch/(Ch + Cwire + Cx). Two wire values give Ch and
* Cx, and the wire is then set for each named factor.
alter vlow_p acmag = 1
alter vlow_n acmag = 1
alter vlow_n acphase = 180
alter cwire_low_p = 0.5p
alter cwire_low_n = 0.5p
ac lin 1 5meg 5meg
let k = 1/abs((v(low_busp) - v(low_busn))/(v(low_fbp) - v(low_fbn))) - 1
set k0 = $&k
alter cwire_low_p = 1p
alter cwire_low_n = 1p
ac lin 1 5meg 5meg
let k = 1/abs((v(low_busp) - v(low_busn))/(v(low_fbp) - v(low_fbn))) - 1
set k1 = $&k
let ch = 0.5e-12/($k1 - $k0)
let cx = $k0*ch - 0.5e-12
let cwire_low = ch*(1/0.4 - 1) - cx
let cwire_high = ch*(1/0.6 - 1) - cx
let ch_pf = 1e12*ch
let cx_pf = 1e12*cx
echo "ch_pf = $&ch_pf"
echo "bus_fixed_pf = $&cx_pf"
alter cwire_low_p = $&cwire_low
alter cwire_low_n = $&cwire_low
alter cwire_high_p = $&cwire_high
alter cwire_high_n = $&cwire_high
alter cwire_cm_low_p = $&cwire_low
alter cwire_cm_low_n = $&cwire_low
alter cwire_cm_high_p = $&cwire_high
alter cwire_cm_high_n = $&cwire_high
alter vlow_p acmag = 0
alter vlow_n acmag = 0

* Tian's method: voltage injection, then current injection. The differential probes are driven in
* antiphase, so half the difference of the two sides is the half-circuit quantity.
alter vlow_p acmag = 1
alter vlow_n acmag = 1
alter vlow_n acphase = 180
alter vhigh_p acmag = 1
alter vhigh_n acmag = 1
alter vhigh_n acphase = 180
alter vcm_low acmag = 1
alter vcm_high acmag = 1
ac dec 40 1k 2g
let low_v1 = (v(low_fbp) - v(low_fbn))/2
let low_i1 = (i(vlow_p) - i(vlow_n))/2
let high_v1 = (v(high_fbp) - v(high_fbn))/2
let high_i1 = (i(vhigh_p) - i(vhigh_n))/2
let cm_low_v1 = v(cm_low_gate)
let cm_low_i1 = i(vcm_low)
let cm_high_v1 = v(cm_high_gate)
let cm_high_i1 = i(vcm_high)
let beta_low = abs((v(low_busp) - v(low_busn))/(v(low_fbp) - v(low_fbn)))
let beta_high = abs((v(high_busp) - v(high_busn))/(v(high_fbp) - v(high_fbn)))
meas ac beta_low_point find beta_low at=5meg
meas ac beta_high_point find beta_high at=5meg
set beta_low = $&beta_low_point
set beta_high = $&beta_high_point
set plot1 = $curplot

alter vlow_p acmag = 0
alter vlow_n acmag = 0
alter vhigh_p acmag = 0
alter vhigh_n acmag = 0
alter vcm_low acmag = 0
alter vcm_high acmag = 0
alter ilow_p acmag = 1
alter ilow_n acmag = 1
alter ilow_n acphase = 180
alter ihigh_p acmag = 1
alter ihigh_n acmag = 1
alter ihigh_n acphase = 180
alter icm_low acmag = 1
alter icm_high acmag = 1
ac dec 40 1k 2g
let low_v2 = (v(low_fbp) - v(low_fbn))/2
let low_i2 = (i(vlow_p) - i(vlow_n))/2
let high_v2 = (v(high_fbp) - v(high_fbn))/2
let high_i2 = (i(vhigh_p) - i(vhigh_n))/2
let cm_low_v2 = v(cm_low_gate)
let cm_low_i2 = i(vcm_low)
let cm_high_v2 = v(cm_high_gate)
let cm_high_i2 = i(vcm_high)

* LOOP GAINS AND MARGINS
let low_t = -1/(1 - 1/(2*({$plot1}.low_i1*low_v2 - {$plot1}.low_v1*low_i2) - {$plot1}.low_v1 - low_i2))
let high_t = -1/(1 - 1/(2*({$plot1}.high_i1*high_v2 - {$plot1}.high_v1*high_i2) - {$plot1}.high_v1 - high_i2))
let cm_low_t = -1/(1 - 1/(2*({$plot1}.cm_low_i1*cm_low_v2 - {$plot1}.cm_low_v1*cm_low_i2) - {$plot1}.cm_low_v1 - cm_low_i2))
let cm_high_t = -1/(1 - 1/(2*({$plot1}.cm_high_i1*cm_high_v2 - {$plot1}.cm_high_v1*cm_high_i2) - {$plot1}.cm_high_v1 - cm_high_i2))

let low_db = db(low_t)
let low_ph = 180/pi*cph(low_t)
meas ac low_fc when low_db=0 fall=last
meas ac low_phase find low_ph at=low_fc
let high_db = db(high_t)
let high_ph = 180/pi*cph(high_t)
meas ac high_fc when high_db=0 fall=last
meas ac high_phase find high_ph at=high_fc
let cm_low_db = db(cm_low_t)
let cm_low_ph = 180/pi*cph(cm_low_t)
meas ac cm_low_fc when cm_low_db=0 fall=last
meas ac cm_low_phase find cm_low_ph at=cm_low_fc
let cm_high_db = db(cm_high_t)
let cm_high_ph = 180/pi*cph(cm_high_t)
meas ac cm_high_fc when cm_high_db=0 fall=last
meas ac cm_high_phase find cm_high_ph at=cm_high_fc

* The driver's own unity-gain frequency is where the loop gain falls to the feedback factor.
let low_over_beta = low_db - db($beta_low)
meas ac ugf when low_over_beta=0 fall=last

* margins wrapped into one turn, because a resonance below the band can add a whole turn to cph
let pm_low = 180 + low_phase - 360*floor((low_phase + 180)/360)
let pm_high = 180 + high_phase - 360*floor((high_phase + 180)/360)
let pm_cm_low = 180 + cm_low_phase - 360*floor((cm_low_phase + 180)/360)
let pm_cm_high = 180 + cm_high_phase - 360*floor((cm_high_phase + 180)/360)
let pm_cm = min(pm_cm_low, pm_cm_high)
let fc_low_mhz = low_fc/1e6
let fc_high_mhz = high_fc/1e6
let ugf_mhz = ugf/1e6
echo "beta = $beta_low"
echo "beta = $beta_high"
echo "fc_mhz = $&fc_low_mhz"
echo "fc_mhz = $&fc_high_mhz"
echo "pm_deg = $&pm_low"
echo "pm_deg = $&pm_high"
echo "pm_cm_deg = $&pm_cm"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
