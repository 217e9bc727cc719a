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
B 5 -62.5 -82.5 -57.5 -77.5 {name=d dir=in}
T {d} -55 -87 0 0 0.2 0.2 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=ck6 dir=in}
T {ck6} -55 -47 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=ck1g5 dir=in}
T {ck1g5} -55 -7 0 0 0.2 0.2 {}
B 5 57.5 -82.5 62.5 -77.5 {name=q3 dir=out}
T {q3} 55 -87 0 1 0.2 0.2 {}
B 5 57.5 -42.5 62.5 -37.5 {name=q2 dir=out}
T {q2} 55 -47 0 1 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=q1 dir=out}
T {q1} 55 -7 0 1 0.2 0.2 {}
B 5 57.5 37.5 62.5 42.5 {name=q0 dir=out}
T {q0} 55 33 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -50 105 0 0 0.2 0.2 {}
