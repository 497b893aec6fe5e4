* Cr and Cs hold droop with their write and read switches
.param vdd=1.8
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 method=gear

vdd vdd 0 {vdd}

* PHASES
* Logic levels with 1 ns edges behind 200 Ohm, each into its own driver.
vwr_r wr_r_src 0 pwl(0 0 14.3u 0 14.301u {vdd} 14.95u {vdd} 14.951u 0)
vwr_s wr_s_src 0 pwl(0 0 16.2u 0 16.201u {vdd} 16.95u {vdd} 16.951u 0)
vrd_r rd_r_src 0 pwl(0 0 22.15u 0 22.151u {vdd})
vrd_s rd_s_src 0 pwl(0 0 24.15u 0 24.151u {vdd})
rwr_r wr_r_src wr_r 200
rwr_s wr_s_src wr_s 200
rrd_r rd_r_src rd_r 200
rrd_s rd_s_src rd_s 200

* ONE CR AND CS PAIR
* Far sides follow the xin sequence: pre to 1.2 V at 14.1 us, the signal level
* from Cb at 16.2 us, pre again at 22.05 us. The follower output copies xin.
.subckt hold_pair wr_r wr_s rd_r rd_s vdd vss vreset=1.2 vsignal=0.8
vfollow follow_src vss pwl(0 {vsignal} 14.1u {vsignal} 14.105u {vreset} 16.2u {vreset} 16.205u {vsignal} 22.05u {vsignal} 22.055u {vreset})
rfollow follow_src follow 500
vxin xin_src vss pwl(0 {vsignal} 14.1u {vsignal} 14.105u {vreset} 16.2u {vreset} 16.205u {vsignal} 22.05u {vsignal} 22.055u {vreset})
rxin xin_src xin 10k

xdrive_wr_r wr_r wr_r_en wr_r_en_b vdd vss phase_driver
xdrive_wr_s wr_s wr_s_en wr_s_en_b vdd vss phase_driver
xdrive_rd_r rd_r rd_r_en rd_r_en_b vdd vss phase_driver
xdrive_rd_s rd_s rd_s_en rd_s_en_b vdd vss phase_driver

xwr_r follow cr wr_r_en wr_r_en_b vdd vss tgate_hold
xwr_s follow cs wr_s_en wr_s_en_b vdd vss tgate_hold
xrd_r cr xin rd_r_en rd_r_en_b vdd vss tgate_min
xrd_s cs xin rd_s_en rd_s_en_b vdd vss tgate_min

xcr cr vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcs cs vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends

xdark wr_r wr_s rd_r rd_s vdd 0 hold_pair vreset=1.2 vsignal=1.2
xfull wr_r wr_s rd_r rd_s vdd 0 hold_pair vreset=1.2 vsignal=0.8

.control
set num_threads=1
tran 2n 24.2u 0 20n

* DROOP FROM 50 NS AFTER EACH WRITE TO JUST BEFORE ITS READ
meas tran dark_r0 find v(xdark.cr) at=15.0u
meas tran dark_r1 find v(xdark.cr) at=22.145u
meas tran dark_s0 find v(xdark.cs) at=17.0u
meas tran dark_s1 find v(xdark.cs) at=24.145u
meas tran full_r0 find v(xfull.cr) at=15.0u
meas tran full_r1 find v(xfull.cr) at=22.145u
meas tran full_s0 find v(xfull.cs) at=17.0u
meas tran full_s1 find v(xfull.cs) at=24.145u

let droop_dark_r_mv = 1000*(dark_r0 - dark_r1)
let droop_dark_s_mv = 1000*(dark_s0 - dark_s1)
let droop_full_r_mv = 1000*(full_r0 - full_r1)
let droop_full_s_mv = 1000*(full_s0 - full_s1)
let diff_dark = abs(droop_dark_r_mv - droop_dark_s_mv)
let diff_full = abs(droop_full_r_mv - droop_full_s_mv)
let droop_diff_mv = diff_dark
if diff_full > diff_dark
  let droop_diff_mv = diff_full
end
print droop_dark_r_mv droop_dark_s_mv droop_full_r_mv droop_full_s_mv
print droop_diff_mv
.endc
.end
