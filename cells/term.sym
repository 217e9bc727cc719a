v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=pad_p dir=inout}
T {pad_p} -55 -46 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=pad_n dir=inout}
T {pad_n} -55 -6 0 0 0.2 0.2 {}
B 5 57.5 -42.5 62.5 -37.5 {name=inp dir=out}
T {inp} 15 -46 0 0 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=inn dir=out}
T {inn} 15 -6 0 0 0.2 0.2 {}
B 5 57.5 37.5 62.5 42.5 {name=vcm dir=in}
T {vcm} 15 34 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
