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
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=en_b}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {drives six pfet gates} 40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 lab=en}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 lab=en}
C {devices/lab_pin.sym} 280 60 0 0 {name=l14 lab=en_b}
C {devices/lab_pin.sym} 320 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l16 lab=vss}
T {drives six nfet gates} 340 -130 0 0 0.2 0.2 {}
