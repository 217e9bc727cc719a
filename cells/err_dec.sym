v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 60 -160 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -160 {}
B 5 -62.5 -132.5 -57.5 -127.5 {name=code5 dir=in}
B 5 -62.5 -92.5 -57.5 -87.5 {name=code4 dir=in}
B 5 -62.5 -52.5 -57.5 -47.5 {name=code3 dir=in}
B 5 57.5 -132.5 62.5 -127.5 {name=therm7 dir=out}
B 5 57.5 -92.5 62.5 -87.5 {name=therm6 dir=out}
B 5 57.5 -52.5 62.5 -47.5 {name=therm5 dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=therm4 dir=out}
B 5 57.5 27.5 62.5 32.5 {name=therm3 dir=out}
B 5 57.5 67.5 62.5 72.5 {name=therm2 dir=out}
B 5 57.5 107.5 62.5 112.5 {name=therm1 dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {code5} -55 -134 0 0 0.15 0.15 {}
T {code4} -55 -94 0 0 0.15 0.15 {}
T {code3} -55 -54 0 0 0.15 0.15 {}
T {therm7} 15 -134 0 0 0.15 0.15 {}
T {therm6} 15 -94 0 0 0.15 0.15 {}
T {therm5} 15 -54 0 0 0.15 0.15 {}
T {therm4} 15 -14 0 0 0.15 0.15 {}
T {therm3} 15 26 0 0 0.15 0.15 {}
T {therm2} 15 66 0 0 0.15 0.15 {}
T {therm1} 15 106 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 165 0 0 0.2 0.2 {}
