v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trip point of the ota inverters. Two in parallel give about 1.2 k} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vt}
C {opin.sym} -300 40 0 0 {name=p2 lab=vcm}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lmp1s lab=vt}
C {lab_pin.sym} -20 0 0 0 {name=lmp1g lab=vcm}
C {lab_pin.sym} 20 30 0 0 {name=lmp1d lab=vcm}
C {lab_pin.sym} 20 0 0 0 {name=lmp1b lab=vt}
T {ota inverter, shorted} -30 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MN1 l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=lmn1d lab=vcm}
C {lab_pin.sym} 220 0 0 0 {name=lmn1g lab=vcm}
C {lab_pin.sym} 260 30 0 0 {name=lmn1s lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=lmn1b lab=vss}
T {ota inverter, shorted} 210 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MP2 l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lmp2s lab=vt}
C {lab_pin.sym} 460 0 0 0 {name=lmp2g lab=vcm}
C {lab_pin.sym} 500 30 0 0 {name=lmp2d lab=vcm}
C {lab_pin.sym} 500 0 0 0 {name=lmp2b lab=vt}
T {ota inverter, shorted} 450 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN2 l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=lmn2d lab=vcm}
C {lab_pin.sym} 700 0 0 0 {name=lmn2g lab=vcm}
C {lab_pin.sym} 740 30 0 0 {name=lmn2s lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=lmn2b lab=vss}
T {ota inverter, shorted} 690 45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 960 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=lcw1p lab=vcm}
C {lab_pin.sym} 960 30 0 0 {name=lcw1m lab=vss}
T {wire load} 930 45 0 0 0.18 0.18 {}
