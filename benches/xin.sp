* Capacitance of node xin by charge sharing with 1 pF
.param vdd=1.8
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vrst vrst 0 1.2

* BIAS
ibias vdd nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* PHASES
* pre opens at 200 ns, the sharing switch closes at 300 ns.
vpre pre_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vshare share_src 0 pwl(0 0 300n 0 301n {vdd})
rpre pre_src pre 200
rshare share_src share 200

* XIN WITH ITS FOUR SWITCHES
* Cb, Cr and Cs start at 1.0 V, and the sharing one is set to 0.8 V by .ic.
.subckt xin_node pre rd_b rd_r rd_s vrst nbias vdd vss
xdrive_pre pre pre_en pre_en_b vdd vss phase_driver
xdrive_rd_b rd_b rd_b_en rd_b_en_b vdd vss phase_driver
xdrive_rd_r rd_r rd_r_en rd_r_en_b vdd vss phase_driver
xdrive_rd_s rd_s rd_s_en rd_s_en_b vdd vss phase_driver

xpre vrst xin pre_en pre_en_b vdd vss tgate_min
xrd_b cb xin rd_b_en rd_b_en_b vdd vss tgate_min
xrd_r cr xin rd_r_en rd_r_en_b vdd vss tgate_min
xrd_s cs xin rd_s_en rd_s_en_b vdd vss tgate_min

xcb cb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcr cr vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcs cs vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Estimated wire load, with the four switches placed together at the follower input.
cwire xin vss 1f
xfollow xin out nbias vdd vss transfer_follower
xload out vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends

xshare_b pre share 0 0 vrst nbias vdd 0 xin_node
xshare_r pre 0 share 0 vrst nbias vdd 0 xin_node
xshare_s pre 0 0 share vrst nbias vdd 0 xin_node
.ic v(xshare_b.cb)=0.8 v(xshare_b.cr)=1.0 v(xshare_b.cs)=1.0
.ic v(xshare_r.cb)=1.0 v(xshare_r.cr)=0.8 v(xshare_r.cs)=1.0
.ic v(xshare_s.cb)=1.0 v(xshare_s.cr)=1.0 v(xshare_s.cs)=0.8

* REFERENCE CAPACITOR
* A 1 V/us ramp on a lone MIM of the same size gives C at this corner.
vramp ramp 0 pwl(0 0 100n 0 1.1u 1)
xref ramp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
set num_threads=1
tran 1n 1.2u 0 5n
meas tran iref avg i(vramp) from=500n to=1u
let c_share = abs(iref)/1e6

meas tran xin_b0 find v(xshare_b.xin) at=295n
meas tran cap_b0 find v(xshare_b.cb) at=295n
meas tran xin_b1 find v(xshare_b.xin) at=1.2u
meas tran xin_r0 find v(xshare_r.xin) at=295n
meas tran cap_r0 find v(xshare_r.cr) at=295n
meas tran xin_r1 find v(xshare_r.xin) at=1.2u
meas tran xin_s0 find v(xshare_s.xin) at=295n
meas tran cap_s0 find v(xshare_s.cs) at=295n
meas tran xin_s1 find v(xshare_s.xin) at=1.2u

let cx_b = 1e15*c_share*(xin_b1 - cap_b0)/(xin_b0 - xin_b1)
let cx_r = 1e15*c_share*(xin_r1 - cap_r0)/(xin_r0 - xin_r1)
let cx_s = 1e15*c_share*(xin_s1 - cap_s0)/(xin_s0 - xin_s1)
let xin_ff = max(cx_b, max(cx_r, cx_s))
print cx_b cx_r cx_s
print xin_ff
.endc
.end
