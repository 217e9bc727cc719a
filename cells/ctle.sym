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
B 5 -62.5 -62.5 -57.5 -57.5 {name=inp dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=inn dir=in}
B 5 57.5 -62.5 62.5 -57.5 {name=outp dir=out}
B 5 57.5 -42.5 62.5 -37.5 {name=outn dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=code3 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=code2 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=code1 dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=code0 dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=vb_ctle dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
