Output driver gain over the output range, supply current over full-scale reads, and reset-to-select gaps

.options method=gear

vdd vdd 0 {vdd}
vvref vref 0 0.45
vvocm vocm 0 0.85

* OPEN LOOP
* The sources hold each input at vref plus half the differential output less the offset, which closes the
* loop at DC with the outputs at vocm +- offset. The inductors open it above a millihertz.
iref_open vdd ibias_open 10u
xbias_open ibias_open nbias_open pbias_open ncas_open pcas_open vcmfb_open vdd 0 bias
vread_open read_open 0 {vdd}
xopen inp inn outp outn vocm vref read_open sel_open cm_open cm_open nbias_open vdd 0 output_driver
cpadp outp 0 15p
rpadp outp adcp 50
cadcp adcp 0 15p
cpadn outn 0 15p
rpadn outn adcn 50
cadcn adcn 0 15p
boffp dcp 0 v = v(vref) + (v(outp) - v(outn))/2 - v(offset)
boffn dcn 0 v = v(vref) - (v(outp) - v(outn))/2 + v(offset)
voffset offset 0 0
ldcp dcp inp 1e9
ldcn dcn inn 1e9
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac 0.5 180
csigp sigp inp 1
csign sign inn 1

* READ LOOP
* Plate A's and plate B's select switches are 1.15 kOhm each. The sources in series with Ch stand for the
* held charge: each steps to a full-scale level 8 ns into the read, after ro_sel has risen at every corner, and returns to zero once ro_rst has
* risen, so the reads alternate between +0.6 and -0.6 V and the last one runs long for its final value.
iref vdd ibias 10u
xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias
vsense vdd vdd_driver 0
vread read_src 0 pwl(0 0 25n 0 26n {vdd} 100n {vdd} 101n 0 125n 0 126n {vdd} 200n {vdd} 201n 0
+ 225n 0 226n {vdd} 300n {vdd} 301n 0 325n 0 326n {vdd} 400n {vdd} 401n 0 425n 0 426n {vdd} 700n {vdd})
rread read_src ro_read 200
xdriver busp busn padp padn vocm vref ro_read ro_sel cmfb cmfb nbias vdd_driver 0 output_driver

* ro_sel runs to the select gates of 64 holds and their wire
xselect_load ro_sel 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=1

crpadp padp 0 15p
rrpadp padp radcp 50
crdcp radcp 0 15p
crpadn padn 0 15p
rrpadn padn radcn 50
crdcn radcn 0 15p

rselap padp platap 1.15k
vheldp platap platap_held pwl(0 0 33n 0 34n 0.3 105n 0.3 106n 0 133n 0 134n -0.3 205n -0.3 206n 0
+ 233n 0 234n 0.3 305n 0.3 306n 0 333n 0 334n -0.3 405n -0.3 406n 0 433n 0 434n 0.3 700n 0.3)
xchp platbp platap_held sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
rselbp platbp busp 1.15k
rselan padn platan 1.15k
vheldn platan platan_held pwl(0 0 33n 0 34n -0.3 105n -0.3 106n 0 133n 0 134n 0.3 205n 0.3 206n 0
+ 233n 0 234n -0.3 305n -0.3 306n 0 333n 0 334n 0.3 405n 0.3 406n 0 433n 0 434n -0.3 700n -0.3)
xchn platbn platan_held sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
rselbn platbn busn 1.15k

* input bus wire and the other 63 channels' off plate-B switches
cbusp busp 0 1p
cbusn busn 0 1p
xoffp busp vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=63
xoffn busn vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=63

.control
set num_threads=1

* READS
save v(ro_read) v(ro_sel) v(xdriver.ro_rst) v(xdriver.ro_rst_b) v(padp) v(padn) i(vsense) v(vdd)
+ v(outp) v(outn) v(inp) v(inn)
tran 0.1n 700n

* A switch counts as closed once its gate is 10% of vdd from its off rail.
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran rst_n_open when v(xdriver.ro_rst)=$&low fall=2
meas tran rst_p_open when v(xdriver.ro_rst_b)=$&high rise=2
meas tran sel_close when v(ro_sel)=$&low rise=2
meas tran sel_open when v(ro_sel)=$&low fall=2
meas tran rst_n_close when v(xdriver.ro_rst)=$&low rise=2
meas tran rst_p_close when v(xdriver.ro_rst_b)=$&high fall=2
let gap_rise_ns = 1e9*(sel_close - max(rst_n_open, rst_p_open))
let gap_fall_ns = 1e9*(min(rst_n_close, rst_p_close) - sel_open)
echo "gap_ns = $&gap_rise_ns"
echo "gap_ns = $&gap_fall_ns"

meas tran idd avg i(vsense) from=25n to=425n
let idd_ma = 1000*idd
echo "idd_ma = $&idd_ma"

* The last read starts after a read of the other sign and the reset between them. The ADC samples 75 ns
* after ro_read rises; the same read 190 ns later is its final value.
let out = v(padp) - v(padn)
meas tran out_sample find out at=500n
meas tran out_final find out at=690n
let settle_mv = 1000*abs(out_sample - out_final)
meas tran padp_final find v(padp) at=690n
meas tran padn_final find v(padn) at=690n
let out_cm = (padp_final + padn_final)/2
echo "out_final_v = $&out_final"
echo "out_cm_v = $&out_cm"
echo "settle_mv = $&settle_mv"

* GAIN OVER THE OUTPUT RANGE
set a0_worst = 1000
foreach offset -0.3 -0.2 -0.1 0 0.1 0.2 0.3
  alter voffset dc = $offset
  op
  print v(outp) v(outn)
  ac dec 10 1 1k
  let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  meas ac a0_point find gain_db at=10
  if a0_point < $a0_worst
    set a0_worst = $&a0_point
  end
end
echo "a0_db = $a0_worst"
.endc
.end
