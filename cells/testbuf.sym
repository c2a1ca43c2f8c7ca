v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
L 4 -90 -40 -70 -40 {}
T {ip} -65 -46 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
T {in} -65 -6 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
T {en} -65 34 0 0 0.2 0.2 {}
L 4 -40 -90 -40 -70 {}
T {vt} -36 -66 0 0 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {vdd} 4 -66 0 0 0.2 0.2 {}
L 4 70 -40 90 -40 {}
T {out} 65 -46 0 1 0.2 0.2 {}
L 4 -40 70 -40 90 {}
T {vss} -36 52 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=ip dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=in dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=en dir=in}
B 5 -42.5 -92.5 -37.5 -87.5 {name=vt dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=out dir=out}
B 5 -42.5 87.5 -37.5 92.5 {name=vss dir=inout}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} 30 -110 0 0 0.2 0.2 {}
