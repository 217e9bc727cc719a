v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=Y dir=out}
L 4 0 60 0 50 {}
L 4 0 -60 0 -50 {}
L 4 -60 -40 -50 -40 {}
T {A} -47 -45 0 0 0.15 0.15 {}
L 4 50 -40 60 -40 {}
T {Y} 47 -45 0 1 0.15 0.15 {}
T {@symname} -45 15 0 0 0.15 0.15 {}
T {@name} -45 -15 0 0 0.2 0.2 {}
