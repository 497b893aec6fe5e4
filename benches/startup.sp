startup: whole channel from a supply ramp, output common mode at the end of the second line

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/benches/common/phases.sp

* The supply, the references and the bias reference ramp up together over 2 us
* from zero, and the line phases run from the start.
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

ipd pix 0 0
.include $ROOT/benches/common/pixel.sp

.include $ROOT/benches/common/gain8.sp

xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel
.include $ROOT/benches/common/column_load.sp

.control
set num_threads=1
save v(outp) v(outn) v(pix) v(xdut.f1out) v(xdut.xin) v(xdut.f2out)
tran 5n 40u 0 20n uic
meas tran outp_end find v(outp) at=39.95u
meas tran outn_end find v(outn) at=39.95u
let cm_error = ((outp_end + outn_end) / 2 - 0.85) * 1000
echo "cm_error_mv = $&cm_error"

* Each follower must have started: its output within a few millivolts of its input.
meas tran pix_end find v(pix) at=39.95u
meas tran f1_end find v(xdut.f1out) at=39.95u
meas tran xin_end find v(xdut.xin) at=39.95u
meas tran f2_end find v(xdut.f2out) at=39.95u
let f1_error = (f1_end - pix_end) * 1000
let f2_error = (f2_end - xin_end) * 1000
echo "pixel_follower_error_mv = $&f1_error"
echo "transfer_follower_error_mv = $&f2_error"
.endc

.end
