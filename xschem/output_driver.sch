v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -900 0 0 {name=p1 lab=bus_ip}
C {devices/ipin.sym} -600 -880 0 0 {name=p2 lab=bus_in}
C {devices/opin.sym} -600 -860 0 0 {name=p3 lab=padp}
C {devices/opin.sym} -600 -840 0 0 {name=p4 lab=padn}
C {devices/ipin.sym} -600 -820 0 0 {name=p5 lab=vocm}
C {devices/ipin.sym} -600 -800 0 0 {name=p6 lab=vref}
C {devices/ipin.sym} -600 -780 0 0 {name=p7 lab=ro_read}
C {devices/opin.sym} -600 -760 0 0 {name=p8 lab=ro_sel}
C {devices/opin.sym} -600 -740 0 0 {name=p9 lab=cmfb}
C {devices/ipin.sym} -600 -720 0 0 {name=p10 lab=cmfb_gate}
C {devices/ipin.sym} -600 -700 0 0 {name=p11 lab=nbias}
C {devices/iopin.sym} -600 -680 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 -660 0 0 {name=p13 lab=vss}
T {INPUT PAIR} 300 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -760 0 0 {name=MT L=1 W=200 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -760 0 0 {name=l1 lab=pb}
C {devices/lab_pin.sym} 620 -760 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 620 -790 1 0 {name=l3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MI1 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l4 lab=bus_ip}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 420 -570 3 0 {name=l6 lab=fold1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=MI2 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l7 lab=bus_in}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l8 lab=tail}
C {devices/lab_pin.sym} 820 -570 3 0 {name=l9 lab=fold2}
N 620 -730 620 -680 {}
N 420 -630 420 -680 {}
N 820 -630 820 -680 {}
N 420 -680 620 -680 {}
N 620 -680 820 -680 {}
C {devices/lab_wire.sym} 620 -680 0 0 {name=l10 lab=tail}
T {tail 250 uA, 25 units of the pb diode} 900 -800 0 0 0.2 0.2 {}
T {lvt pair, 125 uA each: vref = 0.45 V
leaves the tail 0.5 V at 1.62 V, L=0.5
keeps the bus load near 0.2 pF} 900 -640 0 0 0.2 0.2 {}
T {BUS_IP SIDE, DRIVES PADN} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=1 W=56 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l11 lab=pb}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 20 -430 1 0 {name=l13 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MQ1 L=0.5 W=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l14 lab=cmfb_gate}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 220 -430 1 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -280 0 0 {name=MK1 L=0.35 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l17 lab=pcb}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l18 lab=vdd}
N 20 -370 20 -340 {}
N 20 -340 20 -310 {}
N 220 -370 220 -340 {}
N 220 -340 20 -340 {}
C {devices/lab_wire.sym} 20 -340 0 0 {name=l19 lab=src1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=MAN1 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -160 0 0 {name=MAP1 L=0.35 W=18 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l23 lab=vdd}
N 20 -250 20 -220 {}
N 20 -220 20 -190 {}
N 220 -190 220 -220 {}
N 220 -220 20 -220 {}
C {devices/lab_wire.sym} 20 -220 0 0 {name=l24 lab=gp1}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MC1 L=0.5 W=33 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l25 lab=ncb}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l26 lab=vss}
N 20 -130 20 -100 {}
N 20 -100 20 -70 {}
N 220 -130 220 -100 {}
N 220 -100 20 -100 {}
C {devices/lab_wire.sym} 20 -100 0 0 {name=l27 lab=gn1}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MS1 L=1 W=90 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 80 0 0 {name=l28 lab=nb}
C {devices/lab_pin.sym} 20 80 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 110 3 0 {name=l30 lab=vss}
N 20 -10 20 20 {}
N 20 20 20 50 {}
C {devices/lab_wire.sym} 20 20 0 0 {name=l31 lab=fold1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -280 0 0 {name=MPO1 L=0.5 W=300 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l32 lab=gp1}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 520 -310 1 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -40 0 0 {name=MNO1 L=0.25 W=250 nf=25 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l35 lab=gn1}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 520 -10 3 0 {name=l37 lab=vss}
N 520 -250 520 -160 {}
N 520 -160 520 -70 {}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l38 lab=padn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=CCP1 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 1 0 {name=l39 lab=src1}
C {devices/lab_pin.sym} 700 -270 3 0 {name=l40 lab=padn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CCN1 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 1 0 {name=l41 lab=fold1}
C {devices/lab_pin.sym} 700 30 3 0 {name=l42 lab=padn}
T {BUS_IN SIDE, DRIVES PADP} 1100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MP2 L=1 W=56 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l43 lab=pb}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1120 -430 1 0 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=MQ2 L=0.5 W=13 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l46 lab=cmfb_gate}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 -430 1 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -280 0 0 {name=MK2 L=0.35 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=l49 lab=pcb}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l50 lab=vdd}
N 1120 -370 1120 -340 {}
N 1120 -340 1120 -310 {}
N 1320 -370 1320 -340 {}
N 1320 -340 1120 -340 {}
C {devices/lab_wire.sym} 1120 -340 0 0 {name=l51 lab=src2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -160 0 0 {name=MAN2 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l52 lab=vbn}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -160 0 0 {name=MAP2 L=0.35 W=18 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l55 lab=vdd}
N 1120 -250 1120 -220 {}
N 1120 -220 1120 -190 {}
N 1320 -190 1320 -220 {}
N 1320 -220 1120 -220 {}
C {devices/lab_wire.sym} 1120 -220 0 0 {name=l56 lab=gp2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -40 0 0 {name=MC2 L=0.5 W=33 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l57 lab=ncb}
C {devices/lab_pin.sym} 1120 -40 0 1 {name=l58 lab=vss}
N 1120 -130 1120 -100 {}
N 1120 -100 1120 -70 {}
N 1320 -130 1320 -100 {}
N 1320 -100 1120 -100 {}
C {devices/lab_wire.sym} 1120 -100 0 0 {name=l59 lab=gn2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=MS2 L=1 W=90 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l60 lab=nb}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1120 110 3 0 {name=l62 lab=vss}
N 1120 -10 1120 20 {}
N 1120 20 1120 50 {}
C {devices/lab_wire.sym} 1120 20 0 0 {name=l63 lab=fold2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -280 0 0 {name=MPO2 L=0.5 W=300 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l64 lab=gp2}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1620 -310 1 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -40 0 0 {name=MNO2 L=0.25 W=250 nf=25 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l67 lab=gn2}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1620 -10 3 0 {name=l69 lab=vss}
N 1620 -250 1620 -160 {}
N 1620 -160 1620 -70 {}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l70 lab=padp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=CCP2 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 1 0 {name=l71 lab=src2}
C {devices/lab_pin.sym} 1800 -270 3 0 {name=l72 lab=padp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CCN2 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 1 0 {name=l73 lab=fold2}
C {devices/lab_pin.sym} 1800 30 3 0 {name=l74 lab=padp}
T {sources 70 uA on pb and
55 uA on cmfb_gate; the
CMFB share sets the
output common mode} -420 -420 0 0 0.2 0.2 {}
T {wide lvt cascode: gp sits
only 0.45 V below vdd at fast} -420 -300 0 0 0.2 0.2 {}
T {floating class-AB pair,
gates from the replica
stacks vbn and vbp} -420 -190 0 0 0.2 0.2 {}
T {cascode 125 uA, L=0.5} -420 -60 0 0 0.2 0.2 {}
T {sink 250 uA, L=1 for the
fold node's resistance} -420 60 0 0 0.2 0.2 {}
T {about 0.8 mA quiescent, set
by the replica stacks at 60:1;
lvt on both sides leaves room
for the floating pair at 1.62 V} 880 -420 0 0 0.2 0.2 {}
T {Miller caps return to the
cascode sources, which keeps
the output pole near gm/CL
with 31 pF on each pad} 880 -120 0 0 0.2 0.2 {}
T {BIAS FROM NBIAS} -40 280 0 0 0.3 0.3 {}
T {the channel's 10 uA diode is mirrored once, so no large gate hangs on nbias} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=MBP L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 460 0 0 {name=l75 lab=pb}
C {devices/lab_pin.sym} 20 460 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 20 430 1 0 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MBR L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 620 0 0 {name=l78 lab=nbias}
C {devices/lab_pin.sym} 20 620 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 20 650 3 0 {name=l80 lab=vss}
N 20 490 20 540 {}
N 20 540 20 590 {}
C {devices/lab_wire.sym} 20 540 0 0 {name=l81 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 300 460 0 0 {name=MBM1 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 460 0 0 {name=l82 lab=pb}
C {devices/lab_pin.sym} 320 460 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 320 430 1 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 620 0 0 {name=MBN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 620 0 0 {name=l85 lab=nb}
C {devices/lab_pin.sym} 320 620 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 320 650 3 0 {name=l87 lab=vss}
N 320 490 320 540 {}
N 320 540 320 590 {}
C {devices/lab_wire.sym} 320 540 0 0 {name=l88 lab=nb}
C {sky130_fd_pr/pfet_01v8.sym} 600 460 0 0 {name=MBM2 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 460 0 0 {name=l89 lab=pb}
C {devices/lab_pin.sym} 620 460 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 620 430 1 0 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=MBC L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 620 0 0 {name=l92 lab=ncb}
C {devices/lab_pin.sym} 620 620 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 620 650 3 0 {name=l94 lab=vss}
N 620 490 620 540 {}
N 620 540 620 590 {}
C {devices/lab_wire.sym} 620 540 0 0 {name=l95 lab=ncb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 460 0 0 {name=MBK L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 460 0 0 {name=l96 lab=pcb}
C {devices/lab_pin.sym} 920 460 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 920 430 1 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 620 0 0 {name=MBM3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 620 0 0 {name=l99 lab=nb}
C {devices/lab_pin.sym} 920 620 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 920 650 3 0 {name=l101 lab=vss}
N 920 490 920 540 {}
N 920 540 920 590 {}
C {devices/lab_wire.sym} 920 540 0 0 {name=l102 lab=pcb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 460 0 0 {name=MBM4 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l103 lab=pb}
C {devices/lab_pin.sym} 1220 460 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1220 430 1 0 {name=l105 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 620 0 0 {name=MANR L=0.3 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 620 0 0 {name=l106 lab=vbn}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 740 0 0 {name=MNOR L=0.25 W=4.17 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 740 0 0 {name=l108 lab=nrep}
C {devices/lab_pin.sym} 1220 740 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1220 770 3 0 {name=l110 lab=vss}
N 1220 490 1220 540 {}
N 1220 540 1220 590 {}
C {devices/lab_wire.sym} 1220 540 0 0 {name=l111 lab=vbn}
N 1220 650 1220 680 {}
N 1220 680 1220 710 {}
C {devices/lab_wire.sym} 1220 680 0 0 {name=l112 lab=nrep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 460 0 0 {name=MPOR L=0.5 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l113 lab=prep}
C {devices/lab_pin.sym} 1520 460 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1520 430 1 0 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 580 0 0 {name=MAPR L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 580 0 0 {name=l116 lab=vbp}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 740 0 0 {name=MBM5 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 740 0 0 {name=l118 lab=nb}
C {devices/lab_pin.sym} 1520 740 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1520 770 3 0 {name=l120 lab=vss}
N 1520 490 1520 520 {}
N 1520 520 1520 550 {}
C {devices/lab_wire.sym} 1520 520 0 0 {name=l121 lab=prep}
N 1520 610 1520 660 {}
N 1520 660 1520 710 {}
C {devices/lab_wire.sym} 1520 660 0 0 {name=l122 lab=vbp}
T {10 uA each} 0 680 0 0 0.2 0.2 {}
T {long narrow diode
sets ncb, so the
folds sit near 0.2 V} 600 680 0 0 0.2 0.2 {}
T {wide lvt diode,
pcb leaves about
0.2 V on the sources} 900 680 0 0 0.2 0.2 {}
T {replica of MNO and MAN
at 1:60 and 1:6} 1260 800 0 0 0.2 0.2 {}
T {replica of MPO and MAP
at 1:60 and 1:6} 1560 800 0 0 0.2 0.2 {}
T {COMMON-MODE FEEDBACK} 1900 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 460 0 0 {name=MCD L=0.5 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 460 0 0 {name=l123 lab=cmfb}
C {devices/lab_pin.sym} 1920 460 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1920 430 1 0 {name=l125 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 620 0 0 {name=MCS L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 620 0 0 {name=l126 lab=cms}
C {devices/lab_pin.sym} 1920 620 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 620 0 0 {name=MCR L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l128 lab=vocm}
C {devices/lab_pin.sym} 2220 620 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 2220 590 1 0 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2040 760 0 0 {name=MCT L=1 W=24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 760 0 0 {name=l131 lab=nb}
C {devices/lab_pin.sym} 2060 760 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 2060 790 3 0 {name=l133 lab=vss}
N 1920 490 1920 540 {}
N 1920 540 1920 590 {}
C {devices/lab_pin.sym} 1920 540 0 1 {name=l134 lab=cmfb}
N 1920 650 1920 690 {}
N 1920 690 2060 690 {}
N 2220 650 2220 690 {}
N 2220 690 2060 690 {}
N 2060 690 2060 730 {}
C {devices/lab_wire.sym} 2060 690 0 0 {name=l135 lab=ctail}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 460 0 0 {name=RSP L=15.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 460 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 2500 430 1 0 {name=l137 lab=padp}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 620 0 0 {name=RSN L=15.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 620 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 2500 650 3 0 {name=l139 lab=padn}
N 2500 490 2500 540 {}
N 2500 540 2500 590 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 460 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 490 3 0 {name=l140 lab=padp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 620 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 650 3 0 {name=l141 lab=padn}
N 2700 430 2700 400 {}
N 2700 400 2600 400 {}
N 2600 400 2600 540 {}
N 2700 590 2700 570 {}
N 2700 570 2600 570 {}
N 2600 570 2600 540 {}
N 2500 540 2600 540 {}
C {devices/lab_pin.sym} 2500 540 0 0 {name=l142 lab=cms}
T {cmfb_gate joins cmfb
in the readout; the
stability bench breaks
the loop between them} 2260 420 0 0 0.2 0.2 {}
T {about 50 kOhm each,
bridged by 0.1 pF,
average the pads} 2800 520 0 0 0.2 0.2 {}
T {60 uA tail from nb} 2260 760 0 0 0.2 0.2 {}
T {RESET SWITCHES} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MRI1 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l143 lab=ro_rst}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 20 1070 1 0 {name=l145 lab=bus_ip}
C {devices/lab_pin.sym} 20 1130 3 0 {name=l146 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MRI2 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l147 lab=ro_rst}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 320 1070 1 0 {name=l149 lab=bus_in}
C {devices/lab_pin.sym} 320 1130 3 0 {name=l150 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1100 0 0 {name=MJN L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l151 lab=ro_rst}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 720 1070 1 0 {name=l153 lab=padp}
C {devices/lab_pin.sym} 720 1130 3 0 {name=l154 lab=padn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1100 0 0 {name=MJP L=0.35 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l155 lab=ro_rst_b}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 1020 1130 3 0 {name=l157 lab=padp}
C {devices/lab_pin.sym} 1020 1070 1 0 {name=l158 lab=padn}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MGN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l159 lab=ro_rst}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l160 lab=vss}
C {devices/lab_pin.sym} 1420 1070 1 0 {name=l161 lab=gn1}
C {devices/lab_pin.sym} 1420 1130 3 0 {name=l162 lab=gn2}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1100 0 0 {name=MGP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l163 lab=ro_rst_b}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 1720 1130 3 0 {name=l165 lab=gp1}
C {devices/lab_pin.sym} 1720 1070 1 0 {name=l166 lab=gp2}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MGQ L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l167 lab=ro_rst}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 2020 1070 1 0 {name=l169 lab=gp1}
C {devices/lab_pin.sym} 2020 1130 3 0 {name=l170 lab=gp2}
T {inputs to vref} 0 1160 0 0 0.2 0.2 {}
T {pads joined by a wide lvt gate,
so 31 pF a side meet within the reset} 700 1160 0 0 0.2 0.2 {}
T {gate nodes joined, so the open-loop
driver holds no offset current
through the pad switch; standard vt
keeps their leakage off the gate
nodes at 105 C} 1400 1160 0 0 0.2 0.2 {}
T {NON-OVERLAP GENERATOR} 0 1360 0 0 0.3 0.3 {}
T {ro_rst rises only after ro_sel has fallen through its delay line, and ro_sel rises only after ro_rst has fallen through its own} 0 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=XI0P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 20 1470 1 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1620 0 0 {name=XI0N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 20 1650 3 0 {name=l174 lab=vss}
N 20 1530 20 1560 {}
N 20 1560 20 1590 {}
N -20 1500 -20 1560 {}
N -20 1560 -20 1620 {}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l175 lab=ro_read}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l176 lab=read_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=XNRPA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l177 lab=ro_read}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 320 1470 1 0 {name=l179 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1620 0 0 {name=XNRPB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1620 0 0 {name=l180 lab=sel_late}
C {devices/lab_pin.sym} 320 1620 0 1 {name=l181 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1780 0 0 {name=XNRNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1780 0 0 {name=l182 lab=ro_read}
C {devices/lab_pin.sym} 320 1780 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 320 1810 3 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1780 0 0 {name=XNRNB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1780 0 0 {name=l185 lab=sel_late}
C {devices/lab_pin.sym} 520 1780 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 520 1810 3 0 {name=l187 lab=vss}
N 320 1530 320 1560 {}
N 320 1560 320 1590 {}
C {devices/lab_wire.sym} 320 1560 0 0 {name=l188 lab=rst_stack}
N 320 1650 320 1700 {}
N 320 1700 320 1750 {}
N 520 1750 520 1700 {}
N 520 1700 320 1700 {}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l189 lab=rst_pre}
C {sky130_fd_pr/pfet_01v8.sym} 700 1500 0 0 {name=XR1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 720 1470 1 0 {name=l191 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1620 0 0 {name=XR1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1620 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 720 1650 3 0 {name=l193 lab=vss}
N 720 1530 720 1560 {}
N 720 1560 720 1590 {}
N 680 1500 680 1560 {}
N 680 1560 680 1620 {}
C {devices/lab_pin.sym} 680 1560 0 0 {name=l194 lab=rst_pre}
C {devices/lab_pin.sym} 720 1560 0 1 {name=l195 lab=rst_mid}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=XR2P L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 920 1470 1 0 {name=l197 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1620 0 0 {name=XR2N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1620 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 920 1650 3 0 {name=l199 lab=vss}
N 920 1530 920 1560 {}
N 920 1560 920 1590 {}
N 880 1500 880 1560 {}
N 880 1560 880 1620 {}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l200 lab=rst_mid}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l201 lab=ro_rst}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1500 0 0 {name=XR3P L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 1120 1470 1 0 {name=l203 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1620 0 0 {name=XR3N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1620 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 1120 1650 3 0 {name=l205 lab=vss}
N 1120 1530 1120 1560 {}
N 1120 1560 1120 1590 {}
N 1080 1500 1080 1560 {}
N 1080 1560 1080 1620 {}
C {devices/lab_pin.sym} 1080 1560 0 0 {name=l206 lab=ro_rst}
C {devices/lab_pin.sym} 1120 1560 0 1 {name=l207 lab=ro_rst_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=XNSPA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l208 lab=read_b}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 320 1970 1 0 {name=l210 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2120 0 0 {name=XNSPB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2120 0 0 {name=l211 lab=rst_late}
C {devices/lab_pin.sym} 320 2120 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2280 0 0 {name=XNSNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2280 0 0 {name=l213 lab=read_b}
C {devices/lab_pin.sym} 320 2280 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 320 2310 3 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2280 0 0 {name=XNSNB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2280 0 0 {name=l216 lab=rst_late}
C {devices/lab_pin.sym} 520 2280 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 520 2310 3 0 {name=l218 lab=vss}
N 320 2030 320 2060 {}
N 320 2060 320 2090 {}
C {devices/lab_wire.sym} 320 2060 0 0 {name=l219 lab=sel_stack}
N 320 2150 320 2200 {}
N 320 2200 320 2250 {}
N 520 2250 520 2200 {}
N 520 2200 320 2200 {}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l220 lab=sel_pre}
C {sky130_fd_pr/pfet_01v8.sym} 700 2000 0 0 {name=XS1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 720 1970 1 0 {name=l222 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 2120 0 0 {name=XS1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2120 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 720 2150 3 0 {name=l224 lab=vss}
N 720 2030 720 2060 {}
N 720 2060 720 2090 {}
N 680 2000 680 2060 {}
N 680 2060 680 2120 {}
C {devices/lab_pin.sym} 680 2060 0 0 {name=l225 lab=sel_pre}
C {devices/lab_pin.sym} 720 2060 0 1 {name=l226 lab=sel_mid}
C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=XS2P L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 920 1970 1 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2120 0 0 {name=XS2N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2120 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 920 2150 3 0 {name=l230 lab=vss}
N 920 2030 920 2060 {}
N 920 2060 920 2090 {}
N 880 2000 880 2060 {}
N 880 2060 880 2120 {}
C {devices/lab_pin.sym} 880 2060 0 0 {name=l231 lab=sel_mid}
C {devices/lab_pin.sym} 920 2060 0 1 {name=l232 lab=ro_sel}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=XDR1P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1420 1470 1 0 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1620 0 0 {name=XDR1N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1620 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1420 1650 3 0 {name=l236 lab=vss}
N 1420 1530 1420 1560 {}
N 1420 1560 1420 1590 {}
N 1380 1500 1380 1560 {}
N 1380 1560 1380 1620 {}
C {devices/lab_pin.sym} 1380 1560 0 0 {name=l237 lab=ro_rst}
C {devices/lab_pin.sym} 1420 1560 0 1 {name=l238 lab=dr1}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2000 0 0 {name=XDS1P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1420 1970 1 0 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2120 0 0 {name=XDS1N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2120 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1420 2150 3 0 {name=l242 lab=vss}
N 1420 2030 1420 2060 {}
N 1420 2060 1420 2090 {}
N 1380 2000 1380 2060 {}
N 1380 2060 1380 2120 {}
C {devices/lab_pin.sym} 1380 2060 0 0 {name=l243 lab=ro_sel}
C {devices/lab_pin.sym} 1420 2060 0 1 {name=l244 lab=ds1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=XDR2P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 1620 1470 1 0 {name=l246 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1620 0 0 {name=XDR2N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1620 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1620 1650 3 0 {name=l248 lab=vss}
N 1620 1530 1620 1560 {}
N 1620 1560 1620 1590 {}
N 1580 1500 1580 1560 {}
N 1580 1560 1580 1620 {}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l249 lab=dr1}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l250 lab=dr2}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=XDS2P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 1620 1970 1 0 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2120 0 0 {name=XDS2N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2120 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 1620 2150 3 0 {name=l254 lab=vss}
N 1620 2030 1620 2060 {}
N 1620 2060 1620 2090 {}
N 1580 2000 1580 2060 {}
N 1580 2060 1580 2120 {}
C {devices/lab_pin.sym} 1580 2060 0 0 {name=l255 lab=ds1}
C {devices/lab_pin.sym} 1620 2060 0 1 {name=l256 lab=ds2}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=XDR3P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1820 1470 1 0 {name=l258 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1620 0 0 {name=XDR3N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1620 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1820 1650 3 0 {name=l260 lab=vss}
N 1820 1530 1820 1560 {}
N 1820 1560 1820 1590 {}
N 1780 1500 1780 1560 {}
N 1780 1560 1780 1620 {}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l261 lab=dr2}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l262 lab=dr3}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=XDS3P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1820 1970 1 0 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2120 0 0 {name=XDS3N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2120 0 1 {name=l265 lab=vss}
C {devices/lab_pin.sym} 1820 2150 3 0 {name=l266 lab=vss}
N 1820 2030 1820 2060 {}
N 1820 2060 1820 2090 {}
N 1780 2000 1780 2060 {}
N 1780 2060 1780 2120 {}
C {devices/lab_pin.sym} 1780 2060 0 0 {name=l267 lab=ds2}
C {devices/lab_pin.sym} 1820 2060 0 1 {name=l268 lab=ds3}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=XDR4P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 2020 1470 1 0 {name=l270 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1620 0 0 {name=XDR4N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1620 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 2020 1650 3 0 {name=l272 lab=vss}
N 2020 1530 2020 1560 {}
N 2020 1560 2020 1590 {}
N 1980 1500 1980 1560 {}
N 1980 1560 1980 1620 {}
C {devices/lab_pin.sym} 1980 1560 0 0 {name=l273 lab=dr3}
C {devices/lab_pin.sym} 2020 1560 0 1 {name=l274 lab=rst_late}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=XDS4P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 2020 1970 1 0 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2120 0 0 {name=XDS4N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2120 0 1 {name=l277 lab=vss}
C {devices/lab_pin.sym} 2020 2150 3 0 {name=l278 lab=vss}
N 2020 2030 2020 2060 {}
N 2020 2060 2020 2090 {}
N 1980 2000 1980 2060 {}
N 1980 2060 1980 2120 {}
C {devices/lab_pin.sym} 1980 2060 0 0 {name=l279 lab=ds3}
C {devices/lab_pin.sym} 2020 2060 0 1 {name=l280 lab=sel_late}
T {delay lines of L=1 inverters, about 2 ns at typical and over 1 ns at fast} 1400 1800 0 0 0.2 0.2 {}
T {ro_rst drives the reset
switches, ro_sel 64 holds} 900 1800 0 0 0.2 0.2 {}
