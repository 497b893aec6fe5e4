v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -140 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 -100 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -60 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W=3 with MP, 8.2k worst at slow} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
T {L=0.5 for leakage at 1.62 V, 105 C} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MD L=0.5 W=6.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {dummy, W set by simulation} 440 -60 0 0 0.2 0.2 {}
T {b is the capacitor side. The dummy turns on as en falls, after en_b has turned MP off,} -200 80 0 0 0.2 0.2 {}
T {and takes back the share of MP channel charge that lands on the capacitor.} -200 100 0 0 0.2 0.2 {}
