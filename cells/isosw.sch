v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential shorting switch for test mode} 0 -135 0 0 0.3 0.3 {}
T {There are no dummies. The switch floats between p and n, so channel charge and gate feedthrough land on both} 0 -110 0 0 0.2 0.2 {}
T {sides alike. That common-mode step is absorbed by the units' inverters, and dummies would only add off capacitance.} 0 -85 0 0 0.2 0.2 {}
C {iopin.sym} -250 0 0 0 {name=p1 lab=p}
C {iopin.sym} -250 40 0 0 {name=p2 lab=n}
C {ipin.sym} -250 80 0 0 {name=p3 lab=g}
C {iopin.sym} -250 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {16 ohm at ss, 85 C, g at 3.0 V} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l5 lab=p}
C {lab_pin.sym} 0 290 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 260 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 250 230 0 0 {name=l7 lab=n}
C {lab_pin.sym} 250 290 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 260 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l9 lab=g}
C {lab_pin.sym} 500 290 0 0 {name=l10 lab=vss}
T {wire load: short Metal2 stubs to the node, gate line from the level shifter} -40 320 0 0 0.2 0.2 {}
