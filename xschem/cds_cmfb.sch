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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=cmfb}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
T {Cc 100 fF} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CC2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=cmfb}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=outn}
T {Cc 100 fF} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CS1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l5 lab=topp}
C {devices/lab_pin.sym} 600 30 0 1 {name=l6 lab=botp}
T {Cs 600 fF, six Cc: the extracted cmfb node carries about 80 fF more, and two lines after power-up must land within 50 mV} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CS2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l7 lab=topn}
C {devices/lab_pin.sym} 900 30 0 1 {name=l8 lab=botn}
T {Cs 600 fF} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l11 lab=botp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l12 lab=ph1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 20 400 0 1 {name=l14 lab=vss}
T {minimum lvt, ph1 to vcm} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l15 lab=botp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l16 lab=ph1_b}
C {devices/lab_pin.sym} 20 630 0 1 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 20 600 0 1 {name=l18 lab=vdd}
T {minimum lvt pfet} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l19 lab=topp}
C {devices/lab_pin.sym} 280 400 0 0 {name=l20 lab=ph1}
C {devices/lab_pin.sym} 320 430 0 1 {name=l21 lab=vcmfb}
C {devices/lab_pin.sym} 320 400 0 1 {name=l22 lab=vss}
T {minimum lvt, ph1 to vcmfb} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MP2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l23 lab=topp}
C {devices/lab_pin.sym} 280 600 0 0 {name=l24 lab=ph1_b}
C {devices/lab_pin.sym} 320 630 0 1 {name=l25 lab=vcmfb}
C {devices/lab_pin.sym} 320 600 0 1 {name=l26 lab=vdd}
T {minimum lvt pfet} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l27 lab=botp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l28 lab=ph2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 620 400 0 1 {name=l30 lab=vss}
T {minimum lvt, ph2 to outp} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MP3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l31 lab=botp}
C {devices/lab_pin.sym} 580 600 0 0 {name=l32 lab=ph2_b}
C {devices/lab_pin.sym} 620 630 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 620 600 0 1 {name=l34 lab=vdd}
T {minimum lvt pfet} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l35 lab=topp}
C {devices/lab_pin.sym} 880 400 0 0 {name=l36 lab=ph2}
C {devices/lab_pin.sym} 920 430 0 1 {name=l37 lab=cmfb}
C {devices/lab_pin.sym} 920 400 0 1 {name=l38 lab=vss}
T {minimum lvt, ph2 to cmfb} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MP4 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l39 lab=topp}
C {devices/lab_pin.sym} 880 600 0 0 {name=l40 lab=ph2_b}
C {devices/lab_pin.sym} 920 630 0 1 {name=l41 lab=cmfb}
C {devices/lab_pin.sym} 920 600 0 1 {name=l42 lab=vdd}
T {minimum lvt pfet} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l43 lab=botn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l44 lab=ph1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l46 lab=vss}
T {minimum lvt, ph1 to vcm} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MP5 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l47 lab=botn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l48 lab=ph1_b}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l50 lab=vdd}
T {minimum lvt pfet} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l51 lab=topn}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l52 lab=ph1}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l53 lab=vcmfb}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l54 lab=vss}
T {minimum lvt, ph1 to vcmfb} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MP6 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l55 lab=topn}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l56 lab=ph1_b}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l57 lab=vcmfb}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l58 lab=vdd}
T {minimum lvt pfet} 1560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l59 lab=botn}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l60 lab=ph2}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l62 lab=vss}
T {minimum lvt, ph2 to outn} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MP7 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l63 lab=botn}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l64 lab=ph2_b}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l65 lab=outn}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l66 lab=vdd}
T {minimum lvt pfet} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l67 lab=topn}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l68 lab=ph2}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l69 lab=cmfb}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l70 lab=vss}
T {minimum lvt, ph2 to cmfb} 2160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=MP8 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l71 lab=topn}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l72 lab=ph2_b}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l73 lab=cmfb}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l74 lab=vdd}
T {minimum lvt pfet} 2160 580 0 0 0.2 0.2 {}
