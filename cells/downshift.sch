v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdd to 1.2 V down shifter for the test-mode oscillation} 0 -160 0 0 0.3 0.3 {}
T {Every device is sg13_hv, because the first stage's gates see tout at vdd. Both stages run on vddd,} 0 -130 0 0 0.2 0.2 {}
T {so out is a full vddd swing for the trim logic's synchroniser and nothing draws current while tout rests low.} 0 -105 0 0 0.2 0.2 {}
C {ipin.sym} -250 0 0 0 {name=p1 lab=in}
C {opin.sym} -190 0 0 0 {name=p2 lab=out}
C {iopin.sym} -250 40 0 0 {name=p3 lab=vddd}
C {iopin.sym} -250 80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddd}
T {only 1.08 V of drive at ss, -40 C} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=x}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {narrow: its gate swings to vdd, and a small input keeps the load on tout low} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l9 lab=vddd}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 270 30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 270 0 0 0 {name=l12 lab=vddd}
T {restores the edge, drives one gate} 210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 120 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 90 0 0 {name=l13 lab=out}
C {lab_pin.sym} 230 120 0 0 {name=l14 lab=x}
C {lab_pin.sym} 270 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 270 120 0 0 {name=l16 lab=vss}
T {restores the edge, drives one gate} 210 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 60 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l17 lab=in}
C {lab_pin.sym} 500 90 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 60 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l19 lab=x}
C {lab_pin.sym} 580 90 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 60 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 660 90 0 0 {name=l22 lab=vss}
T {wire loads: stub from tout, the inner node, the route to the logic} 480 130 0 0 0.2 0.2 {}
