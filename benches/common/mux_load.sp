* Mux line: 2 pF on each output behind a closed transmission gate.

xmuxp outp muxp vdd 0 vdd 0 tgate
xmuxn outn muxn vdd 0 vdd 0 tgate
xclp muxp 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=2 m=2
xcln muxn 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=2 m=2
