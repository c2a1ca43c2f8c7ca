v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
T {in} -35 -6 0 0 0.2 0.2 {}
L 4 40 0 60 0 {}
T {out} 12 -6 0 0 0.2 0.2 {}
L 4 -20 -50 -20 -30 {}
T {vddd} -16 -26 0 0 0.15 0.15 {}
L 4 -20 30 -20 50 {}
T {vss} -16 16 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vddd dir=inout}
B 5 -22.5 47.5 -17.5 52.5 {name=vss dir=inout}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} 20 -70 0 0 0.2 0.2 {}
