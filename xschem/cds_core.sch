v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PHASE DRIVERS} -1500 -1520 0 0 0.3 0.3 {}
C {phase_driver.sym} -1400 -1400 0 0 {name=xdrd}
C {devices/lab_pin.sym} -1340 -1410 0 1 {name=l1 lab=rd_en}
C {devices/lab_pin.sym} -1340 -1390 0 1 {name=l2 lab=rd_enb}
C {devices/lab_pin.sym} -1400 -1440 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -1400 -1360 0 1 {name=l4 lab=vss}
C {phase_driver.sym} -1100 -1400 0 0 {name=xdph1e}
C {devices/lab_pin.sym} -1040 -1410 0 1 {name=l5 lab=ph1e_en}
C {devices/lab_pin.sym} -1040 -1390 0 1 {name=l6 lab=ph1e_enb}
C {devices/lab_pin.sym} -1100 -1440 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -1100 -1360 0 1 {name=l8 lab=vss}
C {phase_driver.sym} -800 -1400 0 0 {name=xdph1}
C {devices/lab_pin.sym} -740 -1410 0 1 {name=l9 lab=ph1_en}
C {devices/lab_pin.sym} -740 -1390 0 1 {name=l10 lab=ph1_enb}
C {devices/lab_pin.sym} -800 -1440 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -800 -1360 0 1 {name=l12 lab=vss}
C {phase_driver.sym} -500 -1400 0 0 {name=xdph2}
C {devices/lab_pin.sym} -440 -1410 0 1 {name=l13 lab=ph2_en}
C {devices/lab_pin.sym} -440 -1390 0 1 {name=l14 lab=ph2_enb}
C {devices/lab_pin.sym} -500 -1440 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -500 -1360 0 1 {name=l16 lab=vss}
C {phase_driver.sym} -200 -1400 0 0 {name=xdg0}
C {devices/lab_pin.sym} -140 -1410 0 1 {name=l17 lab=g0_en}
C {devices/lab_pin.sym} -140 -1390 0 1 {name=l18 lab=g0_enb}
C {devices/lab_pin.sym} -200 -1440 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -200 -1360 0 1 {name=l20 lab=vss}
C {phase_driver.sym} 100 -1400 0 0 {name=xdg1}
C {devices/lab_pin.sym} 160 -1410 0 1 {name=l21 lab=g1_en}
C {devices/lab_pin.sym} 160 -1390 0 1 {name=l22 lab=g1_enb}
C {devices/lab_pin.sym} 100 -1440 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 100 -1360 0 1 {name=l24 lab=vss}
C {phase_driver.sym} 400 -1400 0 0 {name=xdg2}
C {devices/lab_pin.sym} 460 -1410 0 1 {name=l25 lab=g2_en}
C {devices/lab_pin.sym} 460 -1390 0 1 {name=l26 lab=g2_enb}
C {devices/lab_pin.sym} 400 -1440 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 400 -1360 0 1 {name=l28 lab=vss}
C {phase_driver.sym} 700 -1400 0 0 {name=xdg3}
C {devices/lab_pin.sym} 760 -1410 0 1 {name=l29 lab=g3_en}
C {devices/lab_pin.sym} 760 -1390 0 1 {name=l30 lab=g3_enb}
C {devices/lab_pin.sym} 700 -1440 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 700 -1360 0 1 {name=l32 lab=vss}
T {PLUS BANK LINE AND GAIN GROUPS} -1500 -1000 0 0 0.3 0.3 {}
C {tgate.sym} -1100 0 0 0 {name=xsrdp}
C {devices/lab_pin.sym} -1120 -40 0 0 {name=l33 lab=rd_en}
C {devices/lab_pin.sym} -1120 40 0 0 {name=l34 lab=rd_enb}
C {devices/lab_pin.sym} -1080 -40 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -1080 40 0 1 {name=l36 lab=vss}
N -1300 0 -1140 0 {}
N -1060 0 -900 0 {lab=linep}
N -900 0 -900 -200 {lab=linep}
N -900 -200 -900 -400 {lab=linep}
N -900 -400 -900 -600 {lab=linep}
N -900 -600 -900 -800 {lab=linep}
T {rd on both lines, so its charge is common mode} -1180 -60 0 0 0.15 0.15 {}
C {tgate.sym} -700 -800 0 0 {name=xsg0}
C {devices/lab_pin.sym} -720 -840 0 0 {name=l37 lab=g0_en}
C {devices/lab_pin.sym} -720 -760 0 0 {name=l38 lab=g0_enb}
C {devices/lab_pin.sym} -680 -840 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -680 -760 0 1 {name=l40 lab=vss}
N -900 -800 -740 -800 {}
C {tgate.sym} -700 -700 0 0 {name=xsv0}
C {devices/lab_pin.sym} -720 -740 0 0 {name=l41 lab=g0_enb}
C {devices/lab_pin.sym} -720 -660 0 0 {name=l42 lab=g0_en}
C {devices/lab_pin.sym} -680 -740 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} -680 -660 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} -740 -700 0 0 {name=l45 lab=vcm}
N -660 -800 -660 -700 {}
C {devices/lab_wire.sym} -400 -700 0 0 {name=l46 lab=bg0}
N -660 -700 -400 -700 {lab=bg0}
N -400 -700 -400 -40 {lab=bg0}
N -400 -40 -150 -40 {lab=bg0}
C {tgate.sym} -700 -600 0 0 {name=xsg1}
C {devices/lab_pin.sym} -720 -640 0 0 {name=l47 lab=g1_en}
C {devices/lab_pin.sym} -720 -560 0 0 {name=l48 lab=g1_enb}
C {devices/lab_pin.sym} -680 -640 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -680 -560 0 1 {name=l50 lab=vss}
N -900 -600 -740 -600 {}
C {tgate.sym} -700 -500 0 0 {name=xsv1}
C {devices/lab_pin.sym} -720 -540 0 0 {name=l51 lab=g1_enb}
C {devices/lab_pin.sym} -720 -460 0 0 {name=l52 lab=g1_en}
C {devices/lab_pin.sym} -680 -540 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -680 -460 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} -740 -500 0 0 {name=l55 lab=vcm}
N -660 -600 -660 -500 {}
C {devices/lab_wire.sym} -440 -500 0 0 {name=l56 lab=bg1}
N -660 -500 -440 -500 {lab=bg1}
N -440 -500 -440 -20 {lab=bg1}
N -440 -20 -150 -20 {lab=bg1}
C {tgate.sym} -700 -400 0 0 {name=xsg2}
C {devices/lab_pin.sym} -720 -440 0 0 {name=l57 lab=g2_en}
C {devices/lab_pin.sym} -720 -360 0 0 {name=l58 lab=g2_enb}
C {devices/lab_pin.sym} -680 -440 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -680 -360 0 1 {name=l60 lab=vss}
N -900 -400 -740 -400 {}
C {tgate.sym} -700 -300 0 0 {name=xsv2}
C {devices/lab_pin.sym} -720 -340 0 0 {name=l61 lab=g2_enb}
C {devices/lab_pin.sym} -720 -260 0 0 {name=l62 lab=g2_en}
C {devices/lab_pin.sym} -680 -340 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} -680 -260 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} -740 -300 0 0 {name=l65 lab=vcm}
N -660 -400 -660 -300 {}
C {devices/lab_wire.sym} -480 -300 0 0 {name=l66 lab=bg2}
N -660 -300 -480 -300 {lab=bg2}
N -480 -300 -480 0 {lab=bg2}
N -480 0 -150 0 {lab=bg2}
C {tgate.sym} -700 -200 0 0 {name=xsg3}
C {devices/lab_pin.sym} -720 -240 0 0 {name=l67 lab=g3_en}
C {devices/lab_pin.sym} -720 -160 0 0 {name=l68 lab=g3_enb}
C {devices/lab_pin.sym} -680 -240 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} -680 -160 0 1 {name=l70 lab=vss}
N -900 -200 -740 -200 {}
C {tgate.sym} -700 -100 0 0 {name=xsv3}
C {devices/lab_pin.sym} -720 -140 0 0 {name=l71 lab=g3_enb}
C {devices/lab_pin.sym} -720 -60 0 0 {name=l72 lab=g3_en}
C {devices/lab_pin.sym} -680 -140 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -680 -60 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} -740 -100 0 0 {name=l75 lab=vcm}
N -660 -200 -660 -100 {}
C {devices/lab_wire.sym} -520 -100 0 0 {name=l76 lab=bg3}
N -660 -100 -520 -100 {lab=bg3}
N -520 -100 -520 20 {lab=bg3}
N -520 20 -150 20 {lab=bg3}
T {unselected groups rest on vcm} -900 -900 0 0 0.15 0.15 {}
T {MINUS BANK LINE} -1500 160 0 0 0.3 0.3 {}
C {tgate.sym} -700 250 0 0 {name=xsrdm}
C {devices/lab_pin.sym} -720 210 0 0 {name=l77 lab=rd_en}
C {devices/lab_pin.sym} -720 290 0 0 {name=l78 lab=rd_enb}
C {devices/lab_pin.sym} -680 210 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} -680 290 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} -740 250 0 0 {name=l81 lab=vcm}
N -660 250 -560 250 {lab=linem}
N -560 250 -560 40 {lab=linem}
N -560 40 -150 40 {lab=linem}
C {cds_bank.sym} 0 0 0 0 {name=xbank}
C {devices/lab_pin.sym} 150 40 0 1 {name=l82 lab=vss}
T {8 Cu and Cf a side, one common-centroid array} -120 70 0 0 0.15 0.15 {}
C {cds_ota.sym} 900 0 0 0 {name=xota}
N 150 -40 250 -40 {lab=inn}
N 250 -40 750 -40 {lab=inn}
N 250 -40 250 -500 {lab=inn}
N 150 0 250 0 {lab=inp}
N 250 0 700 0 {lab=inp}
N 700 0 700 -60 {lab=inp}
N 700 -60 750 -60 {lab=inp}
N 250 0 250 300 {lab=inp}
N 150 -20 200 -20 {lab=cfp}
N 200 -20 200 -650 {lab=cfp}
N 200 -650 200 -800 {lab=cfp}
N 150 20 200 20 {lab=cfn}
N 200 20 200 450 {lab=cfn}
N 200 450 200 600 {lab=cfn}
C {devices/lab_wire.sym} -900 0 0 0 {name=l83 lab=linep}
C {devices/lab_wire.sym} -560 250 0 0 {name=l84 lab=linem}
C {devices/lab_wire.sym} 250 -40 0 0 {name=l85 lab=inn}
C {devices/lab_wire.sym} 250 0 0 0 {name=l86 lab=inp}
C {devices/lab_wire.sym} 200 -650 0 0 {name=l87 lab=cfp}
C {devices/lab_wire.sym} 200 450 0 0 {name=l88 lab=cfn}
N 1050 -60 1150 -60 {}
N 1050 -40 1150 -40 {}
C {devices/lab_pin.sym} 1050 -20 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1050 0 0 1 {name=l90 lab=vss}
T {folded cascode, its 1.8 pF output MIMs inside} 780 90 0 0 0.15 0.15 {}
T {OFFSET STORAGE, REFERENCE PLATES AND FEEDBACK} 300 -1000 0 0 0.3 0.3 {}
C {tgate.sym} 450 -500 0 0 {name=xsep}
C {devices/lab_pin.sym} 430 -540 0 0 {name=l91 lab=ph1e_en}
C {devices/lab_pin.sym} 430 -460 0 0 {name=l92 lab=ph1e_enb}
C {devices/lab_pin.sym} 470 -540 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 470 -460 0 1 {name=l94 lab=vss}
T {ph1e opens first} 500 -492 0 0 0.15 0.15 {}
N 250 -500 410 -500 {}
C {tgate.sym} 450 -650 0 0 {name=xsfp}
C {devices/lab_pin.sym} 430 -690 0 0 {name=l95 lab=ph2_en}
C {devices/lab_pin.sym} 430 -610 0 0 {name=l96 lab=ph2_enb}
C {devices/lab_pin.sym} 470 -690 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 470 -610 0 1 {name=l98 lab=vss}
N 200 -650 410 -650 {}
C {tgate.sym} 450 -800 0 0 {name=xsrp}
C {devices/lab_pin.sym} 430 -840 0 0 {name=l99 lab=ph1_en}
C {devices/lab_pin.sym} 430 -760 0 0 {name=l100 lab=ph1_enb}
C {devices/lab_pin.sym} 470 -840 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 470 -760 0 1 {name=l102 lab=vss}
N 200 -800 410 -800 {}
N 490 -800 600 -800 {}
N 490 -500 600 -500 {lab=fbp}
N 490 -650 600 -650 {lab=fbp}
N 600 -500 600 -650 {lab=fbp}
C {tgate.sym} 450 300 0 0 {name=xsen}
C {devices/lab_pin.sym} 430 260 0 0 {name=l103 lab=ph1e_en}
C {devices/lab_pin.sym} 430 340 0 0 {name=l104 lab=ph1e_enb}
C {devices/lab_pin.sym} 470 260 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 470 340 0 1 {name=l106 lab=vss}
N 250 300 410 300 {}
C {tgate.sym} 450 450 0 0 {name=xsfn}
C {devices/lab_pin.sym} 430 410 0 0 {name=l107 lab=ph2_en}
C {devices/lab_pin.sym} 430 490 0 0 {name=l108 lab=ph2_enb}
C {devices/lab_pin.sym} 470 410 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 470 490 0 1 {name=l110 lab=vss}
N 200 450 410 450 {}
C {tgate.sym} 450 600 0 0 {name=xsrn}
C {devices/lab_pin.sym} 430 560 0 0 {name=l111 lab=ph1_en}
C {devices/lab_pin.sym} 430 640 0 0 {name=l112 lab=ph1_enb}
C {devices/lab_pin.sym} 470 560 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 470 640 0 1 {name=l114 lab=vss}
N 200 600 410 600 {}
N 490 600 600 600 {}
N 490 300 600 300 {lab=fbn}
N 490 450 600 450 {lab=fbn}
N 600 300 600 450 {lab=fbn}
T {loop split: fbp, fbn and cmfb are joined to outp, outn and cmfb_ota one level up} 660 -640 0 0 0.15 0.15 {}
C {cds_cmfb.sym} 1300 -700 0 1 {name=xcmfb}
C {devices/lab_pin.sym} 1150 -750 0 0 {name=l115 lab=fbp}
C {devices/lab_pin.sym} 1150 -730 0 0 {name=l116 lab=fbn}
C {devices/lab_pin.sym} 1150 -690 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1150 -670 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1450 -750 0 1 {name=l119 lab=vcm}
C {devices/lab_pin.sym} 1450 -710 0 1 {name=l120 lab=ph1_en}
C {devices/lab_pin.sym} 1450 -690 0 1 {name=l121 lab=ph1_enb}
C {devices/lab_pin.sym} 1450 -670 0 1 {name=l122 lab=ph2_en}
C {devices/lab_pin.sym} 1450 -650 0 1 {name=l123 lab=ph2_enb}
T {refreshed in ph1 between vcm and vcmfb} 1180 -630 0 0 0.15 0.15 {}
C {devices/ipin.sym} -1300 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -1700 800 0 0 {name=p2 lab=vcm}
C {devices/ipin.sym} 600 -800 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} 600 600 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -1460 -1400 0 0 {name=p5 lab=rd}
C {devices/ipin.sym} -1160 -1400 0 0 {name=p6 lab=ph1e}
C {devices/ipin.sym} -860 -1400 0 0 {name=p7 lab=ph1}
C {devices/ipin.sym} -560 -1400 0 0 {name=p8 lab=ph2}
C {devices/ipin.sym} -260 -1400 0 0 {name=p9 lab=gain0}
C {devices/ipin.sym} 40 -1400 0 0 {name=p10 lab=gain1}
C {devices/ipin.sym} 340 -1400 0 0 {name=p11 lab=gain2}
C {devices/ipin.sym} 640 -1400 0 0 {name=p12 lab=gain3}
C {devices/opin.sym} 1150 -60 0 0 {name=p13 lab=outp}
C {devices/opin.sym} 1150 -40 0 0 {name=p14 lab=outn}
C {devices/iopin.sym} 600 -500 0 0 {name=p15 lab=fbp}
C {devices/iopin.sym} 600 300 0 0 {name=p16 lab=fbn}
C {devices/iopin.sym} 1150 -710 0 0 {name=p17 lab=cmfb}
C {devices/ipin.sym} 750 -20 0 0 {name=p18 lab=cmfb_ota}
C {devices/ipin.sym} 750 0 0 0 {name=p19 lab=nbias}
C {devices/ipin.sym} 750 20 0 0 {name=p20 lab=pbias}
C {devices/ipin.sym} 750 40 0 0 {name=p21 lab=ncas}
C {devices/ipin.sym} 750 60 0 0 {name=p22 lab=pcas}
C {devices/ipin.sym} 1450 -730 0 0 {name=p23 lab=vcmfb}
C {devices/iopin.sym} -1700 840 0 0 {name=p24 lab=vdd}
C {devices/iopin.sym} -1700 880 0 0 {name=p25 lab=vss}
