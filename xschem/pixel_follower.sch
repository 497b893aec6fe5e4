v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -140 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -300 -100 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=dio}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2x0.8 against flicker, cin under 4 fF} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.8 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=fb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {matched to M1} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 450 -100 0 0 {name=R1 W=0.14 L=20 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 450 -130 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 450 -70 0 1 {name=l10 lab=fb}
T {feedback wire, loop-break point} 470 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3 L=5 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l12 lab=dio}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 lab=dio}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l14 lab=vdd}
T {wide lvt keeps M1 saturated at slow} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M4 L=5 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l16 lab=out}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l17 lab=dio}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l18 lab=vdd}
T {matched to M3} 340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 200 0 0 {name=R2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 170 0 1 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 450 230 0 1 {name=l20 lab=tail_gate}
C {devices/lab_pin.sym} 430 200 0 0 {name=l21 lab=vss}
T {220k with M7, pole near 1 MHz} 470 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l24 lab=tail_gate}
C {devices/lab_pin.sym} 620 200 0 1 {name=l25 lab=vss}
T {gate cap on the filtered tail bias} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=2 W=4.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l26 lab=tail}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l28 lab=tail_gate}
C {devices/lab_pin.sym} 20 200 0 1 {name=l29 lab=vss}
T {tail 12 uA on nbias} 40 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 600 30 0 1 {name=l31 lab=vss}
T {estimated wire load} 620 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 0 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 750 -30 0 1 {name=l32 lab=dio}
C {devices/lab_pin.sym} 750 30 0 1 {name=l33 lab=vss}
T {estimated wire load} 770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l35 lab=vss}
T {2.8 pF with C4 narrows the noise band} 620 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -200 0 0 {name=C4 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -230 0 1 {name=l901 lab=out}
C {devices/lab_pin.sym} 750 -170 0 1 {name=l902 lab=vss}
