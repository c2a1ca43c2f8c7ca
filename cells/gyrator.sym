v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 -10 -60 -10 -40 {}
L 4 10 -60 10 -40 {}
L 4 -10 40 -10 60 {}
L 4 10 40 10 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ap dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=an dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=bp dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=bn dir=inout}
B 5 -12.5 -62.5 -7.5 -57.5 {name=xp dir=inout}
B 5 7.5 -62.5 12.5 -57.5 {name=xn dir=inout}
B 5 -12.5 57.5 -7.5 62.5 {name=vt dir=inout}
B 5 7.5 57.5 12.5 62.5 {name=vss dir=inout}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
