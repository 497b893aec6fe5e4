v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -900 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -500 -880 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -500 -860 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -500 -840 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -500 -820 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -500 -800 0 0 {name=p6 lab=nbias}
C {devices/ipin.sym} -500 -780 0 0 {name=p7 lab=pbias}
C {devices/ipin.sym} -500 -760 0 0 {name=p8 lab=ncas}
C {devices/ipin.sym} -500 -740 0 0 {name=p9 lab=pcas}
C {devices/iopin.sym} -500 -720 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -500 -700 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=MP1 L=3 W=288 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP3 L=2 W=192 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M3 L=1.5 W=18 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M5 L=2 W=7.2 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l16 lab=pcas}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l18 lab=ncas}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l20 lab=cmfb}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l21 lab=vss}
N 20 -490 20 -460 {lab=foldp}
N 20 -460 20 -430 {lab=foldp}
N 20 -370 20 -340 {}
N 20 -340 20 -310 {}
N 20 -250 20 -190 {lab=sinkp}
C {devices/lab_wire.sym} 20 -460 0 0 {name=l22 lab=foldp}
C {devices/lab_wire.sym} 20 -250 0 0 {name=l23 lab=sinkp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -300 0 0 {name=CLP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 20 -340 -140 -340 {}
N -140 -340 -140 -330 {}
C {devices/lab_pin.sym} -140 -270 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} -140 -340 0 0 {name=l25 lab=outp}
T {source 30 uA, standard vt and L=3
for ro at 0.23 V of Vsd (top of the
output range at 1.62 V), L=4 slowed
the common-mode start-up} -480 -560 0 0 0.2 0.2 {}
T {cascode 10 uA, lvt keeps pcas up,
L=2 as L=3 cost 15 deg of pm_reset} -480 -440 0 0 0.2 0.2 {}
T {cascode 10 uA,
L=1.5 for ro at 0.53 V out} -480 -300 0 0 0.2 0.2 {}
T {sink 10 uA on cmfb, 1.2 um fingers
keep Pclm in range, L=2 keeps the
cmfb node light for the SC refresh} -480 -180 0 0 0.2 0.2 {}
T {1.8 pF MIM narrows
the OTA noise band in ph1} -480 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -520 0 0 {name=MP2 L=3 W=288 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MP4 L=2 W=192 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=M4 L=1.5 W=18 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=M6 L=2 W=7.2 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 780 -520 0 0 {name=l28 lab=pbias}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l30 lab=pcas}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l32 lab=ncas}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l34 lab=cmfb}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l35 lab=vss}
N 820 -490 820 -460 {lab=foldn}
N 820 -460 820 -430 {lab=foldn}
N 820 -370 820 -340 {}
N 820 -340 820 -310 {}
N 820 -250 820 -190 {lab=sinkn}
C {devices/lab_wire.sym} 820 -460 0 0 {name=l36 lab=foldn}
C {devices/lab_wire.sym} 820 -250 0 0 {name=l37 lab=sinkn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -300 0 0 {name=CLN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 820 -340 960 -340 {}
N 960 -340 960 -330 {}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 960 -340 0 1 {name=l39 lab=outn}
T {matches MP1} 1060 -560 0 0 0.2 0.2 {}
T {matches MP3} 1060 -440 0 0 0.2 0.2 {}
T {matches M3} 1060 -300 0 0 0.2 0.2 {}
T {matches M5} 1060 -180 0 0 0.2 0.2 {}
T {matches CLP} 1060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -280 0 0 {name=M2 L=1.5 W=90 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -280 0 0 {name=M1 L=1.5 W=90 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l40 lab=inn}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l41 lab=inp}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l43 lab=vss}
N 320 -310 320 -460 {lab=foldp}
N 320 -460 20 -460 {lab=foldp}
N 520 -310 520 -460 {lab=foldn}
N 520 -460 820 -460 {lab=foldn}
N 320 -250 320 -220 {lab=tail}
N 320 -220 420 -220 {lab=tail}
N 420 -220 520 -220 {lab=tail}
N 520 -220 520 -250 {lab=tail}
T {lvt pair 20 uA each, W=90 L=1.5 lowers Vgs,
so the tail keeps 50 mV over its Vdsat
at slow and gain 8 full scale} 300 0 0 0 0.2 0.2 {}
N 420 -220 420 -190 {lab=tail}
C {devices/lab_wire.sym} 420 -220 0 0 {name=l44 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=MT1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l47 lab=vss}
N 320 -150 320 -190 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 380 -120 0 0 {name=MT2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l48 lab=nbias}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 400 -90 0 1 {name=l50 lab=vss}
N 400 -150 400 -190 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 460 -120 0 0 {name=MT3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l51 lab=nbias}
C {devices/lab_pin.sym} 480 -120 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 480 -90 0 1 {name=l53 lab=vss}
N 480 -150 480 -190 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 540 -120 0 0 {name=MT4 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 560 -120 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 560 -90 0 1 {name=l56 lab=vss}
N 560 -150 560 -190 {lab=tail}
N 320 -190 400 -190 {lab=tail}
N 400 -190 420 -190 {lab=tail}
N 420 -190 480 -190 {lab=tail}
N 480 -190 560 -190 {lab=tail}
T {tail 40 uA in four units of the nbias diode} 300 70 0 0 0.2 0.2 {}
