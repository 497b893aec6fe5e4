* Column hold droop among a full-scale neighbour scan, select resistance and input-bus load
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 method=gear

vdd vdd 0 {vdd}
vvref vref 0 0.45
vvocm vocm 0 0.85

* STAGE OUTPUTS
* Full scale, outp - outn = +0.6 V around 0.85 V. The series resistance is the stage's closed-loop output
* resistance 1/(beta gm), with beta = 1/9 and gm near 0.3 mS (11.6 MHz into its 4.3 pF load).
voutp outp_src 0 1.15
voutn outn_src 0 0.55
routp outp_src outp 30k
routn outn_src outn 30k

* PHASES
* Logic levels with 1 ns edges behind 200 Ohm. This channel is read in the sample that starts at 24.40 us.
vhold hold_src 0 pwl(0 0 4.15u 0 4.151u {vdd} 13.85u {vdd} 13.851u 0)
vhold_e hold_e_src 0 pwl(0 0 4.15u 0 4.151u {vdd} 13.80u {vdd} 13.801u 0)
vsel sel_src 0 pwl(0 0 24.4125u 0 24.4135u {vdd} 24.5125u {vdd} 24.5135u 0)
vro_sel ro_sel_src 0 pulse(0 {vdd} 13.925u 1n 1n 74n 100n)
rhold hold_src hold 200
rhold_e hold_e_src hold_e 200
rsel sel_src sel 200
rro_sel ro_sel_src ro_sel 200

* NEIGHBOUR SCAN
* From 13.90 us, one sample every 100 ns: 25 ns of driver reset with the outputs joined at vocm, then a
* full-scale neighbour for 75 ns, alternating in sign. At the start of each read the neighbour's plate B,
* 0.3 V from vref, shares charge with the input bus, and the loop takes the bus back to vref in about 20 ns.
vop_even bus_op_src op_odd pulse(0 0.3 13.925u 10n 10n 55n 200n)
vop_odd op_odd vocm pulse(0 -0.3 14.025u 10n 10n 55n 200n)
von_even bus_on_src on_odd pulse(0 -0.3 13.925u 10n 10n 55n 200n)
von_odd on_odd vocm pulse(0 0.3 14.025u 10n 10n 55n 200n)
vip_even bus_ip_src ip_odd pulse(0 -0.12 13.925u 1n 20n 0 200n)
vip_odd ip_odd vref pulse(0 0.12 14.025u 1n 20n 0 200n)
vin_even bus_in_src in_odd pulse(0 0.12 13.925u 1n 20n 0 200n)
vin_odd in_odd vref pulse(0 -0.12 14.025u 1n 20n 0 200n)
rbus_op bus_op_src bus_op 100
rbus_on bus_on_src bus_on 100
rbus_ip bus_ip_src bus_ip 1k
rbus_in bus_in_src bus_in 1k

xhold outp outn vref vocm hold hold_e sel ro_sel bus_ip bus_in bus_op bus_on vdd 0 column_hold

* SELECT RESISTANCE
* A second cell with every switch on plate A and plate B closed, so each select switch carries DC through
* its plate's own hold switch: 10 mV from bus_op to outp at each read level, 10 mV from bus_ip to vref.
vlevel level 0 0.85
vread_op read_op level 5m
vread_out level read_out 5m
vread_ip read_ip vref 10m
xread read_out vocm vref vocm vdd vdd vdd vdd read_ip vref read_op vocm vdd 0 column_hold

* INPUT-BUS LOAD
* A third cell waiting, with plate A on its clamp.
voff_ip off_ip 0 dc 0.45 ac 1
xidle vocm vocm vref vocm 0 0 0 vdd off_ip vref vocm vocm vdd 0 column_hold

.control
set num_threads=1

* ON-RESISTANCE OVER THE READ RANGE
save v(read_op) v(read_ip) v(xread.plate_ap) v(xread.plate_bp) i(vread_op) i(vread_ip)
dc vlevel 0.55 1.15 0.01
let r_plate_a = (v(read_op) - v(xread.plate_ap))/abs(i(vread_op))
let r_plate_b = (v(read_ip) - v(xread.plate_bp))/abs(i(vread_ip))
let select_ohm = vecmax(r_plate_a + r_plate_b)
let select_a_ohm = vecmax(r_plate_a)
let select_b_ohm = vecmax(r_plate_b)
echo "select_ohm = $&select_ohm"
echo "select_a_ohm = $&select_a_ohm"
echo "select_b_ohm = $&select_b_ohm"

