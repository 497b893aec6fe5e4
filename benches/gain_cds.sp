gain_cds: CDS core driven by the transfer follower, two steps at each gain

.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp
.include $ROOT/benches/common/gain_cds_run.sp

* TRANSFER FOLLOWER
rxin xin_s xin 2k
xf2 xin f2out nbias vdd 0 transfer_follower

xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias
xcore f2out vcm refp refn rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn outp outn cmfb cmfb
+ nbias pbias ncas pcas vcmfb vdd 0 cds_core
.include $ROOT/benches/common/column_load.sp

.end
