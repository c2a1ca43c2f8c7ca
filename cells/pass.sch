v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 40 0 0 {name=p2 lab=gate}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vt}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lmp1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lmp1g lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=lmp1d lab=vt}
C {lab_pin.sym} 20 0 0 0 {name=lmp1b lab=vdd}
T {11 mA at 0.3 V drop, ss 85 C} -30 45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=lc1p lab=vt}
C {lab_pin.sym} 240 30 0 0 {name=lc1m lab=vss}
T {7 pF rail decoupling} 210 45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 480 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=lcw1p lab=vt}
C {lab_pin.sym} 480 30 0 0 {name=lcw1m lab=vss}
T {rail wiring} 450 45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 720 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=lcw2p lab=gate}
C {lab_pin.sym} 720 30 0 0 {name=lcw2m lab=vss}
T {wire load} 690 45 0 0 0.18 0.18 {}
