v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=g0}
C {devices/ipin.sym} -300 -280 0 0 {name=p2 lab=g1}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=g2}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=g3}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=cfp}
C {devices/ipin.sym} -300 -180 0 0 {name=p7 lab=linem}
C {devices/iopin.sym} -300 -160 0 0 {name=p8 lab=inp}
C {devices/iopin.sym} -300 -140 0 0 {name=p9 lab=cfn}
C {devices/iopin.sym} -300 -120 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP0A model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=inn}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=g0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=CP1A model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 lab=inn}
C {devices/lab_pin.sym} 120 30 0 1 {name=l4 lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CP2A model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l5 lab=inn}
C {devices/lab_pin.sym} 240 30 0 1 {name=l6 lab=g2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CP2B model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l7 lab=inn}
C {devices/lab_pin.sym} 360 30 0 1 {name=l8 lab=g2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CP3A model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l9 lab=inn}
C {devices/lab_pin.sym} 480 30 0 1 {name=l10 lab=g3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CP3B model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l11 lab=inn}
C {devices/lab_pin.sym} 600 30 0 1 {name=l12 lab=g3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CP3C model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=inn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l14 lab=g3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CP3D model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l15 lab=inn}
C {devices/lab_pin.sym} 840 30 0 1 {name=l16 lab=g3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CFP model=cap_mim_m3_1 W=15.78 L=15.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l17 lab=inn}
C {devices/lab_pin.sym} 960 30 0 1 {name=l18 lab=cfp}
T {plus bank: groups of 1, 1, 2, 4 units on inn} 0 -120 0 0 0.3 0.3 {}
T {Cu 16 x 16 um, about 520 fF: the noise frozen on the summing nodes at the end of ph1 falls with the unit size} 0 -90 0 0 0.2 0.2 {}
T {Cf 15.78 x 15.78 um, Cu/Cf = 1.026 with the kit edge of 0.15 um: makes up the mean loss of three follower passes and two xin shares} 940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CM0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l19 lab=inp}
C {devices/lab_pin.sym} 0 330 0 1 {name=l20 lab=linem}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 300 0 0 {name=CM1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l21 lab=inp}
C {devices/lab_pin.sym} 120 330 0 1 {name=l22 lab=linem}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 300 0 0 {name=CM2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 270 0 1 {name=l23 lab=inp}
C {devices/lab_pin.sym} 240 330 0 1 {name=l24 lab=linem}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 300 0 0 {name=CM3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 270 0 1 {name=l25 lab=inp}
C {devices/lab_pin.sym} 360 330 0 1 {name=l26 lab=linem}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 300 0 0 {name=CM4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 1 {name=l27 lab=inp}
C {devices/lab_pin.sym} 480 330 0 1 {name=l28 lab=linem}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CM5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 1 {name=l29 lab=inp}
C {devices/lab_pin.sym} 600 330 0 1 {name=l30 lab=linem}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 300 0 0 {name=CM6 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l31 lab=inp}
C {devices/lab_pin.sym} 720 330 0 1 {name=l32 lab=linem}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 300 0 0 {name=CM7 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 270 0 1 {name=l33 lab=inp}
C {devices/lab_pin.sym} 840 330 0 1 {name=l34 lab=linem}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 300 0 0 {name=CFN model=cap_mim_m3_1 W=15.78 L=15.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 270 0 1 {name=l35 lab=inp}
C {devices/lab_pin.sym} 960 330 0 1 {name=l36 lab=cfn}
T {minus bank: 8 units, so both inputs see 8 Cu plus Cf} 0 180 0 0 0.3 0.3 {}
T {bottom plates on the driven lines, top plates on the summing nodes} 0 210 0 0 0.2 0.2 {}
