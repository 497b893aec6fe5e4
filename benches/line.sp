line: whole channel from the sequencer, a dark, a full-scale and a 10 mV line at gain 8

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/benches/common/levels.sp

* PHOTODIODE
* Line 1 is the first after reset, whose output is not valid. Line 2 is dark,
* line 3 takes 0.22 nA for 0.15 V over the 14 us interval, and line 4 takes a
* 10 mV step, the smallest that the gain rows cover.
ipd pix 0 pwl(0 0 40.7u 0 40.8u 221.8p 60.7u 221.8p 60.8u 14.8p)
xcpd pix 0 sky130_fd_pr__cap_mim_m3_1 W=2.9 L=2.9 MF=1 m=1

* SEQUENCER AT GAIN 8
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrstn rst_n 0 pwl(0 0 0.48u 0 0.481u {vdd})
vgc0 gc0 0 {vdd}
vgc1 gc1 0 {vdd}
.include $ROOT/benches/common/sequencer.sp

xdut vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel
.include $ROOT/benches/common/mux_load.sp

.control
set num_threads=1
save v(outp) v(outn) v(pix) v(samp)
tran 5n 94.5u 0 20n
let vout_diff = v(outp) - v(outn)

meas tran pix_reset_dark find v(pix) when v(samp)=0.9 fall=3
meas tran pix_signal_dark find v(pix) when v(samp)=0.9 fall=4
meas tran pix_reset find v(pix) when v(samp)=0.9 fall=5
meas tran pix_signal find v(pix) when v(samp)=0.9 fall=6
meas tran pix_reset_small find v(pix) when v(samp)=0.9 fall=7
meas tran pix_signal_small find v(pix) when v(samp)=0.9 fall=8
meas tran out_dark find vout_diff at=54.4u
meas tran out_light find vout_diff at=74.4u
meas tran out_small find vout_diff at=94.4u
meas tran outp_light find v(outp) at=74.4u
meas tran outn_light find v(outn) at=74.4u

* The dark line's pixel step is not zero when hot (leakage into pix over the
* interval), so each gain is taken between the dark line and the lit one.
let step_dark = pix_reset_dark - pix_signal_dark
let step = pix_reset - pix_signal
let step_small = pix_reset_small - pix_signal_small
let err = ((out_light - out_dark) / (8 * (step - step_dark)) - 1) * 100
let err_small = ((out_small - out_dark) / (8 * (step_small - step_dark)) - 1) * 100
let cm = (outp_light + outn_light) / 2
let dark_step_mv = step_dark * 1000
let step_mv = step * 1000
let step_small_mv = step_small * 1000
echo "line_error_pct = $&err"
echo "line_error_pct = $&err_small"
echo "dark_step_mv = $&dark_step_mv"
echo "step_mv = $&step_mv"
echo "small_step_mv = $&step_small_mv"
echo "dark_v = $&out_dark"
echo "out_cm_v = $&cm"
.endc

.end
