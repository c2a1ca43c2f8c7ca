v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nauta unit: inverters 1-2 carry the signal, 3-6 hold the common mode} 0 -160 0 0 0.3 0.3 {}
T {L = 1u everywhere: long channels keep the output-conductance drift across corners small} 0 -130 0 0 0.25 0.25 {}
T {Wp = 3 Wn puts the trip point near vt/2 and balances gm of the n and p halves} 0 -105 0 0 0.25 0.25 {}
T {inverters 4 and 5 are 2% wider: their extra negative conductance cancels the gds of inverters 1, 3 and 4 on each output} 0 -80 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ip}
C {ipin.sym} -200 40 0 0 {name=p2 lab=in}
C {opin.sym} -150 0 0 0 {name=p3 lab=op}
C {opin.sym} -150 40 0 0 {name=p4 lab=on}
C {iopin.sym} -200 100 0 0 {name=p5 lab=vt}
C {iopin.sym} -200 140 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lp1s lab=vt}
C {lab_pin.sym} 20 0 0 0 {name=lp1b lab=vt}
C {lab_pin.sym} 20 30 0 0 {name=lp1d lab=op}
C {lab_pin.sym} -20 0 0 0 {name=lp1g lab=ip}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=ln1d lab=op}
C {lab_pin.sym} -20 100 0 0 {name=ln1g lab=ip}
C {lab_pin.sym} 20 130 0 0 {name=ln1s lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=ln1b lab=vss}
T {inv1 ip to op} -30 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP2 l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=lp2s lab=vt}
C {lab_pin.sym} 220 0 0 0 {name=lp2b lab=vt}
C {lab_pin.sym} 220 30 0 0 {name=lp2d lab=on}
C {lab_pin.sym} 180 0 0 0 {name=lp2g lab=in}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN2 l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=ln2d lab=on}
C {lab_pin.sym} 180 100 0 0 {name=ln2g lab=in}
C {lab_pin.sym} 220 130 0 0 {name=ln2s lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=ln2b lab=vss}
T {inv2 in to on} 170 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP3 l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=lp3s lab=vt}
C {lab_pin.sym} 420 0 0 0 {name=lp3b lab=vt}
C {lab_pin.sym} 420 30 0 0 {name=lp3d lab=on}
C {lab_pin.sym} 380 0 0 0 {name=lp3g lab=on}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MN3 l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=ln3d lab=on}
C {lab_pin.sym} 380 100 0 0 {name=ln3g lab=on}
C {lab_pin.sym} 420 130 0 0 {name=ln3s lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=ln3b lab=vss}
T {inv3 on to on} 370 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP4 l=1u w=15.3u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lp4s lab=vt}
C {lab_pin.sym} 620 0 0 0 {name=lp4b lab=vt}
C {lab_pin.sym} 620 30 0 0 {name=lp4d lab=on}
C {lab_pin.sym} 580 0 0 0 {name=lp4g lab=op}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN4 l=1u w=5.1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=ln4d lab=on}
C {lab_pin.sym} 580 100 0 0 {name=ln4g lab=op}
C {lab_pin.sym} 620 130 0 0 {name=ln4s lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=ln4b lab=vss}
T {inv4 op to on} 570 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP5 l=1u w=15.3u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=lp5s lab=vt}
C {lab_pin.sym} 820 0 0 0 {name=lp5b lab=vt}
C {lab_pin.sym} 820 30 0 0 {name=lp5d lab=op}
C {lab_pin.sym} 780 0 0 0 {name=lp5g lab=on}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MN5 l=1u w=5.1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=ln5d lab=op}
C {lab_pin.sym} 780 100 0 0 {name=ln5g lab=on}
C {lab_pin.sym} 820 130 0 0 {name=ln5s lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=ln5b lab=vss}
T {inv5 on to op} 770 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP6 l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=lp6s lab=vt}
C {lab_pin.sym} 1020 0 0 0 {name=lp6b lab=vt}
C {lab_pin.sym} 1020 30 0 0 {name=lp6d lab=op}
C {lab_pin.sym} 980 0 0 0 {name=lp6g lab=op}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MN6 l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=ln6d lab=op}
C {lab_pin.sym} 980 100 0 0 {name=ln6g lab=op}
C {lab_pin.sym} 1020 130 0 0 {name=ln6s lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=ln6b lab=vss}
T {inv6 op to op} 970 150 0 0 0.2 0.2 {}
