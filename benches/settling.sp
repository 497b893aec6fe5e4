settling: CDS stage at gain 8, full-scale step from rd_s closing, mux-line load

.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp

* Lines 1 and 2 dark while the stage settles from its operating point, line 3
* full scale. The step at the follower input is set from the bank's Cu/Cf at this
* corner (kit MIM law, C = Ca (W + dw)(L + dw)), so that the output moves from
* -0.6 V to +0.6 V and no further.
.include $ROOT/benches/common/bank_ratio.sp
.param full_scale = {1.2 / (8 * cu_over_cf)}
vxin xin_s 0 pwl(0 1.2 44.15u 1.2 44.151u {1.2 - full_scale} 54u {1.2 - full_scale} 54.001u 1.2)
rxin xin_s xin 2k
xf2 xin f2out nbias vdd 0 transfer_follower

.include $ROOT/benches/common/gain8.sp

xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias
xcore f2out vcm refp refn rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn outp outn cmfb cmfb
+ nbias pbias ncas pcas vcmfb vdd 0 cds_core
.include $ROOT/benches/common/column_load.sp

.control
set num_threads=1
save v(outp) v(outn)
tran 2n 53.95u 0 10n
let vout_diff = v(outp) - v(outn)

* rd_s closes at 44.15 us
meas tran out_4us find vout_diff at=48.15u
* The final value is taken just before hold_e opens at 13.80 us, where the column hold
* freezes its charge. The hold's own switch kicks the output by about 0.5 mV as it opens
* at 13.85 us, which the held charge no longer sees.
meas tran out_final find vout_diff at=53.79u
let error = (out_4us - out_final) * 1000
echo "error_mv = $&error"
echo "out_final_v = $&out_final"

* Output waveform for the datasheet's settling figure
wrdata settling.txt vout_diff
.endc

.end
