v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=inp dir=in}
T {inp} -52 -66 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inn dir=in}
T {inn} -52 -26 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=clk dir=in}
T {clk} -52 14 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=ith dir=inout}
T {ith} -52 54 0 0 0.2 0.2 {}
B 5 57.5 -62.5 62.5 -57.5 {name=outp dir=out}
T {outp} 52 -66 2 1 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=outn dir=out}
T {outn} 52 -26 2 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
