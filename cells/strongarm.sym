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
B 5 -62.5 -42.5 -57.5 -37.5 {name=inp dir=in}
T {inp} -52 -46 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=inn dir=in}
T {inn} -52 -6 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=clk dir=in}
T {clk} -52 34 0 0 0.2 0.2 {}
B 5 57.5 -42.5 62.5 -37.5 {name=outp dir=out}
T {outp} 52 -46 2 1 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=outn dir=out}
T {outn} 52 -6 2 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
