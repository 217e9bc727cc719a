v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
B 5 -62.5 -112.5 -57.5 -107.5 {name=inp dir=in}
B 5 -62.5 -72.5 -57.5 -67.5 {name=inn dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=tapp dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=tapn dir=in}
B 5 57.5 -112.5 62.5 -107.5 {name=outp dir=out}
B 5 57.5 -72.5 62.5 -67.5 {name=outn dir=out}
B 5 -62.5 47.5 -57.5 52.5 {name=itap dir=inout}
B 5 -62.5 87.5 -57.5 92.5 {name=vb_sum dir=in}
B 5 57.5 87.5 62.5 92.5 {name=tap_gate dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {inp} -55 -117 0 0 0.15 0.15 {}
T {inn} -55 -77 0 0 0.15 0.15 {}
T {tapp} -55 -37 0 0 0.15 0.15 {}
T {tapn} -55 3 0 0 0.15 0.15 {}
T {outp} 23 -117 0 0 0.15 0.15 {}
T {outn} 23 -77 0 0 0.15 0.15 {}
T {itap} -55 43 0 0 0.15 0.15 {}
T {vb_sum} -55 83 0 0 0.15 0.15 {}
T {tap_gate} 5 83 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 145 0 0 0.2 0.2 {}
