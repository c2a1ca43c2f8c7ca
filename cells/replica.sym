v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -60 50 -60 50 60 -50 60 -50 -60 {}
L 4 50 -40 70 -40 {}
B 5 67.5 -42.5 72.5 -37.5 {name=vt dir=inout}
T {vt} 45 -46 0 1 0.15 0.15 {}
L 4 50 -20 70 -20 {}
B 5 67.5 -22.5 72.5 -17.5 {name=vcm dir=inout}
T {vcm} 45 -26 0 1 0.15 0.15 {}
L 4 -70 -40 -50 -40 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=nb dir=in}
T {nb} -45 -46 0 0 0.15 0.15 {}
L 4 50 0 70 0 {}
B 5 67.5 -2.5 72.5 2.5 {name=ep dir=out}
T {ep} 45 -6 0 1 0.15 0.15 {}
L 4 50 20 70 20 {}
B 5 67.5 17.5 72.5 22.5 {name=en dir=out}
T {en} 45 14 0 1 0.15 0.15 {}
L 4 50 40 70 40 {}
B 5 67.5 37.5 72.5 42.5 {name=vss dir=inout}
T {vss} 45 34 0 1 0.15 0.15 {}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
