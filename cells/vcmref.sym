v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -40 50 -40 50 40 -50 40 -50 -40 {}
L 4 50 -20 70 -20 {}
B 5 67.5 -22.5 72.5 -17.5 {name=vt dir=inout}
T {vt} 45 -26 0 1 0.15 0.15 {}
L 4 50 0 70 0 {}
B 5 67.5 -2.5 72.5 2.5 {name=vcm dir=out}
T {vcm} 45 -6 0 1 0.15 0.15 {}
L 4 50 20 70 20 {}
B 5 67.5 17.5 72.5 22.5 {name=vss dir=inout}
T {vss} 45 14 0 1 0.15 0.15 {}
T {@symname} -30 -60 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
