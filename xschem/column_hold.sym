v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -110 -100 110 -100 110 100 -110 100 -110 -100 {}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 115 -115 0 0 0.2 0.2 {}
B 5 -132.5 -82.5 -127.5 -77.5 {name=outp dir=in}
L 4 -130 -80 -110 -80 {}
T {outp} -105 -84 0 0 0.2 0.2 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=outn dir=in}
L 4 -130 -60 -110 -60 {}
T {outn} -105 -64 0 0 0.2 0.2 {}
B 5 -132.5 37.5 -127.5 42.5 {name=vref dir=inout}
L 7 -130 40 -110 40 {}
T {vref} -105 36 0 0 0.2 0.2 {}
B 5 -132.5 57.5 -127.5 62.5 {name=vocm dir=inout}
L 7 -130 60 -110 60 {}
T {vocm} -105 56 0 0 0.2 0.2 {}
B 5 -132.5 -42.5 -127.5 -37.5 {name=hold dir=in}
L 4 -130 -40 -110 -40 {}
T {hold} -105 -44 0 0 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=hold_e dir=in}
L 4 -130 -20 -110 -20 {}
T {hold_e} -105 -24 0 0 0.2 0.2 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=sel dir=in}
L 4 -130 0 -110 0 {}
T {sel} -105 -4 0 0 0.2 0.2 {}
B 5 -132.5 17.5 -127.5 22.5 {name=ro_sel dir=in}
L 4 -130 20 -110 20 {}
T {ro_sel} -105 16 0 0 0.2 0.2 {}
B 5 127.5 -82.5 132.5 -77.5 {name=bus_ip dir=inout}
L 7 110 -80 130 -80 {}
T {bus_ip} 105 -84 0 1 0.2 0.2 {}
B 5 127.5 -62.5 132.5 -57.5 {name=bus_in dir=inout}
L 7 110 -60 130 -60 {}
T {bus_in} 105 -64 0 1 0.2 0.2 {}
B 5 127.5 -42.5 132.5 -37.5 {name=bus_op dir=inout}
L 7 110 -40 130 -40 {}
T {bus_op} 105 -44 0 1 0.2 0.2 {}
B 5 127.5 -22.5 132.5 -17.5 {name=bus_on dir=inout}
L 7 110 -20 130 -20 {}
T {bus_on} 105 -24 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {vss} 5 84 0 0 0.2 0.2 {}
