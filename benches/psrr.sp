psrr: CDS stage and transfer follower at gain 8, 10 mV of 100 kHz on the supply, held output

.include $ROOT/benches/common/phases.sp

* SUPPLY WITH RIPPLE
* The ripple runs from the start. The fit over the valid window of line 3 takes
* out what earlier samples stored as a constant, and keeps what reaches the
* held output continuously.
vdd vdd 0 sin({vdd} 10m 100k)
.include $ROOT/benches/common/references.sp
ibias vdd ibias 10u

* Dark pixel: the follower input stays at the reset level, held by 1 pF.
vxin xin_s 0 1.2
rxin xin_s xin 100k
xcxin xin 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xf2 xin f2out nbias vdd 0 transfer_follower

.include $ROOT/benches/common/gain8.sp

xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias
xcore f2out vcm refp refn rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn outp outn cmfb cmfb
+ nbias pbias ncas pcas vcmfb vdd 0 cds_core
.include $ROOT/benches/common/column_load.sp

.control
set num_threads=1
save v(outp) v(outn)
tran 5n 53.95u 0 10n
let vout_diff = v(outp) - v(outn)
linearize vout_diff
wrdata psrr_output.txt vout_diff
.endc

.end
