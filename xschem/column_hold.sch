v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=vocm}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=hold_e}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=sel}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=ro_sel}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=bus_ip}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=bus_in}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=bus_op}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=bus_on}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p14 lab=vss}
T {PLATES AND SWITCHES, PLUS SIDE} -60 -600 0 0 0.3 0.3 {}
C {devices/lab_wire.sym} 330 -400 0 0 {name=l1 lab=plate_bp}
C {devices/lab_wire.sym} 330 -100 0 0 {name=l2 lab=plate_ap}
C {sky130_fd_pr/nfet_01v8.sym} 100 -460 0 0 {name=MHEP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -460 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l4 lab=hold_e}
C {devices/lab_pin.sym} 120 -490 1 0 {name=l5 lab=vref}
N 120 -430 120 -400 {}
C {devices/capa.sym} 260 -370 0 0 {name=CPB m=1 value=5f}
C {devices/lab_pin.sym} 260 -340 3 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CHP model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
N 600 -400 600 -330 {}
N 600 -270 600 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -460 0 0 {name=MSBP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -460 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l8 lab=select_en}
C {devices/lab_pin.sym} 1220 -490 1 0 {name=l9 lab=bus_ip}
N 1220 -430 1220 -400 {}
N 120 -400 260 -400 {}
N 260 -400 330 -400 {}
N 330 -400 600 -400 {}
N 600 -400 1220 -400 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -30 0 0 {name=MHNP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -30 2 0 {name=MHPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l12 lab=hold_en}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l13 lab=hold_en_b}
N 40 -60 140 -60 {}
N 140 -60 240 0 {}
N 40 0 140 0 {}
N 140 0 240 -60 {}
N 140 -60 140 -100 {}
N 140 0 140 40 {}
C {devices/lab_pin.sym} 140 40 3 0 {name=l14 lab=outp}
C {devices/capa.sym} 420 -70 0 0 {name=CPA m=1 value=5f}
C {devices/lab_pin.sym} 420 -40 3 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -30 0 0 {name=MCLNP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -30 2 0 {name=MCLPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l18 lab=clamp_en}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l19 lab=clamp_off}
N 660 -60 760 -60 {}
N 760 -60 860 0 {}
N 660 0 760 0 {}
N 760 0 860 -60 {}
N 760 -60 760 -100 {}
N 760 0 760 40 {}
C {devices/lab_pin.sym} 760 40 3 0 {name=l20 lab=vocm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -30 0 0 {name=MSANP L=0.15 W=14 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -30 2 0 {name=MSAPP L=0.35 W=28 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l23 lab=select_en}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=l24 lab=select_en_b}
N 1120 -60 1220 -60 {}
N 1220 -60 1320 0 {}
N 1120 0 1220 0 {}
N 1220 0 1320 -60 {}
N 1220 -60 1220 -100 {}
N 1220 0 1220 40 {}
C {devices/lab_pin.sym} 1220 40 3 0 {name=l25 lab=bus_op}
N 140 -100 330 -100 {}
N 330 -100 420 -100 {}
N 420 -100 600 -100 {}
N 600 -100 760 -100 {}
N 760 -100 1220 -100 {}
T {std-Vt at vref, opens 50 ns before hold} 160 -510 0 0 0.2 0.2 {}
T {estimated wire load} 280 -360 0 0 0.2 0.2 {}
T {1 pF, top plate on plate B, whose charge is read} 640 -310 0 0 0.2 0.2 {}
T {std-Vt W=2: 1.0k at slow with plate B at vref,} 1260 -510 0 0 0.2 0.2 {}
T {1.4 to 1.8 fF off on the input bus, pA of leakage hot} 1260 -485 0 0 0.2 0.2 {}
T {estimated wire load} 440 -60 0 0 0.2 0.2 {}
T {as tgate, 7.6k at slow; its leakage} -20 80 0 0 0.2 0.2 {}
T {ends in the clamp while Ch waits} -20 105 0 0 0.2 0.2 {}
T {both lvt devices conduct at vocm at slow} 640 80 0 0 0.2 0.2 {}
T {wide lvt gate, 0.9k at slow over vocm +- 0.3 V;} 1100 80 0 0 0.2 0.2 {}
T {its off capacitance sits on the output bus} 1100 105 0 0 0.2 0.2 {}
T {PLATES AND SWITCHES, MINUS SIDE} -60 200 0 0 0.3 0.3 {}
C {devices/lab_wire.sym} 330 400 0 0 {name=l26 lab=plate_bn}
C {devices/lab_wire.sym} 330 700 0 0 {name=l27 lab=plate_an}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=MHEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 340 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 80 340 0 0 {name=l29 lab=hold_e}
C {devices/lab_pin.sym} 120 310 1 0 {name=l30 lab=vref}
N 120 370 120 400 {}
C {devices/capa.sym} 260 430 0 0 {name=CNB m=1 value=5f}
C {devices/lab_pin.sym} 260 460 3 0 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CHN model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
N 600 400 600 470 {}
N 600 530 600 700 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 340 0 0 {name=MSBN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 340 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1180 340 0 0 {name=l33 lab=select_en}
C {devices/lab_pin.sym} 1220 310 1 0 {name=l34 lab=bus_in}
N 1220 370 1220 400 {}
N 120 400 260 400 {}
N 260 400 330 400 {}
N 330 400 600 400 {}
N 600 400 1220 400 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 770 0 0 {name=MHNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 770 2 0 {name=MHPN L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 40 770 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 240 770 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 0 770 0 0 {name=l37 lab=hold_en}
C {devices/lab_pin.sym} 280 770 0 1 {name=l38 lab=hold_en_b}
N 40 740 140 740 {}
N 140 740 240 800 {}
N 40 800 140 800 {}
N 140 800 240 740 {}
N 140 740 140 700 {}
N 140 800 140 840 {}
C {devices/lab_pin.sym} 140 840 3 0 {name=l39 lab=outn}
C {devices/capa.sym} 420 730 0 0 {name=CNA m=1 value=5f}
C {devices/lab_pin.sym} 420 760 3 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 770 0 0 {name=MCLNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 770 2 0 {name=MCLPN L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 860 770 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 620 770 0 0 {name=l43 lab=clamp_en}
C {devices/lab_pin.sym} 900 770 0 1 {name=l44 lab=clamp_off}
N 660 740 760 740 {}
N 760 740 860 800 {}
N 660 800 760 800 {}
N 760 800 860 740 {}
N 760 740 760 700 {}
N 760 800 760 840 {}
C {devices/lab_pin.sym} 760 840 3 0 {name=l45 lab=vocm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 770 0 0 {name=MSANN L=0.15 W=14 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 770 2 0 {name=MSAPN L=0.35 W=28 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l48 lab=select_en}
C {devices/lab_pin.sym} 1360 770 0 1 {name=l49 lab=select_en_b}
N 1120 740 1220 740 {}
N 1220 740 1320 800 {}
N 1120 800 1220 800 {}
N 1220 800 1320 740 {}
N 1220 740 1220 700 {}
N 1220 800 1220 840 {}
C {devices/lab_pin.sym} 1220 840 3 0 {name=l50 lab=bus_on}
N 140 700 330 700 {}
N 330 700 420 700 {}
N 420 700 600 700 {}
N 600 700 760 700 {}
N 760 700 1220 700 {}
T {HOLD SWITCH ENABLE} 1800 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -760 0 0 {name=MNHP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -760 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1880 -760 0 0 {name=l52 lab=hold}
C {devices/lab_pin.sym} 1920 -790 1 0 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -760 0 0 {name=MNHP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -760 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2120 -760 0 0 {name=l55 lab=clamp_released}
C {devices/lab_pin.sym} 2160 -790 1 0 {name=l56 lab=vdd}
N 1920 -730 1920 -700 {}
N 2160 -730 2160 -700 {}
N 1920 -700 2160 -700 {}
N 2160 -700 2240 -700 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -620 0 0 {name=MNHN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -620 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1880 -620 0 0 {name=l58 lab=hold}
N 1920 -700 1920 -650 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -540 0 0 {name=MNHN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -540 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1880 -540 0 0 {name=l60 lab=clamp_released}
N 1920 -590 1920 -570 {}
C {devices/lab_pin.sym} 1920 -510 3 0 {name=l61 lab=vss}
C {devices/lab_wire.sym} 2240 -700 0 0 {name=l62 lab=hold_b}
N 2240 -700 2280 -700 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -760 0 0 {name=MI1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -640 0 0 {name=MI1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -760 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2380 -640 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2380 -790 1 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2380 -610 3 0 {name=l66 lab=vss}
N 2340 -760 2320 -760 {}
N 2320 -760 2320 -700 {}
N 2320 -700 2320 -640 {}
N 2320 -640 2340 -640 {}
N 2280 -700 2320 -700 {}
N 2380 -730 2380 -700 {}
N 2380 -700 2380 -670 {}
N 2380 -700 2440 -700 {}
C {devices/lab_pin.sym} 2440 -700 0 1 {name=l67 lab=hold_en}
N 2440 -700 2480 -700 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -760 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -640 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -760 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2580 -640 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2580 -790 1 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2580 -610 3 0 {name=l71 lab=vss}
N 2540 -760 2520 -760 {}
N 2520 -760 2520 -700 {}
N 2520 -700 2520 -640 {}
N 2520 -640 2540 -640 {}
N 2480 -700 2520 -700 {}
N 2580 -730 2580 -700 {}
N 2580 -700 2580 -670 {}
N 2580 -700 2640 -700 {}
C {devices/lab_pin.sym} 2640 -700 0 1 {name=l72 lab=hold_en_b}
T {hold closes only once the clamp is off} 2300 -550 0 0 0.2 0.2 {}
T {CLAMP ENABLE} 1800 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -240 0 0 {name=MD1P L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -120 0 0 {name=MD1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -240 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1920 -270 1 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1920 -90 3 0 {name=l76 lab=vss}
N 1880 -240 1860 -240 {}
N 1860 -240 1860 -180 {}
N 1860 -180 1860 -120 {}
N 1860 -120 1880 -120 {}
N 1820 -180 1860 -180 {}
N 1920 -210 1920 -180 {}
N 1920 -180 1920 -150 {}
N 1920 -180 1980 -180 {}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l77 lab=hold_en}
C {devices/lab_wire.sym} 1980 -180 0 0 {name=l78 lab=hold_ended}
N 1980 -180 2060 -180 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -80 0 0 {name=MDC L=2 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2060 -180 2060 -80 {}
N 2060 -80 2060 -80 {}
C {devices/lab_pin.sym} 2100 -110 1 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2100 -50 3 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -240 0 0 {name=MI3P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -120 0 0 {name=MI3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -240 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2320 -270 1 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2320 -90 3 0 {name=l85 lab=vss}
N 2280 -240 2260 -240 {}
N 2260 -240 2260 -180 {}
N 2260 -180 2260 -120 {}
N 2260 -120 2280 -120 {}
N 2220 -180 2260 -180 {}
N 2320 -210 2320 -180 {}
N 2320 -180 2320 -150 {}
N 2320 -180 2380 -180 {}
C {devices/lab_pin.sym} 2380 -180 0 1 {name=l86 lab=clamp_wait}
N 2060 -180 2220 -180 {}
T {MD1P at L=20 charges MDC slowly, so hold_ended rises} 1750 0 0 0 0.2 0.2 {}
T {34 ns (ff, 1.98 V, -40 C) to 92 ns (ss, 105 C) after hold_en falls} 1750 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -280 0 0 {name=MNCP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -280 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2580 -280 0 0 {name=l88 lab=hold}
C {devices/lab_pin.sym} 2620 -310 1 0 {name=l89 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MNCP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l91 lab=sel}
N 2620 -250 2620 -230 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -120 0 0 {name=MNCP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2580 -120 0 0 {name=l93 lab=select_on}
N 2620 -170 2620 -150 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -40 0 0 {name=MNCP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -40 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2580 -40 0 0 {name=l95 lab=clamp_wait}
N 2620 -90 2620 -70 {}
N 2620 -10 2620 20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MNCN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l97 lab=hold}
C {devices/lab_pin.sym} 2620 130 3 0 {name=l98 lab=vss}
N 2620 20 2620 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 100 0 0 {name=MNCN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 100 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2820 100 0 0 {name=l100 lab=sel}
C {devices/lab_pin.sym} 2860 130 3 0 {name=l101 lab=vss}
N 2860 20 2860 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 100 0 0 {name=MNCN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 100 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 3060 100 0 0 {name=l103 lab=select_on}
C {devices/lab_pin.sym} 3100 130 3 0 {name=l104 lab=vss}
N 3100 20 3100 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 100 0 0 {name=MNCN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 100 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 3300 100 0 0 {name=l106 lab=clamp_wait}
C {devices/lab_pin.sym} 3340 130 3 0 {name=l107 lab=vss}
N 3340 20 3340 70 {}
N 2620 20 2860 20 {}
N 2860 20 3100 20 {}
N 3100 20 3340 20 {}
N 3340 20 3420 20 {}
C {devices/lab_pin.sym} 3420 20 0 1 {name=l108 lab=clamp_en}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -40 0 0 {name=MI4P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 80 0 0 {name=MI4N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -40 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 3820 80 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 3820 -70 1 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 3820 110 3 0 {name=l112 lab=vss}
N 3780 -40 3760 -40 {}
N 3760 -40 3760 20 {}
N 3760 20 3760 80 {}
N 3760 80 3780 80 {}
N 3720 20 3760 20 {}
N 3820 -10 3820 20 {}
N 3820 20 3820 50 {}
N 3820 20 3880 20 {}
C {devices/lab_pin.sym} 3720 20 0 0 {name=l113 lab=clamp_en}
C {devices/lab_pin.sym} 3880 20 0 1 {name=l114 lab=clamp_off}
N 3880 20 3920 20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -40 0 0 {name=MI8P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 80 0 0 {name=MI8N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -40 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 4020 80 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 4020 -70 1 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 4020 110 3 0 {name=l118 lab=vss}
N 3980 -40 3960 -40 {}
N 3960 -40 3960 20 {}
N 3960 20 3960 80 {}
N 3960 80 3980 80 {}
N 3920 20 3960 20 {}
N 4020 -10 4020 20 {}
N 4020 20 4020 50 {}
N 4020 20 4080 20 {}
N 4080 20 4120 20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -40 0 0 {name=MI9P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4200 80 0 0 {name=MI9N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -40 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 4220 80 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 4220 -70 1 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 4220 110 3 0 {name=l122 lab=vss}
N 4180 -40 4160 -40 {}
N 4160 -40 4160 20 {}
N 4160 20 4160 80 {}
N 4160 80 4180 80 {}
N 4120 20 4160 20 {}
N 4220 -10 4220 20 {}
N 4220 20 4220 50 {}
N 4220 20 4280 20 {}
C {devices/lab_pin.sym} 4280 20 0 1 {name=l123 lab=clamp_released}
T {clamp_released follows the clamp pfet gate by two gate delays} 3720 180 0 0 0.2 0.2 {}
T {SELECT ENABLE} 1800 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 550 0 0 {name=MNSP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l125 lab=sel}
C {devices/lab_pin.sym} 1920 520 1 0 {name=l126 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2140 550 0 0 {name=MNSP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 550 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l128 lab=ro_sel}
C {devices/lab_pin.sym} 2160 520 1 0 {name=l129 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2380 550 0 0 {name=MNSP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 550 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2360 550 0 0 {name=l131 lab=clamp_released}
C {devices/lab_pin.sym} 2400 520 1 0 {name=l132 lab=vdd}
N 1920 580 1920 610 {}
N 2160 580 2160 610 {}
N 2400 580 2400 610 {}
N 1920 610 2160 610 {}
N 2160 610 2400 610 {}
N 2400 610 2480 610 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 690 0 0 {name=MNSN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 690 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1880 690 0 0 {name=l134 lab=sel}
N 1920 610 1920 660 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 770 0 0 {name=MNSN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1880 770 0 0 {name=l136 lab=ro_sel}
N 1920 720 1920 740 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 850 0 0 {name=MNSN3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 850 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1880 850 0 0 {name=l138 lab=clamp_released}
N 1920 800 1920 820 {}
C {devices/lab_pin.sym} 1920 880 3 0 {name=l139 lab=vss}
C {devices/lab_wire.sym} 2480 610 0 0 {name=l140 lab=select_b}
N 2480 610 2520 610 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 550 0 0 {name=MI5P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 670 0 0 {name=MI5N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 550 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2620 520 1 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 2620 700 3 0 {name=l144 lab=vss}
N 2580 550 2560 550 {}
N 2560 550 2560 610 {}
N 2560 610 2560 670 {}
N 2560 670 2580 670 {}
N 2520 610 2560 610 {}
N 2620 580 2620 610 {}
N 2620 610 2620 640 {}
N 2620 610 2680 610 {}
C {devices/lab_pin.sym} 2680 610 0 1 {name=l145 lab=select_en}
N 2680 610 2720 610 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 550 0 0 {name=MI6P L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 670 0 0 {name=MI6N L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2820 670 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2820 520 1 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 2820 700 3 0 {name=l149 lab=vss}
N 2780 550 2760 550 {}
N 2760 550 2760 610 {}
N 2760 610 2760 670 {}
N 2760 670 2780 670 {}
N 2720 610 2760 610 {}
N 2820 580 2820 610 {}
N 2820 610 2820 640 {}
N 2820 610 2880 610 {}
C {devices/lab_pin.sym} 2880 610 0 1 {name=l150 lab=select_en_b}
N 2880 610 2920 610 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 550 0 0 {name=MI7P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 670 0 0 {name=MI7N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 3020 520 1 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 3020 700 3 0 {name=l154 lab=vss}
N 2980 550 2960 550 {}
N 2960 550 2960 610 {}
N 2960 610 2960 670 {}
N 2960 670 2980 670 {}
N 2920 610 2960 610 {}
N 3020 580 3020 610 {}
N 3020 610 3020 640 {}
N 3020 610 3080 610 {}
C {devices/lab_pin.sym} 3080 610 0 1 {name=l155 lab=select_on}
T {select_on stays high until the select pfets are off} 2600 780 0 0 0.2 0.2 {}
T {Plate A never sees vocm together with outp or the output bus. The hold and select gates wait for clamp_released,} 1800 1000 0 0 0.2 0.2 {}
T {two gate delays after the clamp pfet gate is up, and the clamp waits for select_on and for hold_ended, which trails} 1800 1025 0 0 0.2 0.2 {}
T {the hold switch by one clock or more at every corner, so the sequencer needs no clamp phase. The clamp opens} 1800 1050 0 0 0.2 0.2 {}
T {as sel rises, 12.5 ns before ro_sel lets the select switches close.} 1800 1075 0 0 0.2 0.2 {}
