v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -50 50 -50 50 50 -50 50 -50 -50 {}
L 4 50 -30 70 -30 {}
B 5 67.5 -32.5 72.5 -27.5 {name=vdd dir=inout}
T {vdd} 45 -36 0 1 0.15 0.15 {}
L 4 50 -10 70 -10 {}
B 5 67.5 -12.5 72.5 -7.5 {name=vss dir=inout}
T {vss} 45 -16 0 1 0.15 0.15 {}
L 4 50 10 70 10 {}
B 5 67.5 7.5 72.5 12.5 {name=nb dir=out}
T {nb} 45 4 0 1 0.15 0.15 {}
L 4 50 30 70 30 {}
B 5 67.5 27.5 72.5 32.5 {name=pb dir=out}
T {pb} 45 24 0 1 0.15 0.15 {}
T {@symname} -30 -70 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
