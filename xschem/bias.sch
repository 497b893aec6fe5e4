v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -400 -380 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=pbias}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=ncas}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=pcas}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=vcmfb}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MB3 L=3 W=25.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=MB4 L=2 W=48 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 80 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l14 lab=pcas}
C {devices/lab_pin.sym} -20 80 0 0 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 20 110 0 1 {name=l16 lab=vss}
N 20 -170 20 -110 {}
C {devices/lab_wire.sym} 20 -170 0 0 {name=l17 lab=pmid}
N 20 -50 20 0 {}
N 20 0 20 50 {}
C {devices/lab_pin.sym} 20 0 0 1 {name=l18 lab=pbias}
T {pbias diode, one MP1 finger
so the sources carry 30 uA,
cascoded to match their Vsd} 60 -220 0 0 0.2 0.2 {}
T {at the OTA cascode
density} 60 -100 0 0 0.2 0.2 {}
T {2.5 uA, L=4
so W=2 tracks} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MB5 L=3 W=25.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MB6 L=3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 80 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 320 110 0 1 {name=l23 lab=vss}
N 320 -170 320 20 {}
N 320 20 320 50 {}
N 280 80 280 20 {}
N 280 20 320 20 {}
C {devices/lab_pin.sym} 320 20 0 1 {name=l24 lab=ncas}
T {2.5 uA from pbias,
sized as MB3} 360 -220 0 0 0.2 0.2 {}
T {long narrow diode
lifts ncas} 360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MB8 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MB7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 80 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 580 80 0 0 {name=l28 lab=nbias}
C {devices/lab_pin.sym} 620 110 0 1 {name=l29 lab=vss}
N 620 -170 620 -140 {}
N 620 -140 620 50 {}
N 580 -200 580 -140 {}
N 580 -140 620 -140 {}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l30 lab=pcas}
T {narrow diode sets the
source Vsd, W=1 shares
0.45 V at the top of the
output range with MP3} 660 -220 0 0 0.2 0.2 {}
T {2.5 uA, L=4
so W=2 tracks} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 80 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 110 0 1 {name=l32 lab=vss}
N 920 50 920 20 {}
N 920 20 920 -40 {}
N 880 80 880 20 {}
N 880 20 920 20 {}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l33 lab=ibias}
C {sky130_fd_pr/res_generic_m1.sym} 1000 -10 0 0 {name=R1 W=1 L=1 model=res_generic_m1 mult=1}
N 920 -40 1000 -40 {}
C {devices/lab_pin.sym} 1000 20 0 1 {name=l34 lab=nbias}
T {reference
diode 10 uA} 940 60 0 0 0.2 0.2 {}
T {metal link
names nbias} 1040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MR1 L=3 W=48 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -80 0 0 {name=MR3 L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MR4 L=1.5 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MR5 L=2 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 80 0 0 {name=MR2 L=4 W=2.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l42 lab=pcas}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l43 lab=ncas}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l46 lab=vss}
N 1220 -170 1220 -140 {}
N 1220 -140 1220 -110 {}
N 1220 -140 1520 -140 {}
N 1520 -140 1520 50 {}
C {devices/lab_wire.sym} 1220 -140 0 0 {name=l47 lab=rfold}
N 1220 -50 1220 0 {}
N 1220 0 1220 50 {}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l48 lab=vcmfb}
N 1180 200 1140 200 {}
N 1140 200 1140 0 {}
N 1140 0 1220 0 {}
N 1220 110 1220 170 {}
C {devices/lab_wire.sym} 1220 110 0 0 {name=l49 lab=rsink}
T {two fingers
of MP1} 1260 -220 0 0 0.2 0.2 {}
T {four fingers
of MP3} 1260 -100 0 0 0.2 0.2 {}
T {two fingers
of M3} 1260 60 0 0 0.2 0.2 {}
T {one finger
of M5} 1260 220 0 0 0.2 0.2 {}
T {a sixth of the tail,
W=2.35 for the Vds
of the real tail} 1560 60 0 0 0.2 0.2 {}
