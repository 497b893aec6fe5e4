Follower DC transfer, open-loop gain, offset, input capacitance and settling

* Open-loop gain comes from double injection at 1 Hz across R1, the metal feedback wire inside each
* follower (see stability.sp). Every copy has its own bias diode and switch driver.

vdd vdd 0 {vdd}
vphase phase 0 {vdd}
vlevel level 0 1.0

* FEEDBACK WIRE REFERENCE
vwire wire 0 1
rwire wire 0 sky130_fd_pr__res_generic_m1 w=0.14 l=20

* F1 LOADED BY CB THROUGH SAMP
if1_v_bias vdd f1_v_nbias 10u
xf1_v_bias f1_v_nbias f1_v_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf1_v_phase phase f1_v_phase 1k
xf1_v_driver f1_v_phase f1_v_en f1_v_en_b vdd 0 phase_driver
rf1_v_src level f1_v_in 10k
xf1_v f1_v_in f1_v_out f1_v_nbias vdd 0 pixel_follower
xf1_v_switch f1_v_out f1_v_far f1_v_en f1_v_en_b vdd 0 tgate
cf1_v_wire f1_v_far 0 5f
xf1_v_load f1_v_far 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
if1_v f1_v_out xf1_v.fb dc 0 ac 1

if1_i_bias vdd f1_i_nbias 10u
xf1_i_bias f1_i_nbias f1_i_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf1_i_phase phase f1_i_phase 1k
xf1_i_driver f1_i_phase f1_i_en f1_i_en_b vdd 0 phase_driver
rf1_i_src level f1_i_in 10k
xf1_i f1_i_in f1_i_out f1_i_nbias vdd 0 pixel_follower
xf1_i_switch f1_i_out f1_i_far f1_i_en f1_i_en_b vdd 0 tgate
cf1_i_wire f1_i_far 0 5f
xf1_i_load f1_i_far 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1
if1_i 0 f1_i_out dc 0 ac 1

if1_c_bias vdd f1_c_nbias 10u
xf1_c_bias f1_c_nbias f1_c_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf1_c_phase phase f1_c_phase 1k
xf1_c_driver f1_c_phase f1_c_en f1_c_en_b vdd 0 phase_driver
vf1_c_src f1_c_in 0 dc 1.0 ac 0
xf1_c f1_c_in f1_c_out f1_c_nbias vdd 0 pixel_follower
xf1_c_switch f1_c_out f1_c_far f1_c_en f1_c_en_b vdd 0 tgate
cf1_c_wire f1_c_far 0 5f
xf1_c_load f1_c_far 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=1

* F2 LOADED BY THE EIGHT BANK UNITS THROUGH THE BANK SWITCH
if2_v_bias vdd f2_v_nbias 10u
xf2_v_bias f2_v_nbias f2_v_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf2_v_phase phase f2_v_phase 1k
xf2_v_driver f2_v_phase f2_v_en f2_v_en_b vdd 0 phase_driver
rf2_v_src level f2_v_in 10k
xf2_v f2_v_in f2_v_out f2_v_nbias vdd 0 transfer_follower
xf2_v_switch f2_v_out f2_v_far f2_v_en f2_v_en_b vdd 0 tgate
cf2_v_wire f2_v_far 0 5f
xf2_v_load f2_v_far 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=8
if2_v f2_v_out xf2_v.fb dc 0 ac 1

if2_i_bias vdd f2_i_nbias 10u
xf2_i_bias f2_i_nbias f2_i_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf2_i_phase phase f2_i_phase 1k
xf2_i_driver f2_i_phase f2_i_en f2_i_en_b vdd 0 phase_driver
rf2_i_src level f2_i_in 10k
xf2_i f2_i_in f2_i_out f2_i_nbias vdd 0 transfer_follower
xf2_i_switch f2_i_out f2_i_far f2_i_en f2_i_en_b vdd 0 tgate
cf2_i_wire f2_i_far 0 5f
xf2_i_load f2_i_far 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=8
if2_i 0 f2_i_out dc 0 ac 1

if2_c_bias vdd f2_c_nbias 10u
xf2_c_bias f2_c_nbias f2_c_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf2_c_phase phase f2_c_phase 1k
xf2_c_driver f2_c_phase f2_c_en f2_c_en_b vdd 0 phase_driver
vf2_c_src f2_c_in 0 dc 1.0 ac 0
xf2_c f2_c_in f2_c_out f2_c_nbias vdd 0 transfer_follower
xf2_c_switch f2_c_out f2_c_far f2_c_en f2_c_en_b vdd 0 tgate
cf2_c_wire f2_c_far 0 5f
xf2_c_load f2_c_far 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=8

* F2 SETTLING, 0.4 V STEPS DOWN AND UP
vstep step 0 pwl(0 1.2 0.2u 1.2 0.205u 0.8 2.2u 0.8 2.205u 1.2)
rstep step f2_s_in 10k
cf2_s_in f2_s_in 0 3f
if2_s_bias vdd f2_s_nbias 10u
xf2_s_bias f2_s_nbias f2_s_nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf2_s_phase phase f2_s_phase 1k
xf2_s_driver f2_s_phase f2_s_en f2_s_en_b vdd 0 phase_driver
xf2_s f2_s_in f2_s_out f2_s_nbias vdd 0 transfer_follower
xf2_s_switch f2_s_out f2_s_far f2_s_en f2_s_en_b vdd 0 tgate
cf2_s_wire f2_s_far 0 5f
xf2_s_load f2_s_far 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=8

