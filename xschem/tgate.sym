v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -15 -20 15 {}
L 4 20 -15 20 15 {}
L 4 -20 -15 20 15 {}
L 4 -20 15 20 -15 {}
L 4 -20 -40 -20 -8 {}
L 4 -20 40 -20 8 {}
L 7 20 -40 20 -15 {}
L 7 20 40 20 15 {}
A 4 -20 -4 4 0 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -22.5 -42.5 -17.5 -37.5 {name=en dir=in}
B 5 -22.5 37.5 -17.5 42.5 {name=en_b dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {@symname} 25 -18 0 0 0.15 0.15 {}
