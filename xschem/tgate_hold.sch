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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 2 0 {name=MP L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MD L=0.5 W=6.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 -30 120 -30 {lab=a}
N 120 -30 220 -30 {lab=a}
N 120 -80 120 -30 {lab=a}
N 20 30 120 30 {lab=b}
N 120 30 220 30 {lab=b}
N 120 30 120 100 {lab=b}
N 120 100 120 140 {lab=b}
N 120 100 660 100 {lab=b}
N 540 -30 660 -30 {lab=b}
N 660 -30 660 30 {lab=b}
N 540 30 660 30 {lab=b}
N 660 30 660 100 {lab=b}
N -60 0 -20 0 {lab=en}
N 260 0 300 0 {lab=en_b}
N 460 0 500 0 {lab=en}
C {devices/lab_pin.sym} 120 -80 1 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 120 140 3 0 {name=l2 lab=b}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 300 0 0 1 {name=l4 lab=en_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {W=3 with MP, 8.2k worst at slow} -200 50 0 0 0.2 0.2 {}
T {L=0.5 for leakage at 1.62 V, 105 C} 200 50 0 0 0.2 0.2 {}
T {dummy, W set by simulation} 470 -70 0 0 0.2 0.2 {}
T {b is the capacitor side. The dummy turns on as en falls, after en_b has turned MP off,} -200 180 0 0 0.2 0.2 {}
T {and takes back the share of MP channel charge that lands on the capacitor.} -200 200 0 0 0.2 0.2 {}
