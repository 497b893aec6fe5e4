v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=pbias}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=ncas}
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=pcas}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=vcmfb}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_generic_m1.sym} -150 300 0 0 {name=R1 W=1 L=1 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} -150 270 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -150 330 0 1 {name=l2 lab=nbias}
T {metal link names nbias} -90 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} -20 300 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} 20 330 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l6 lab=vss}
T {reference diode 10 uA} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 380 300 0 0 {name=l8 lab=nbias}
C {devices/lab_pin.sym} 420 330 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l10 lab=vss}
T {2.5 uA, L=4 so W=2 tracks} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MB3 L=2 W=16.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l12 lab=pbias}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l13 lab=pmid}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l14 lab=vdd}
T {ratio gives 30 uA in MP1} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MB4 L=2 W=48 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l15 lab=pmid}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l16 lab=pcas}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l18 lab=vdd}
T {OTA cascode density, same VSD} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MB5 L=2 W=16.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l21 lab=ncas}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l22 lab=vdd}
T {source 2.5 uA on pbias} 860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MB6 L=3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l23 lab=ncas}
C {devices/lab_pin.sym} 780 300 0 0 {name=l24 lab=ncas}
C {devices/lab_pin.sym} 820 330 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l26 lab=vss}
T {long diode lifts ncas} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MB7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l27 lab=pcas}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l28 lab=nbias}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l30 lab=vss}
T {2.5 uA, L=4 so W=2 tracks} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MB8 L=1 W=0.75 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l32 lab=pcas}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l33 lab=pcas}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l34 lab=vdd}
T {narrow diode sets OTA source VSD} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MR1 L=2 W=32 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l37 lab=rfold}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l38 lab=vdd}
T {two fingers of MP1} 1660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MR2 L=4 W=2.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l39 lab=rfold}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l40 lab=nbias}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l42 lab=vss}
T {one sixth of M1 current} 2060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -150 0 0 {name=MR3 L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l43 lab=rfold}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l44 lab=pcas}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l45 lab=vcmfb}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l46 lab=vdd}
T {four fingers of MP3} 1660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MR4 L=1 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l47 lab=vcmfb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l48 lab=ncas}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l49 lab=rsink}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l50 lab=vss}
T {two fingers of M3} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MR5 L=2 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l51 lab=rsink}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l52 lab=vcmfb}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l54 lab=vss}
T {one finger of M5} 1660 130 0 0 0.2 0.2 {}
