v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -240 60 -240 {}
L 4 60 -240 60 240 {}
L 4 60 240 -60 240 {}
L 4 -60 240 -60 -240 {}
B 5 -62.5 -212.5 -57.5 -207.5 {name=therm7 dir=in}
B 5 -62.5 -172.5 -57.5 -167.5 {name=therm6 dir=in}
B 5 -62.5 -132.5 -57.5 -127.5 {name=therm5 dir=in}
B 5 -62.5 -92.5 -57.5 -87.5 {name=therm4 dir=in}
B 5 -62.5 -52.5 -57.5 -47.5 {name=therm3 dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=therm2 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=therm1 dir=in}
B 5 -62.5 67.5 -57.5 72.5 {name=code2 dir=in}
B 5 -62.5 107.5 -57.5 112.5 {name=code1 dir=in}
B 5 -62.5 147.5 -57.5 152.5 {name=code0 dir=in}
B 5 -62.5 187.5 -57.5 192.5 {name=vb_dac dir=in}
B 5 57.5 -212.5 62.5 -207.5 {name=isink dir=inout}
B 5 57.5 -172.5 62.5 -167.5 {name=vb_source dir=out}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
T {therm7} -55 -214 0 0 0.15 0.15 {}
T {therm6} -55 -174 0 0 0.15 0.15 {}
T {therm5} -55 -134 0 0 0.15 0.15 {}
T {therm4} -55 -94 0 0 0.15 0.15 {}
T {therm3} -55 -54 0 0 0.15 0.15 {}
T {therm2} -55 -14 0 0 0.15 0.15 {}
T {therm1} -55 26 0 0 0.15 0.15 {}
T {code2} -55 66 0 0 0.15 0.15 {}
T {code1} -55 106 0 0 0.15 0.15 {}
T {code0} -55 146 0 0 0.15 0.15 {}
T {vb_dac} -55 186 0 0 0.15 0.15 {}
T {isink} 15 -214 0 0 0.15 0.15 {}
T {vb_source} 15 -174 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 245 0 0 0.2 0.2 {}
