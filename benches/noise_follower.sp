Follower noise sampled onto Cb and Cr through the tgate

vdd vdd 0 {vdd}
vphase phase 0 {vdd}
btemp kelvin 0 v=temper+273.15

* F1 ONTO CB THROUGH SAMP
if1_bias vdd f1_nbias 10u
xf1_bias f1_nbias f1_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf1_phase phase f1_phase 1k
xf1_driver f1_phase f1_en f1_en_b vdd 0 phase_driver
vf1_src f1_in 0 dc 1.0 ac 0
xf1 f1_in f1_out f1_nbias vdd 0 pixel_follower
xf1_switch f1_out f1_cb f1_en f1_en_b vdd 0 tgate
cf1_wire f1_cb 0 5f
xf1_cb f1_cb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1

* F2 ONTO CR THROUGH WR_R
if2_bias vdd f2_nbias 10u
xf2_bias f2_nbias f2_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf2_phase phase f2_phase 1k
xf2_driver f2_phase f2_en f2_en_b vdd 0 phase_driver
vf2_src f2_in 0 dc 1.0 ac 0
xf2 f2_in f2_out f2_nbias vdd 0 transfer_follower
xf2_switch f2_out f2_cr f2_en f2_en_b vdd 0 tgate
cf2_wire f2_cr 0 5f
xf2_cr f2_cr 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1

* CAPACITOR REFERENCE
vcap cap 0 dc 0 ac 1
xcap cap 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1

.control
set num_threads=1
op
let kt = 1.380649e-23*v(kelvin)
set kt = $&kt
ac lin 1 1k 1k
let csample = imag(-i(vcap))/(2*pi*1k)
set csample = $&csample

set f1_worst = 0
set f2_worst = 0
set f1_cds_worst = 0
set f2_cds_worst = 0
* The CDS figures weight each spectrum with 2 sin^2(pi f dt), the per-sample share of the
* difference of two samples dt apart: 14 us between the two samp edges on Cb, 2 us between the
* wr_r and wr_s copies. Plot noiseN holds the spectrum of each noise run, the next one its totals.
set spectrum = 1
foreach level 0.8 1.0 1.2
  alter vf1_src dc = $level
  alter vf2_src dc = $level
  noise v(f1_cb) vf1_src dec 20 1 1g
  let ratio = onoise_total^2/($kt/$csample)
  if ratio > $f1_worst
    set f1_worst = $&ratio
  end
  setplot noise$spectrum
  let weighted = integ(onoise_spectrum^2*2*sin(pi*frequency*14u)^2)
  let ratio = weighted[length(weighted)-1]/($kt/$csample)
  if ratio > $f1_cds_worst
    set f1_cds_worst = $&ratio
  end
  let next = $spectrum+2
  set spectrum = $&next

  noise v(f2_cr) vf2_src dec 20 1 1g
  let ratio = onoise_total^2/($kt/$csample)
  if ratio > $f2_worst
    set f2_worst = $&ratio
  end
  setplot noise$spectrum
  let weighted = integ(onoise_spectrum^2*2*sin(pi*frequency*2u)^2)
  let ratio = weighted[length(weighted)-1]/($kt/$csample)
  if ratio > $f2_cds_worst
    set f2_cds_worst = $&ratio
  end
  let next = $spectrum+2
  set spectrum = $&next
end
let f1_noise_ktc = $f1_worst
let f2_noise_ktc = $f2_worst
let f1_noise_cds_ktc = $f1_cds_worst
let f2_noise_cds_ktc = $f2_cds_worst
print f1_noise_ktc f2_noise_ktc f1_noise_cds_ktc f2_noise_cds_ktc
.endc
.end
