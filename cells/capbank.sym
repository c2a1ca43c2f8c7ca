v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wbase=@wbase lbase=@lbase wa=@wa wb=@wb wt=@wt wsw=@wsw"
template="name=x1 wbase=30u lbase=30u wa=20u wb=20u wt=5u wsw=1u"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 180 {}
L 4 40 180 -40 180 {}
L 4 -40 180 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 40 40 60 40 {}
L 4 40 60 60 60 {}
L 4 40 80 60 80 {}
L 4 40 100 60 100 {}
L 4 40 120 60 120 {}
L 4 40 140 60 140 {}
L 4 40 160 60 160 {}
L 4 -20 180 -20 200 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=p dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=n dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=sa dir=in}
B 5 57.5 17.5 62.5 22.5 {name=sb dir=in}
B 5 57.5 37.5 62.5 42.5 {name=t6 dir=in}
B 5 57.5 57.5 62.5 62.5 {name=t5 dir=in}
B 5 57.5 77.5 62.5 82.5 {name=t4 dir=in}
B 5 57.5 97.5 62.5 102.5 {name=t3 dir=in}
B 5 57.5 117.5 62.5 122.5 {name=t2 dir=in}
B 5 57.5 137.5 62.5 142.5 {name=t1 dir=in}
B 5 57.5 157.5 62.5 162.5 {name=t0 dir=in}
B 5 -22.5 197.5 -17.5 202.5 {name=vss dir=inout}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
T {sa} 20 -26 0 0 0.15 0.15 {}
T {sb} 20 14 0 0 0.15 0.15 {}
T {t6..t0} 4 94 0 0 0.15 0.15 {}
