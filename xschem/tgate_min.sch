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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 1 {name=MP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -30 140 -30 {lab=a}
N 80 -80 80 -30 {lab=a}
N 20 30 140 30 {lab=b}
N 80 30 80 80 {lab=b}
N -60 0 -20 0 {lab=en}
N 180 0 220 0 {lab=en_b}
C {devices/lab_pin.sym} 80 -80 1 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 80 80 3 0 {name=l2 lab=b}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=en_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=vdd}
T {minimum, xin holds 5 fF} -160 40 0 0 0.2 0.2 {}
T {standard Vt: at 105 C its drain leaks from the well about what the
nfet drain leaks to the substrate, so Cs holds while F2 reads it,
and off it passes under 0.1 pA with 0.17 V across it} 240 -20 0 0 0.2 0.2 {}
