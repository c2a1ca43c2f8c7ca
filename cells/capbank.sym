v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wbase=@wbase lbase=@lbase wa=@wa wb=@wb"
template="name=x1 wbase=30u lbase=30u wa=20u wb=20u"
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
L 4 -20 40 -20 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=p dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=n dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=sa dir=in}
B 5 57.5 17.5 62.5 22.5 {name=sb dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
