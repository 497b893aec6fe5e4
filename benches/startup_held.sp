startup_held: whole channel from a supply ramp with the sequencer held in reset until the supply is up

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/benches/common/pixel.sp

* SUPPLY AND REFERENCES
* The supply, the references and the bias reference ramp up together over 2 us
* from zero.
vdd vdd 0 pwl(0 0 2u {vdd})
vrsts vrst_s 0 pwl(0 0 2u 1.2)
rvrst vrst_s vrst 50
vcms vcm_s 0 pwl(0 0 2u 0.85)
rvcm vcm_s vcm 50
vrefps refp_s 0 pwl(0 0 2u 0.55)
rrefp refp_s refp 50
vrefns refn_s 0 pwl(0 0 2u 1.15)
rrefn refn_s refn 50
ibias vdd ibias pwl(0 0 2u 10u)

* SEQUENCER HELD IN RESET
* rst_n stays low and the clock stopped until 1 us after the ramp, as the
* power-up condition asks. Gain 8.
vclk_run clk_run 0 pwl(0 0 3u 0 3.001u {vdd})
vrstn rst_n 0 pwl(0 0 3u 0 3.001u {vdd})
vgc0 gc0 0 {vdd}
vgc1 gc1 0 {vdd}
.include $ROOT/benches/common/sequencer.sp

xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel
.include $ROOT/benches/common/column_load.sp

* reltol 1e-4, as in line: there the held outputs moved by up to 3.4 mV at the
* default 1e-3 when the largest time step went from 20 to 5 ns, and at 1e-4 by
* 0.2 mV or less.
.options reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(pix) v(rst) v(ph1) v(ph2) v(xdut.f1out) v(xdut.xin) v(xdut.f2out)
tran 5n 44u 0 20n uic

* Every phase must stay low while the sequencer is held in reset.
meas tran rst_held max v(rst) from=0 to=3u
meas tran ph1_held max v(ph1) from=0 to=3u
meas tran ph2_held max v(ph2) from=0 to=3u
echo "held_phase_v = $&rst_held"
echo "held_phase_v = $&ph1_held"
echo "held_phase_v = $&ph2_held"

* The first line starts with the first rst after release. The end of line 2 is
* one clock before line 3's rst rises.
meas tran t_line1 when v(rst)=0.9 rise=1
meas tran t_line3 when v(rst)=0.9 rise=3
let t_end = t_line3 - 50n
let line1_us = t_line1 * 1e6
echo "first_line_us = $&line1_us"
meas tran outp_end find v(outp) at=$&t_end
meas tran outn_end find v(outn) at=$&t_end
let cm_error = ((outp_end + outn_end) / 2 - 0.85) * 1000
echo "cm_error_mv = $&cm_error"

* Each follower must have started: its output within a few millivolts of its input.
meas tran pix_end find v(pix) at=$&t_end
meas tran f1_end find v(xdut.f1out) at=$&t_end
meas tran xin_end find v(xdut.xin) at=$&t_end
meas tran f2_end find v(xdut.f2out) at=$&t_end
let f1_error = (f1_end - pix_end) * 1000
let f2_error = (f2_end - xin_end) * 1000
echo "pixel_follower_error_mv = $&f1_error"
echo "transfer_follower_error_mv = $&f2_error"
.endc

.end
