v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 70 -90 70 90 {}
L 4 70 90 -70 90 {}
L 4 -70 90 -70 -90 {}
L 4 70 -60 90 -60 {}
T {p} 65 -66 0 1 0.2 0.2 {}
L 4 70 -20 90 -20 {}
T {n} 65 -26 0 1 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
T {en} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
T {enb} -65 -26 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
T {kick} -65 14 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
T {nb} -65 54 0 0 0.2 0.2 {}
L 4 -40 -110 -40 -90 {}
T {vt} -36 -86 0 0 0.2 0.2 {}
L 4 -40 90 -40 110 {}
T {vss} -36 72 0 0 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=p dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=n dir=inout}
B 5 -92.5 -62.5 -87.5 -57.5 {name=en dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=enb dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=kick dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=nb dir=in}
B 5 -42.5 -112.5 -37.5 -107.5 {name=vt dir=inout}
B 5 -42.5 107.5 -37.5 112.5 {name=vss dir=inout}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} 30 -130 0 0 0.2 0.2 {}
