v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=nbias}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=pbias}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=ncas}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=pcas}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=2 W=192 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=foldp}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {source 30 uA, standard vt for ro} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2 L=2 W=192 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l7 lab=foldn}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 lab=vdd}
T {matches MP1} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MP3 L=2 W=192 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l9 lab=foldp}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l10 lab=pcas}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l12 lab=vdd}
T {cascode 10 uA, lvt keeps pcas up} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MP4 L=2 W=192 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l13 lab=foldn}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l14 lab=pcas}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l16 lab=vdd}
T {matches MP3} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=1 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=ncas}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 lab=sinkp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
T {cascode 10 uA} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 L=1 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=ncas}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=sinkn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 lab=vss}
T {matches M3} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M5 L=2 W=7.2 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l25 lab=sinkp}
C {devices/lab_pin.sym} -20 150 0 0 {name=l26 lab=cmfb}
C {devices/lab_pin.sym} 20 180 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l28 lab=vss}
T {sink 10 uA on cmfb, 1.2 um fingers keep Pclm in range} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M6 L=2 W=7.2 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 1 {name=l29 lab=sinkn}
C {devices/lab_pin.sym} 380 150 0 0 {name=l30 lab=cmfb}
C {devices/lab_pin.sym} 420 180 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l32 lab=vss}
T {matches M5} 460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=1 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=foldn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
T {lvt pair 20 uA each, L=1 for ro} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=1 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l37 lab=foldp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 420 330 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 420 300 0 1 {name=l40 lab=vss}
T {matches M1} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MT1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 820 330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l44 lab=vss}
T {tail 40 uA in four nbias units} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MT2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l48 lab=vss}
T {tail unit 10 uA} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MT3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l52 lab=vss}
T {tail unit 10 uA} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MT4 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l56 lab=vss}
T {tail unit 10 uA} 2060 280 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -300 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l58 lab=vss}
C {devices/capa.sym} 950 -300 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 950 -330 0 1 {name=l59 lab=outn}
C {devices/lab_pin.sym} 950 -270 0 1 {name=l60 lab=vss}
C {devices/capa.sym} 1100 -300 0 0 {name=CW3 m=1 value=3f}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l61 lab=foldp}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l62 lab=vss}
C {devices/capa.sym} 1250 -300 0 0 {name=CW4 m=1 value=3f}
C {devices/lab_pin.sym} 1250 -330 0 1 {name=l63 lab=foldn}
C {devices/lab_pin.sym} 1250 -270 0 1 {name=l64 lab=vss}
C {devices/capa.sym} 1400 -300 0 0 {name=CW5 m=1 value=2f}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l65 lab=inp}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l66 lab=vss}
C {devices/capa.sym} 1550 -300 0 0 {name=CW6 m=1 value=2f}
C {devices/lab_pin.sym} 1550 -330 0 1 {name=l67 lab=inn}
C {devices/lab_pin.sym} 1550 -270 0 1 {name=l68 lab=vss}
T {estimated wire loads} 800 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -300 0 0 {name=CLP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l901 lab=outp}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l902 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -300 0 0 {name=CLN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -330 0 1 {name=l903 lab=outn}
C {devices/lab_pin.sym} 1850 -270 0 1 {name=l904 lab=vss}
T {1.8 pF a side halves the noise that ph1e freezes on the summing nodes} 1700 -380 0 0 0.2 0.2 {}
