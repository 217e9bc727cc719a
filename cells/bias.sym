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
B 5 -62.5 -62.5 -57.5 -57.5 {name=iref dir=inout}
T {iref} -55 -66 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=idle dir=in}
T {idle} -55 -26 0 0 0.2 0.2 {}
B 5 57.5 -62.5 62.5 -57.5 {name=vcm dir=out}
T {vcm} 15 -66 0 0 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=vb_ctle dir=out}
T {vb_ctle} 15 -26 0 0 0.2 0.2 {}
B 5 57.5 17.5 62.5 22.5 {name=vb_sum dir=out}
T {vb_sum} 15 14 0 0 0.2 0.2 {}
B 5 57.5 57.5 62.5 62.5 {name=vb_dac dir=out}
T {vb_dac} 15 54 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -30 -120 0 0 0.2 0.2 {}
T {@name} -30 105 0 0 0.2 0.2 {}
