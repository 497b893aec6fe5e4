readout_chain: two channels and the readout from the sequencer at gain 8, a lit and a dark column read at the pads

.include $ROOT/spice/carmine_channel.spice
.include $ROOT/spice/carmine_readout.spice
.include $ROOT/benches/common/levels.sp

* PHOTODIODES
* Column 0's pixel takes a step near the 0.15 V full scale in line 1, and column 1's
* stays dark. The scan of line 2 reads both results of line 1.
.include $ROOT/benches/common/pixel.sp
vphoto photo 0 0.15
gpd pix 0 photo 0 1.4786n
xcpd_dark pix_dark 0 sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75 MF=1 m=1

* SEQUENCER AT GAIN 8
* The clock runs from the start. rst_n rises at 0.4 us, inside the 25 ns before
* an edge at 22.5 ns + k 50 ns, and the first line's rst rises at 0.5 us.
vclk_run clk_run 0 {vdd}
vrstn rst_n 0 pwl(0 0 0.4u 0 0.401u {vdd})
vgc0 gc0 0 {vdd}
vgc1 gc1 0 {vdd}
.include $ROOT/benches/common/sequencer.sp

xlit vdd 0 ibias vrst pix refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp outn carmine_channel
ibias_dark vdd ibias_dark 10u
xdark vdd 0 ibias_dark vrst pix_dark refp refn vcm rst samp pre rd_b wr_r wr_s rd_r rd_s rd ph1e ph1 ph2
+ gain0 gain1 gain2 gain3 outp_dark outn_dark carmine_channel

* READOUT
* Columns 0 and 1 hold the two channels. The other 62 hold full scale from ideal
* stage outputs, alternating in sign, so the buses carry full-scale neighbours.
vvref vref 0 0.45
vvocm vocm 0 0.85
ibias_readout vdd ibias_readout 10u
vhigh high 0 1.15
vlow low 0 0.55
cpadp padp 0 15p
radcp padp adcp 50
cadcp adcp 0 15p
cpadn padn 0 15p
radcn padn adcn 50
cadcn adcn 0 15p
xreadout vdd 0 ibias_readout vref vocm padp padn ro_read hold hold_e outp outn outp_dark outn_dark
+ low high high low low high high low low high high low low high high low low high high low low high
+ high low low high high low low high high low low high high low low high high low low high high low
+ low high high low low high high low low high high low low high high low low high high low low high
+ high low low high high low low high high low low high high low low high high low low high high low
+ low high high low low high high low low high high low low high high low low high high low low high
+ high low low high high low low high high low low high high low sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39
+ sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55
+ sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 carmine_readout


.control
set num_threads=1
save v(padp) v(padn) v(pix) v(pix_dark) v(samp) v(ro_valid) v(outp) v(outn) v(outp_dark) v(outn_dark)
tran 5n 34.7u 0 20n
let vpad = v(padp) - v(padn)

* Pixel steps of line 1 between the falling edges of samp
meas tran pix_reset_light find v(pix) when v(samp)=0.9 fall=1
meas tran pix_signal_light find v(pix) when v(samp)=0.9 fall=2
meas tran pix_reset_dark find v(pix_dark) when v(samp)=0.9 fall=1
meas tran pix_signal_dark find v(pix_dark) when v(samp)=0.9 fall=2

* Pads where the ADC takes columns 0 and 1 in the scan of line 2, at the end of
* each ro_valid, and the stage outputs that the two columns held
meas tran t_light when v(ro_valid)=0.9 fall=1
meas tran t_dark when v(ro_valid)=0.9 fall=2
let t_light_adc = t_light - 0.5n
let t_dark_adc = t_dark - 0.5n
meas tran pad_light find vpad at=$&t_light_adc
meas tran pad_dark find vpad at=$&t_dark_adc
meas tran outp_light find v(outp) at=33.8u
meas tran outn_light find v(outn) at=33.8u
meas tran outp_dark find v(outp_dark) at=33.8u
meas tran outn_dark find v(outn_dark) at=33.8u

let step_light = pix_reset_light - pix_signal_light
let step_dark = pix_reset_dark - pix_signal_dark
let step_mv = (step_light - step_dark) * 1000
let out_light = outp_light - outn_light
let out_dark = outp_dark - outn_dark
let err = ((pad_light - pad_dark) / (8 * (step_light - step_dark)) - 1) * 100
let stage_err = ((out_light - out_dark) / (8 * (step_light - step_dark)) - 1) * 100
let readout_shift = ((pad_light - pad_dark) - (out_light - out_dark)) * 1000
echo "pixel_step_mv = $&step_mv"
echo "pad_light_v = $&pad_light"
echo "pad_dark_v = $&pad_dark"
echo "line_error_pct = $&err"
echo "stage_error_pct = $&stage_err"
echo "readout_shift_mv = $&readout_shift"
.endc

.end
