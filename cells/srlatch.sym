v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=s_n dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=r_n dir=in}
B 5 37.5 -22.5 42.5 -17.5 {name=q dir=out}
B 5 37.5 17.5 42.5 22.5 {name=qb dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
