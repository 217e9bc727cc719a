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
B 5 -62.5 -12.5 -57.5 -7.5 {name=code2 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=code1 dir=in}
B 5 -62.5 67.5 -57.5 72.5 {name=code0 dir=in}
B 5 -62.5 107.5 -57.5 112.5 {name=vb_dac dir=in}
B 5 57.5 -132.5 62.5 -127.5 {name=isink dir=inout}
B 5 57.5 -92.5 62.5 -87.5 {name=vb_source dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {code5} -55 -134 0 0 0.15 0.15 {}
T {code4} -55 -94 0 0 0.15 0.15 {}
T {code3} -55 -54 0 0 0.15 0.15 {}
T {code2} -55 -14 0 0 0.15 0.15 {}
T {code1} -55 26 0 0 0.15 0.15 {}
T {code0} -55 66 0 0 0.15 0.15 {}
T {vb_dac} -55 106 0 0 0.15 0.15 {}
T {isink} 15 -134 0 0 0.15 0.15 {}
T {vb_source} 15 -94 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 165 0 0 0.2 0.2 {}
