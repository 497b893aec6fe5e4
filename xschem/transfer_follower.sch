v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -460 0 0 {name=p1 lab=in}
C {devices/opin.sym} -500 -440 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -500 -420 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -500 -400 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -500 -380 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 L=1 W=192 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l13 lab=vdd}
N -20 -300 -40 -300 {}
N -40 -300 -40 -240 {}
N -40 -240 20 -240 {}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l17 lab=dio}
T {wide short lvt diode keeps dio high for M1C at slow, 1.25 V in} 40 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M4 L=1 W=192 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l22 lab=dio}
T {matched to M3} 340 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -180 0 0 {name=M4C L=2 W=192 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l26 lab=pcg}
N 320 -270 320 -210 {}
T {output cascode, low density for 0.42 V of stack at 1.62 V} 340 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=M1C L=0.5 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l30 lab=cg}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l31 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M1 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l33 lab=in}
C {devices/lab_pin.sym} 20 60 0 1 {name=l34 lab=tail}
N 20 -270 20 -240 {}
N 20 -240 20 -210 {}
N 20 -210 20 -90 {}
N 20 -30 20 30 {}
T {input pair, body on tail in its isolated p-well, gate charge bootstrapped} 40 40 0 0 0.2 0.2 {}
T {cascode gates ride on the tail, so the pair keeps its Vds; low density keeps cg low for MPB at 1.62 V} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=M2C L=0.5 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l42 lab=cg}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l43 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=M2 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 60 0 1 {name=l45 lab=tail}
N 320 -150 320 -120 {}
N 320 -120 320 -90 {}
N 320 -30 320 30 {}
T {matched to M1} 340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 420 -90 0 0 {name=R1 W=0.14 L=20 model=res_generic_m1 mult=1}
N 320 -120 420 -120 {}
N 420 -60 420 -10 {}
N 420 -10 240 -10 {}
N 240 -10 240 60 {}
N 240 60 280 60 {}
C {devices/lab_pin.sym} 240 60 0 0 {name=l56 lab=fb}
T {feedback wire, loop-break point} 440 -100 0 0 0.2 0.2 {}
N -230 120 20 120 {}
N 20 120 180 120 {}
N 180 120 280 120 {}
N 280 120 320 120 {}
N 20 90 20 120 {}
N 320 90 320 120 {}
N -230 90 -230 120 {}
C {devices/lab_pin.sym} -230 120 0 0 {name=l65 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 160 180 0 0 {name=M5 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 180 120 180 150 {}
C {devices/lab_pin.sym} 140 180 0 0 {name=l68 lab=tail_gate}
C {devices/lab_pin.sym} 180 210 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 180 180 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 180 0 0 {name=M6 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 120 280 150 {}
C {devices/lab_pin.sym} 240 180 0 0 {name=l73 lab=tail_gate}
C {devices/lab_pin.sym} 280 210 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 280 180 0 1 {name=l75 lab=vss}
T {tail 25 uA on nbias} 300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 150 0 0 {name=C5 model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
N 320 120 450 120 {}
C {devices/lab_pin.sym} 450 180 0 1 {name=l79 lab=vdd}
T {60 fF of p-well to deep n-well junction, a MIM because the kit diode models stall ngspice transients} 470 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -300 0 0 {name=MPB L=1 W=28 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -230 -330 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} -230 -300 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} -270 -300 0 0 {name=l84 lab=dio}
C {sky130_fd_pr/nfet_01v8.sym} -250 60 0 0 {name=MCB L=2 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 60 0 1 {name=l86 lab=tail}
N -230 -270 -230 -120 {}
N -230 -120 -230 30 {}
N -270 60 -270 30 {}
N -270 30 -230 30 {}
C {devices/lab_pin.sym} -230 -120 0 1 {name=l91 lab=cg}
T {MPB feeds MCB from the mirror gate} -450 -250 0 0 0.2 0.2 {}
T {standard-Vt diode on the tail sets the pair Vds near 0.2 V} -450 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 -240 0 0 {name=R3 L=170 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l96 lab=vss}
N -80 -210 -80 -180 {}
T {190k at 1.25 uA drops about 0.2 V} -450 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -150 0 0 {name=MPD L=2 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l100 lab=vdd}
N -120 -150 -120 -120 {}
N -120 -120 -80 -120 {}
N -80 -120 -80 -60 {}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l104 lab=pcg}
C {sky130_fd_pr/nfet_01v8.sym} -100 -30 0 0 {name=MPS L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -30 0 0 {name=l106 lab=tail_gate}
C {devices/lab_pin.sym} -80 0 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l108 lab=vss}
T {MPD at the density of M4C under R3 holds M4 near 0.2 V at every level, so the mirror stays balanced} -450 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -250 250 0 0 {name=R2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 220 0 1 {name=l111 lab=nbias}
C {devices/lab_pin.sym} -270 250 0 0 {name=l112 lab=vss}
N -250 280 -250 310 {}
N -250 310 -120 310 {}
C {devices/lab_pin.sym} -250 310 0 0 {name=l115 lab=tail_gate}
C {sky130_fd_pr/nfet_01v8.sym} -100 310 0 0 {name=M7 L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 280 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} -80 340 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} -80 310 0 1 {name=l119 lab=vss}
T {220k with M7, pole near 1 MHz} -450 330 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 -180 0 0 {name=C2 m=1 value=2f}
N 20 -210 100 -210 {}
C {devices/lab_pin.sym} 100 -150 0 1 {name=l123 lab=vss}
T {estimated wire load} 120 -190 0 0 0.2 0.2 {}
N 420 -120 550 -120 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -90 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -60 0 1 {name=l127 lab=vss}
T {2.8 pF with C4 narrows the noise band} 570 -100 0 0 0.2 0.2 {}
N 550 -120 680 -120 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -90 0 0 {name=C4 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l131 lab=vss}
N 680 -120 810 -120 {}
C {devices/capa.sym} 810 -90 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 810 -60 0 1 {name=l134 lab=vss}
T {estimated wire load} 830 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 810 -120 0 1 {name=l136 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 960 -300 0 0 {name=MSK L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l200 lab=dio}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l201 lab=tail_gate}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l203 lab=vss}
T {start-up: about 0.2 uA from the mirror diode, so MPB conducts after a supply ramp;
it costs a fixed offset of about 0.5 mV against 12.5 uA a side} 1010 -320 0 0 0.2 0.2 {}
