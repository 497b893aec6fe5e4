settling: CDS stage at gain 8, full-scale step from rd_s closing, mux-line load

.include $ROOT/spice/cds_stage.spice
.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp

* Lines 1 and 2 dark while the stage settles from its operating point, line 3
* full scale (0.15 V below the reset level)
vxin xin_s 0 pwl(0 1.2 44.15u 1.2 44.151u 1.05 54u 1.05 54.001u 1.2)
rxin xin_s xin 2k
xf2 xin f2out nbias vdd 0 transfer_follower

.include $ROOT/benches/common/gain8.sp

xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias
xcds f2out vcm refp refn rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn
+ nbias pbias ncas pcas vcmfb vdd 0 cds_stage
.include $ROOT/benches/common/mux_load.sp

.control
set num_threads=1
save v(outp) v(outn)
tran 2n 53.95u 0 10n
let vout_diff = v(outp) - v(outn)

* rd_s closes at 44.15 us
meas tran out_4us find vout_diff at=48.15u
meas tran out_final find vout_diff at=53.9u
let error = (out_4us - out_final) * 1000
echo "error_mv = $&error"
.endc

.end
