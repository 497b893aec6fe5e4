core_gain: drawn CDS-gain core from a 2 kOhm source, two steps at each gain

.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/column_hold.spice
.include $ROOT/benches/common/levels.sp
.include $ROOT/benches/common/phases.sp
.include $ROOT/benches/common/gain_cds_run.sp

* SOURCE
* 2 kOhm from the step source stands in for the transfer follower's output.
rxin xin_s xin 2k

xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias

* CORE
* The outputs drive their own feedback network and the CMFB output drives the
* OTA's sinks, joined here by wires as in the level above.
xcore xin vcm refp refn rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn outp outn
+ cmfb cmfb nbias pbias ncas pcas vcmfb vdd 0 cds_core
.include $ROOT/benches/common/column_load.sp

.end