.control
set num_threads=1
op
let rfb = 1/abs(i(vwire))
set rfb = $&rfb

* OFFSET OVER THE DC TRANSFER
dc vlevel 0.8 1.25 0.005
let offset_pixel = 1000*(v(f1_v_out)-v(f1_v_in))
let offset_transfer = 1000*(v(f2_v_out)-v(f2_v_in))
meas dc f1_off_max max offset_pixel from=0.8 to=1.2
meas dc f1_off_min min offset_pixel from=0.8 to=1.2
meas dc f2_off_max max offset_transfer from=0.8 to=1.2
meas dc f2_off_min min offset_transfer from=0.8 to=1.2
if abs(f1_off_max) > abs(f1_off_min)
  let offset_pixel_mv = f1_off_max
else
  let offset_pixel_mv = f1_off_min
end
if abs(f2_off_max) > abs(f2_off_min)
  let offset_transfer_mv = f2_off_max
else
  let offset_transfer_mv = f2_off_min
end
print offset_pixel_mv offset_transfer_mv

* OPEN-LOOP GAIN AND INPUT CAPACITANCE
set a0_pixel = 1000
set a0_transfer = 1000
set cin_pixel = 0
set cin_transfer = 0
foreach level 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
  alter vlevel dc = $level
  alter vf1_c_src dc = $level
  alter vf2_c_src dc = $level
  alter vf1_c_src ac = 0
  alter vf2_c_src ac = 0
  alter if1_v ac = 1
  alter if1_i ac = 1
  alter if2_v ac = 1
  alter if2_i ac = 1
  ac lin 1 1 1
  let tv = -v(f1_v_out)/(v(f1_v_out)+$rfb)
  let ix = (v(f1_i_out)-v(xf1_i.fb))/$rfb
  let ti = (1-ix)/ix
  let gain = db((tv*ti-1)/(tv+ti+2))
  if gain < $a0_pixel
    set a0_pixel = $&gain
  end
  let tv = -v(f2_v_out)/(v(f2_v_out)+$rfb)
  let ix = (v(f2_i_out)-v(xf2_i.fb))/$rfb
  let ti = (1-ix)/ix
  let gain = db((tv*ti-1)/(tv+ti+2))
  if gain < $a0_transfer
    set a0_transfer = $&gain
  end

  alter vf1_c_src ac = 1
  alter vf2_c_src ac = 1
  alter if1_v ac = 0
  alter if1_i ac = 0
  alter if2_v ac = 0
  alter if2_i ac = 0
  ac lin 1 100k 100k
  let cin = 1e15*imag(-i(vf1_c_src))/(2*pi*100k)
  if cin > $cin_pixel
    set cin_pixel = $&cin
  end
  let cin = 1e15*imag(-i(vf2_c_src))/(2*pi*100k)
  if cin > $cin_transfer
    set cin_transfer = $&cin
  end
end

* HEADROOM AT THE RESET LEVEL PLUS THE RESET KICK
* A diode-side input device or cascode pushed into triode at 1.25 V shows as a collapse of this gain.
alter vlevel dc = 1.25
alter vf1_c_src ac = 0
alter vf2_c_src ac = 0
alter if1_v ac = 1
alter if1_i ac = 1
alter if2_v ac = 1
alter if2_i ac = 1
ac lin 1 1 1
let tv = -v(f1_v_out)/(v(f1_v_out)+$rfb)
let ix = (v(f1_i_out)-v(xf1_i.fb))/$rfb
let ti = (1-ix)/ix
let a0_pixel_1v25_db = db((tv*ti-1)/(tv+ti+2))
let tv = -v(f2_v_out)/(v(f2_v_out)+$rfb)
let ix = (v(f2_i_out)-v(xf2_i.fb))/$rfb
let ti = (1-ix)/ix
let a0_transfer_1v25_db = db((tv*ti-1)/(tv+ti+2))
print a0_pixel_1v25_db a0_transfer_1v25_db

let a0_pixel_db = $a0_pixel
let a0_transfer_db = $a0_transfer
let cin_pixel_ff = $cin_pixel
let cin_transfer_ff = $cin_transfer
print a0_pixel_db a0_transfer_db cin_pixel_ff cin_transfer_ff

* SETTLING TO 0.01 PERCENT OF 0.4 V
tran 0.5n 4.2u
meas tran f2_low find v(f2_s_out) at=2.15u
meas tran f2_high find v(f2_s_out) at=4.15u
let error_fall = abs(v(f2_s_out)-f2_low)
let error_rise = abs(v(f2_s_out)-f2_high)
meas tran f2_fall_end when error_fall=40u cross=last from=0.2u to=2.15u
meas tran f2_rise_end when error_rise=40u cross=last from=2.2u to=4.15u
let settle_fall = 1e9*(f2_fall_end-0.2u)
let settle_rise = 1e9*(f2_rise_end-2.2u)
if settle_fall > settle_rise
  let settle_transfer_ns = settle_fall
else
  let settle_transfer_ns = settle_rise
end
print settle_transfer_ns
.endc
.end