* OFF CAPACITANCE ON BUS_IP
save v(off_ip) i(voff_ip)
ac lin 1 10meg 10meg
let c_bus = imag(-i(voff_ip))/(2*pi*10e6)
let bus_off_ff = 1e15*c_bus
echo "bus_off_ff = $&bus_off_ff"

* HOLD AND SCAN
save v(xhold.plate_ap) v(xhold.plate_bp) v(xhold.plate_an) v(xhold.plate_bn) v(xhold.hold_en)
+ v(xhold.hold_en_b) v(xhold.clamp_en) v(xhold.clamp_off) v(xhold.select_en) v(xhold.select_en_b) v(vdd)
tran 1n 24.56u 0 20n

* Plate A sits on vocm at both instants (reset clocks, buses quiet), so the held charge is compared in one
* configuration. The clamp step gives k = Ch/(Ch + Cb), with Cb plate B's own capacitance, which turns a move
* of plate B into charge over Ch.
let ap = v(xhold.plate_ap)
let bp = v(xhold.plate_bp)
let an = v(xhold.plate_an)
let bn = v(xhold.plate_bn)
meas tran ap0 find ap at=13.86u
meas tran bp0 find bp at=13.86u
meas tran an0 find an at=13.86u
meas tran bn0 find bn at=13.86u
meas tran ap1 find ap at=14.02u
meas tran bp1 find bp at=14.02u
meas tran an1 find an at=14.02u
meas tran bn1 find bn at=14.02u
meas tran ap2 find ap at=24.32u
meas tran bp2 find bp at=24.32u
meas tran an2 find an at=24.32u
meas tran bn2 find bn at=24.32u
let k_p = (bp1 - bp0)/(ap1 - ap0)
let k_n = (bn1 - bn0)/(an1 - an0)
let droop_p_mv = 1000*((ap2 - bp2) - (ap1 - bp1))/k_p
let droop_n_mv = 1000*((an2 - bn2) - (an1 - bn1))/k_n
let droop_mv = droop_p_mv - droop_n_mv
echo "droop_p_mv = $&droop_p_mv"
echo "droop_n_mv = $&droop_n_mv"
echo "droop_mv = $&droop_mv"
echo "plate_b_coupling = $&k_p"

* BREAK BEFORE MAKE
* A switch counts as closed once its gate is 10% of vdd from its off rail.
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran clamp_n_open_1 when v(xhold.clamp_en)=$&low fall=1
meas tran clamp_p_open_1 when v(xhold.clamp_off)=$&high rise=1
meas tran hold_n_close when v(xhold.hold_en)=$&low rise=1
meas tran hold_p_close when v(xhold.hold_en_b)=$&high fall=1
meas tran hold_n_open when v(xhold.hold_en)=$&low fall=1
meas tran hold_p_open when v(xhold.hold_en_b)=$&high rise=1
meas tran clamp_n_close_1 when v(xhold.clamp_en)=$&low rise=1
meas tran clamp_p_close_1 when v(xhold.clamp_off)=$&high fall=1
meas tran clamp_n_open_2 when v(xhold.clamp_en)=$&low fall=2
meas tran clamp_p_open_2 when v(xhold.clamp_off)=$&high rise=2
meas tran select_n_close when v(xhold.select_en)=$&low rise=1
meas tran select_p_close when v(xhold.select_en_b)=$&high fall=1
meas tran select_n_open when v(xhold.select_en)=$&low fall=1
meas tran select_p_open when v(xhold.select_en_b)=$&high rise=1
meas tran clamp_n_close_2 when v(xhold.clamp_en)=$&low rise=2
meas tran clamp_p_close_2 when v(xhold.clamp_off)=$&high fall=2
let gap_clamp_hold_ns = 1e9*(min(hold_n_close, hold_p_close) - max(clamp_n_open_1, clamp_p_open_1))
let clamp_delay_ns = 1e9*(min(clamp_n_close_1, clamp_p_close_1) - max(hold_n_open, hold_p_open))
let gap_clamp_select_ns = 1e9*(min(select_n_close, select_p_close) - max(clamp_n_open_2, clamp_p_open_2))
let gap_select_clamp_ns = 1e9*(min(clamp_n_close_2, clamp_p_close_2) - max(select_n_open, select_p_open))
echo "gap_clamp_hold_ns = $&gap_clamp_hold_ns"
echo "clamp_delay_ns = $&clamp_delay_ns"
echo "gap_clamp_select_ns = $&gap_clamp_select_ns"
echo "gap_select_clamp_ns = $&gap_select_clamp_ns"
.endc
.end
