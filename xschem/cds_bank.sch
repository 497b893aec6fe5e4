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
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CP1A model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CP2A model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CP2B model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CP3A model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CP3B model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CP3C model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=CP3D model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 0 0 0 {name=CFP model=cap_mim_m3_1 W=15.78 L=15.78 MF=1 spiceprefix=X}
N -80 -80 0 -80 {lab=inn}
N 0 -80 160 -80 {lab=inn}
N 160 -80 320 -80 {lab=inn}
N 320 -80 480 -80 {lab=inn}
N 480 -80 640 -80 {lab=inn}
N 640 -80 800 -80 {lab=inn}
N 800 -80 960 -80 {lab=inn}
N 960 -80 1120 -80 {lab=inn}
N 1120 -80 1360 -80 {lab=inn}
N 0 -80 0 -30 {lab=inn}
N 160 -80 160 -30 {lab=inn}
N 320 -80 320 -30 {lab=inn}
N 480 -80 480 -30 {lab=inn}
N 640 -80 640 -30 {lab=inn}
N 800 -80 800 -30 {lab=inn}
N 960 -80 960 -30 {lab=inn}
N 1120 -80 1120 -30 {lab=inn}
N 1360 -80 1360 -30 {lab=inn}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l1 lab=inn}
N 0 30 0 100 {lab=g0}
C {devices/lab_pin.sym} 0 100 3 0 {name=l2 lab=g0}
N 160 30 160 100 {lab=g1}
C {devices/lab_pin.sym} 160 100 3 0 {name=l3 lab=g1}
N 320 30 320 70 {lab=g2}
N 480 30 480 70 {lab=g2}
N 320 70 400 70 {lab=g2}
N 400 70 480 70 {lab=g2}
N 400 70 400 100 {lab=g2}
C {devices/lab_pin.sym} 400 100 3 0 {name=l4 lab=g2}
N 640 30 640 70 {lab=g3}
N 800 30 800 70 {lab=g3}
N 960 30 960 70 {lab=g3}
N 1120 30 1120 70 {lab=g3}
N 640 70 800 70 {lab=g3}
N 800 70 880 70 {lab=g3}
N 880 70 960 70 {lab=g3}
N 960 70 1120 70 {lab=g3}
N 880 70 880 100 {lab=g3}
C {devices/lab_pin.sym} 880 100 3 0 {name=l5 lab=g3}
N 1360 30 1360 100 {lab=cfp}
C {devices/lab_pin.sym} 1360 100 3 0 {name=l6 lab=cfp}
T {plus bank: groups of 1, 1, 2, 4 units on inn} 0 -220 0 0 0.3 0.3 {}
T {Cu 16 x 16 um, about 520 fF: the noise frozen on the summing nodes at the end of ph1 falls with the unit size} 0 -180 0 0 0.2 0.2 {}
T {Cf 15.78 x 15.78 um, Cu/Cf = 1.026 with the kit edge of 0.15 um:
makes up the mean loss of three follower passes and two xin shares} 1120 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=CM0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 320 0 0 {name=CM1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 320 0 0 {name=CM2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 320 0 0 {name=CM3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 320 0 0 {name=CM4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=CM5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 320 0 0 {name=CM6 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 320 0 0 {name=CM7 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 320 0 0 {name=CFN model=cap_mim_m3_1 W=15.78 L=15.78 MF=1 spiceprefix=X}
N -80 240 0 240 {lab=inp}
N 0 240 160 240 {lab=inp}
N 160 240 320 240 {lab=inp}
N 320 240 480 240 {lab=inp}
N 480 240 640 240 {lab=inp}
N 640 240 800 240 {lab=inp}
N 800 240 960 240 {lab=inp}
N 960 240 1120 240 {lab=inp}
N 1120 240 1360 240 {lab=inp}
N 0 240 0 290 {lab=inp}
N 160 240 160 290 {lab=inp}
N 320 240 320 290 {lab=inp}
N 480 240 480 290 {lab=inp}
N 640 240 640 290 {lab=inp}
N 800 240 800 290 {lab=inp}
N 960 240 960 290 {lab=inp}
N 1120 240 1120 290 {lab=inp}
N 1360 240 1360 290 {lab=inp}
C {devices/lab_pin.sym} -80 240 0 0 {name=l7 lab=inp}
N -80 400 0 400 {lab=linem}
N 0 400 160 400 {lab=linem}
N 160 400 320 400 {lab=linem}
N 320 400 480 400 {lab=linem}
N 480 400 640 400 {lab=linem}
N 640 400 800 400 {lab=linem}
N 800 400 960 400 {lab=linem}
N 960 400 1120 400 {lab=linem}
N 0 350 0 400 {lab=linem}
N 160 350 160 400 {lab=linem}
N 320 350 320 400 {lab=linem}
N 480 350 480 400 {lab=linem}
N 640 350 640 400 {lab=linem}
N 800 350 800 400 {lab=linem}
N 960 350 960 400 {lab=linem}
N 1120 350 1120 400 {lab=linem}
C {devices/lab_pin.sym} -80 400 0 0 {name=l8 lab=linem}
N 1360 350 1360 420 {lab=cfn}
C {devices/lab_pin.sym} 1360 420 3 0 {name=l9 lab=cfn}
T {minus bank: 8 units, so both inputs see 8 Cu plus Cf} 0 480 0 0 0.3 0.3 {}
T {bottom plates on the driven lines, top plates on the summing nodes} 0 520 0 0 0.2 0.2 {}
