v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=vcmfb}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=ph1}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=ph1_b}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=ph2}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=ph2_b}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=vss}
T {PLUS OUTPUT} -120 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 1 {name=MP3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 -30 120 -30 {}
N 120 -30 220 -30 {}
N 20 30 120 30 {}
N 120 30 220 30 {}
N -60 0 -20 0 {}
N 260 0 300 0 {}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=ph2}
C {devices/lab_pin.sym} 300 0 0 1 {name=l2 lab=ph2_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {minimum lvt,
ph2 to outp} -130 45 0 0 0.2 0.2 {}
T {minimum lvt
pfet} 250 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 1 {name=MP1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 540 -30 640 -30 {}
N 640 -30 740 -30 {}
N 540 30 640 30 {}
N 640 30 740 30 {}
N 460 0 500 0 {}
N 780 0 820 0 {}
C {devices/lab_pin.sym} 460 0 0 0 {name=l5 lab=ph1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l6 lab=ph1_b}
C {devices/lab_pin.sym} 540 0 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 lab=vdd}
T {minimum lvt,
ph1 to vcm} 390 45 0 0 0.2 0.2 {}
T {minimum lvt
pfet} 770 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 1 {name=MP2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1060 -30 1160 -30 {}
N 1160 -30 1260 -30 {}
N 1060 30 1160 30 {}
N 1160 30 1260 30 {}
N 980 0 1020 0 {}
N 1300 0 1340 0 {}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 lab=ph1}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l10 lab=ph1_b}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l12 lab=vdd}
T {minimum lvt,
ph1 to vcmfb} 910 45 0 0 0.2 0.2 {}
T {minimum lvt
pfet} 1290 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 1 {name=MP4 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1580 -30 1680 -30 {}
N 1680 -30 1780 -30 {}
N 1580 30 1680 30 {}
N 1680 30 1780 30 {}
N 1500 0 1540 0 {}
N 1820 0 1860 0 {}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l13 lab=ph2}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l14 lab=ph2_b}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l16 lab=vdd}
T {minimum lvt,
ph2 to cmfb} 1430 45 0 0 0.2 0.2 {}
T {minimum lvt
pfet} 1810 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -120 1 0 {name=CS1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
N 120 -120 380 -120 {}
N 380 -120 640 -120 {}
N 640 -120 870 -120 {}
N 120 -120 120 -30 {}
N 640 -120 640 -30 {}
C {devices/lab_wire.sym} 380 -120 0 0 {name=l17 lab=botp}
N 930 -120 1160 -120 {}
N 1160 -120 1420 -120 {}
N 1420 -120 1680 -120 {}
N 1160 -120 1160 -30 {}
N 1680 -120 1680 -30 {}
C {devices/lab_wire.sym} 1420 -120 0 0 {name=l18 lab=topp}
T {Cs 600 fF, six Cc: the extracted cmfb node carries about 80 fF more,
and two lines after power-up must land within 50 mV} 1000 -200 0 0 0.2 0.2 {}
N 640 30 640 80 {}
C {devices/lab_pin.sym} 640 80 3 0 {name=l19 lab=vcm}
N 1160 30 1160 80 {}
C {devices/lab_pin.sym} 1160 80 3 0 {name=l20 lab=vcmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 180 1 0 {name=CC1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N -120 180 120 180 {}
N 120 30 120 180 {}
N 120 180 870 180 {}
C {devices/lab_pin.sym} -120 180 0 0 {name=l21 lab=outp}
N 930 180 1680 180 {}
N 1680 30 1680 180 {}
N 1680 180 2040 180 {}
T {Cc 100 fF} 840 230 0 0 0.2 0.2 {}
T {MINUS OUTPUT} -120 360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 640 0 1 {name=MP7 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 610 120 610 {}
N 120 610 220 610 {}
N 20 670 120 670 {}
N 120 670 220 670 {}
N -60 640 -20 640 {}
N 260 640 300 640 {}
C {devices/lab_pin.sym} -60 640 0 0 {name=l22 lab=ph2}
C {devices/lab_pin.sym} 300 640 0 1 {name=l23 lab=ph2_b}
C {devices/lab_pin.sym} 20 640 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 220 640 0 0 {name=l25 lab=vdd}
T {minimum lvt,
ph2 to outn} -130 685 0 0 0.2 0.2 {}
T {minimum lvt
pfet} 250 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 640 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 640 0 1 {name=MP5 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 540 610 640 610 {}
N 640 610 740 610 {}
N 540 670 640 670 {}
N 640 670 740 670 {}
N 460 640 500 640 {}
N 780 640 820 640 {}
C {devices/lab_pin.sym} 460 640 0 0 {name=l26 lab=ph1}
C {devices/lab_pin.sym} 820 640 0 1 {name=l27 lab=ph1_b}
C {devices/lab_pin.sym} 540 640 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 740 640 0 0 {name=l29 lab=vdd}
T {minimum lvt,
ph1 to vcm} 390 685 0 0 0.2 0.2 {}
T {minimum lvt
pfet} 770 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 640 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 640 0 1 {name=MP6 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1060 610 1160 610 {}
N 1160 610 1260 610 {}
N 1060 670 1160 670 {}
N 1160 670 1260 670 {}
N 980 640 1020 640 {}
N 1300 640 1340 640 {}
C {devices/lab_pin.sym} 980 640 0 0 {name=l30 lab=ph1}
C {devices/lab_pin.sym} 1340 640 0 1 {name=l31 lab=ph1_b}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l33 lab=vdd}
T {minimum lvt,
ph1 to vcmfb} 910 685 0 0 0.2 0.2 {}
T {minimum lvt
pfet} 1290 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 640 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 640 0 1 {name=MP8 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1580 610 1680 610 {}
N 1680 610 1780 610 {}
N 1580 670 1680 670 {}
N 1680 670 1780 670 {}
N 1500 640 1540 640 {}
N 1820 640 1860 640 {}
C {devices/lab_pin.sym} 1500 640 0 0 {name=l34 lab=ph2}
C {devices/lab_pin.sym} 1860 640 0 1 {name=l35 lab=ph2_b}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l37 lab=vdd}
T {minimum lvt,
ph2 to cmfb} 1430 685 0 0 0.2 0.2 {}
T {minimum lvt
pfet} 1810 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 1 0 {name=CS2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
N 120 520 380 520 {}
N 380 520 640 520 {}
N 640 520 870 520 {}
N 120 520 120 610 {}
N 640 520 640 610 {}
C {devices/lab_wire.sym} 380 520 0 0 {name=l38 lab=botn}
N 930 520 1160 520 {}
N 1160 520 1420 520 {}
N 1420 520 1680 520 {}
N 1160 520 1160 610 {}
N 1680 520 1680 610 {}
C {devices/lab_wire.sym} 1420 520 0 0 {name=l39 lab=topn}
T {Cs 600 fF} 1000 440 0 0 0.2 0.2 {}
N 640 670 640 720 {}
C {devices/lab_pin.sym} 640 720 3 0 {name=l40 lab=vcm}
N 1160 670 1160 720 {}
C {devices/lab_pin.sym} 1160 720 3 0 {name=l41 lab=vcmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 820 1 0 {name=CC2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N -120 820 120 820 {}
N 120 670 120 820 {}
N 120 820 870 820 {}
C {devices/lab_pin.sym} -120 820 0 0 {name=l42 lab=outn}
N 930 820 1680 820 {}
N 1680 670 1680 820 {}
N 1680 820 2040 820 {}
T {Cc 100 fF} 840 870 0 0 0.2 0.2 {}
N 2040 180 2040 500 {}
N 2040 500 2040 820 {}
N 2040 500 2120 500 {}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l43 lab=cmfb}
