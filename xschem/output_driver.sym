v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 135 -102 0 0 0.2 0.2 {}
P 4 5 130 -90 -130 -90 -130 90 130 90 130 -90 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=bus_ip dir=in}
L 4 -150 -80 -130 -80 {}
T {bus_ip} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=bus_in dir=in}
L 4 -150 -60 -130 -60 {}
T {bus_in} -125 -64 0 0 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=padp dir=out}
L 4 130 -80 150 -80 {}
T {padp} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=padn dir=out}
L 4 130 -60 150 -60 {}
T {padn} 125 -64 0 1 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vocm dir=in}
L 4 -150 -40 -130 -40 {}
T {vocm} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vref dir=in}
L 4 -150 -20 -130 -20 {}
T {vref} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ro_read dir=in}
L 4 -150 0 -130 0 {}
T {ro_read} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=ro_sel dir=out}
L 4 130 -40 150 -40 {}
T {ro_sel} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=cmfb dir=out}
L 4 130 -20 150 -20 {}
T {cmfb} 125 -24 0 1 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=cmfb_gate dir=in}
L 4 -150 20 -130 20 {}
T {cmfb_gate} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=nbias dir=in}
L 4 -150 40 -130 40 {}
T {nbias} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vdd dir=inout}
L 7 130 0 150 0 {}
T {vdd} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout}
L 7 130 20 150 20 {}
T {vss} 125 16 0 1 0.2 0.2 {}
