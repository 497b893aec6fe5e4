CDS OTA common-mode start-up from a supply ramp through two lines

* SUPPLY RAMP AND LEVELS
vdd vdd 0 pwl(0 0 2u {vdd})
iref vdd ibias pwl(0 0 2u 10u)
vcm vcm 0 pwl(0 0 2u 0.85)
vrefp refp 0 pwl(0 0 2u 0.55)
vrefn refn 0 pwl(0 0 2u 1.15)

* PHASES, 20 US LINES, 1 NS EDGES
vph1e ph1e_in 0 pwl(0 0 2.15u 0 2.151u {vdd} 3.9u {vdd} 3.901u 0 22.15u 0 22.151u {vdd} 23.9u {vdd} 23.901u 0)
vph1 ph1_in 0 pwl(0 0 2.15u 0 2.151u {vdd} 3.95u {vdd} 3.951u 0 22.15u 0 22.151u {vdd} 23.95u {vdd} 23.951u 0)
vph2 ph2_in 0 pwl(0 0 4.05u 0 4.051u {vdd} 22.1u {vdd} 22.101u 0 24.05u 0 24.051u {vdd})
vrd rd_in 0 pwl(0 0 2.15u 0 2.151u {vdd} 3.95u {vdd} 3.951u 0 4.15u 0 4.151u {vdd} 13.95u {vdd} 13.951u 0
+ 22.15u 0 22.151u {vdd} 23.95u {vdd} 23.951u 0 24.15u 0 24.151u {vdd} 33.95u {vdd} 33.951u 0)

xdrive1e ph1e_in ph1e ph1e_b vdd 0 phase_driver
xdrive1 ph1_in ph1 ph1_b vdd 0 phase_driver
xdrive2 ph2_in ph2 ph2_b vdd 0 phase_driver
xdriverd rd_in rd rd_b vdd 0 phase_driver
xdrivemux vdd mux_en mux_en_b vdd 0 phase_driver

* AMPLIFIER, CMFB AND BIAS
xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias
xota inp inn outp outn cmfb nbias pbias ncas pcas vdd 0 cds_ota
xcmfb outp outn vcm vcmfb cmfb ph1 ph1_b ph2 ph2_b vdd 0 cds_cmfb

* RESET SHORTS AND FEEDBACK CAPACITORS
xshortp inn outp ph1e ph1e_b vdd 0 tgate
xshortn inp outn ph1e ph1e_b vdd 0 tgate
xcfp inn platep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn inp platen sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrefp platep refp ph1 ph1_b vdd 0 tgate
xrefn platen refn ph1 ph1_b vdd 0 tgate
xfbp platep outp ph2 ph2_b vdd 0 tgate
xfbn platen outn ph2 ph2_b vdd 0 tgate

* INPUT BANKS ON VCM, EIGHT UNITS A SIDE
xbankp1 inn linep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankp2 inn linep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankp3 inn linep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankp4 inn linep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankp5 inn linep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankp6 inn linep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankp7 inn linep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankp8 inn linep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankn1 inp linen sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankn2 inp linen sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankn3 inp linen sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankn4 inp linen sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankn5 inp linen sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankn6 inp linen sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankn7 inp linen sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbankn8 inp linen sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrdp linep vcm rd rd_b vdd 0 tgate
xrdn linen vcm rd rd_b vdd 0 tgate

* MUX LINE LOAD
xmuxp outp muxp mux_en mux_en_b vdd 0 tgate
xmuxn outn muxn mux_en mux_en_b vdd 0 tgate
cmuxp muxp 0 2p
cmuxn muxn 0 2p

.control
set num_threads=1
save outp outn vcm cmfb vcmfb
tran 5n 40u 0 20n uic
let cm_error = ((v(outp) + v(outn))/2 - v(vcm))*1000
meas tran cm_line1 find cm_error at=20u
meas tran cm_end find cm_error at=40u
echo "cm_error_mv = $&cm_end"
.endc
.end
