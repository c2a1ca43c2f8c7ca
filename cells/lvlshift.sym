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
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=out}
B 5 57.5 17.5 62.5 22.5 {name=outb dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vddd dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {in} -35 -5 0 0 0.15 0.15 {}
T {out} 10 -25 0 0 0.15 0.15 {}
T {outb} 5 15 0 0 0.15 0.15 {}
