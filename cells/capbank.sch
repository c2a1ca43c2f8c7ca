v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {node capacitor for one differential ladder node, sizes set per node in the core} 0 -200 0 0 0.3 0.3 {}
T {base MIM floats between p and n: half the grounded value and a quarter of the area} 0 -170 0 0 0.25 0.25 {}
T {two halves with swapped plates so both sides carry the same bottom-plate load} 0 -145 0 0 0.25 0.25 {}
T {all MIM: a gate-oxide share lost the operating point at fast mismatch samples} 0 -120 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=p}
C {iopin.sym} -200 40 0 0 {name=p2 lab=n}
C {ipin.sym} -200 80 0 0 {name=p3 lab=sa}
C {ipin.sym} -200 120 0 0 {name=p4 lab=sb}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CB1 model=cap_cmim w=wbase l=lbase m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=lb1a lab=p}
C {lab_pin.sym} 0 30 0 0 {name=lb1b lab=n}
T {base, top plate on p: node less units and wires} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=CB2 model=cap_cmim w=wbase l=lbase m=1 spiceprefix=X}
C {lab_pin.sym} 150 -30 0 0 {name=lb2a lab=n}
C {lab_pin.sym} 150 30 0 0 {name=lb2b lab=p}
T {base, top plate on n} 110 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CA1 model=cap_cmim w=wa l=wa m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=la1a lab=p}
C {lab_pin.sym} 0 230 0 0 {name=la1b lab=ap}
C {sg13g2_pr/cap_cmim.sym} 150 200 0 0 {name=CA2 model=cap_cmim w=wa l=wa m=1 spiceprefix=X}
C {lab_pin.sym} 150 170 0 0 {name=la2a lab=n}
C {lab_pin.sym} 150 230 0 0 {name=la2b lab=an}
T {bank a: 6.25% of the 8.5 MHz node value} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MSA1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=lsa1d lab=ap}
C {lab_pin.sym} 280 200 0 0 {name=lsa1g lab=sa}
C {lab_pin.sym} 320 230 0 0 {name=lsa1s lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=lsa1b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 200 0 0 {name=MSA2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=lsa2d lab=an}
C {lab_pin.sym} 430 200 0 0 {name=lsa2g lab=sa}
C {lab_pin.sym} 470 230 0 0 {name=lsa2s lab=vss}
C {lab_pin.sym} 470 200 0 0 {name=lsa2b lab=vss}
T {switch: about 60 ohm at 3 V gate, under 1% of the bank's reactance at 8.5 MHz} 260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CBB1 model=cap_cmim w=wb l=wb m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=lbb1a lab=p}
C {lab_pin.sym} 0 430 0 0 {name=lbb1b lab=bp}
C {sg13g2_pr/cap_cmim.sym} 150 400 0 0 {name=CBB2 model=cap_cmim w=wb l=wb m=1 spiceprefix=X}
C {lab_pin.sym} 150 370 0 0 {name=lbb2a lab=n}
C {lab_pin.sym} 150 430 0 0 {name=lbb2b lab=bn}
T {bank b: a further 7.08%} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MSB1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=lsb1d lab=bp}
C {lab_pin.sym} 280 400 0 0 {name=lsb1g lab=sb}
C {lab_pin.sym} 320 430 0 0 {name=lsb1s lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=lsb1b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 400 0 0 {name=MSB2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=lsb2d lab=bn}
C {lab_pin.sym} 430 400 0 0 {name=lsb2g lab=sb}
C {lab_pin.sym} 470 430 0 0 {name=lsb2s lab=vss}
C {lab_pin.sym} 470 400 0 0 {name=lsb2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=lw1a lab=p}
C {lab_pin.sym} 600 30 0 0 {name=lw1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=lw2a lab=n}
C {lab_pin.sym} 700 30 0 0 {name=lw2b lab=vss}
T {wire load: node bus across the bank} 560 50 0 0 0.2 0.2 {}
