v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 -30 -25 -30 25 {}
L 4 -30 -25 30 0 {}
L 4 -30 25 30 0 {}
L 4 30 0 40 0 {}
L 4 40 -10 40 10 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 7 0 -40 0 -12 {}
L 7 0 40 0 12 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=en dir=out}
B 5 57.5 7.5 62.5 12.5 {name=en_b dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -30 -45 0 0 0.2 0.2 {}
T {@symname} -30 28 0 0 0.15 0.15 {}
