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
B 5 -62.5 -62.5 -57.5 -57.5 {name=ckin_p dir=in}
T {ckin_p} -55 -67 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ckin_n dir=in}
T {ckin_n} -55 -27 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=idle dir=in}
T {idle} -55 13 0 0 0.2 0.2 {}
B 5 57.5 -62.5 62.5 -57.5 {name=ckp dir=out}
T {ckp} 55 -67 0 1 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=ckn dir=out}
T {ckn} 55 -27 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -50 85 0 0 0.2 0.2 {}
