* carmine-column channel: pixel node to differential output

.subckt carmine_channel vdd vss ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s
+ rd_r rd_s rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn

xbias ibias nbias pbias ncas pcas vcmfb vdd vss bias

* PIXEL RESET
* Minimum drain, and its n-well on vrst, so a dark pixel has no bias across
* the drain junction and leaks almost nothing into pix between the samples.
xdrst rst rst_en rst_enb vdd vss phase_driver
xmrst pix rst_enb vrst vrst sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1

* PIXEL FOLLOWER ONTO CB
xf1 pix f1out nbias vdd vss pixel_follower
xdsamp samp samp_en samp_enb vdd vss phase_driver
xssamp f1out cb samp_en samp_enb vdd vss tgate_hold
xcb cb vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1

* XIN AND ITS READ SWITCHES
* Every switch on xin only charges xin, so all are minimum size.
xdpre pre  pre_en pre_enb vdd vss phase_driver
xdrdb rd_b rdb_en rdb_enb vdd vss phase_driver
xdrdr rd_r rdr_en rdr_enb vdd vss phase_driver
xdrds rd_s rds_en rds_enb vdd vss phase_driver
xspre vrst xin pre_en pre_enb vdd vss tgate_min
xsrdb cb   xin rdb_en rdb_enb vdd vss tgate_min
xsrdr cr   xin rdr_en rdr_enb vdd vss tgate_min
xsrds cs   xin rds_en rds_enb vdd vss tgate_min
cwxin xin vss 1.5f

* TRANSFER FOLLOWER ONTO CR, CS AND THE BANK
xf2 xin f2out nbias vdd vss transfer_follower
xdwrr wr_r wrr_en wrr_enb vdd vss phase_driver
xdwrs wr_s wrs_en wrs_enb vdd vss phase_driver
xswr f2out cr wrr_en wrr_enb vdd vss tgate_hold
xsws f2out cs wrs_en wrs_enb vdd vss tgate_hold
xcr cr vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xcs cs vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
cwf2 f2out vss 10f

* CDS-GAIN CORE
* Its loops come out split (outp and fbp, outn and fbn, cmfb and cmfb_ota) and
* are closed here.
xcore f2out vcm refp refn rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn outp outn cmfb cmfb
+ nbias pbias ncas pcas vcmfb vdd vss cds_core

.ends carmine_channel
