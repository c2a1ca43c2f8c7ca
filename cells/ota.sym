v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ip dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=in dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=op dir=out}
B 5 57.5 17.5 62.5 22.5 {name=on dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vt dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
