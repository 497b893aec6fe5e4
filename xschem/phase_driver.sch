v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -160 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -140 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 -120 0 0 {name=p3 lab=en_b}
C {devices/iopin.sym} -200 -100 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 90 0 1 {name=l4 lab=vss}
N -100 0 -40 0 {lab=in}
N -40 -60 -20 -60 {lab=in}
N -40 -60 -40 0 {lab=in}
N -40 0 -40 60 {lab=in}
N -40 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=en_b}
N 20 0 20 30 {lab=en_b}
N 20 0 160 0 {lab=en_b}
N 160 0 260 0 {lab=en_b}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 lab=in}
C {devices/lab_wire.sym} 160 0 0 0 {name=l6 lab=en_b}
T {drives six pfet gates} 40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 320 60 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 320 90 0 1 {name=l10 lab=vss}
N 260 -60 280 -60 {lab=en_b}
N 260 -60 260 0 {lab=en_b}
N 260 0 260 60 {lab=en_b}
N 260 60 280 60 {lab=en_b}
N 320 -30 320 0 {lab=en}
N 320 0 320 30 {lab=en}
N 320 0 440 0 {lab=en}
C {devices/lab_pin.sym} 440 0 0 1 {name=l11 lab=en}
T {drives six nfet gates} 340 -130 0 0 0.2 0.2 {}
