v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
T {p} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {n} -55 14 0 0 0.2 0.2 {}
L 4 -30 -70 -30 -50 {}
T {g} -26 -46 0 0 0.2 0.2 {}
L 4 -30 50 -30 70 {}
T {vss} -26 32 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=p dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=n dir=inout}
B 5 -32.5 -72.5 -27.5 -67.5 {name=g dir=in}
B 5 -32.5 67.5 -27.5 72.5 {name=vss dir=inout}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} 20 -90 0 0 0.2 0.2 {}
