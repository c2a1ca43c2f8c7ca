v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.2 V to vdd level shifter} 0 -220 0 0 0.3 0.3 {}
T {The latch is weak on purpose, because the pull-downs must win at ss, -40 C and vddd 1.08 V against vdd 3.6 V.} 0 -190 0 0 0.25 0.25 {}
T {b follows in and a is its complement, so out is driven from a and outb from b.} 0 -165 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -240 0 0 0 {name=p2 lab=out}
C {opin.sym} -240 40 0 0 {name=p3 lab=outb}
C {iopin.sym} -300 100 0 0 {name=p4 lab=vddd}
C {iopin.sym} -300 140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddd}
T {wide for 1.08 V drive} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MNI l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {input inverter} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=MP1 l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 270 30 0 0 {name=l11 lab=a}
C {lab_pin.sym} 270 0 0 0 {name=l12 lab=vdd}
T {weak latch, long L} 210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 120 0 0 {name=MN1 l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 90 0 0 {name=l13 lab=a}
C {lab_pin.sym} 230 120 0 0 {name=l14 lab=in}
C {lab_pin.sym} 270 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 270 120 0 0 {name=l16 lab=vss}
T {beats latch at ss, -40 C} 210 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 0 0 0 {name=MP2 l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 430 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 470 30 0 0 {name=l19 lab=b}
C {lab_pin.sym} 470 0 0 0 {name=l20 lab=vdd}
T {weak latch, long L} 410 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 120 0 0 {name=MN2 l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 90 0 0 {name=l21 lab=b}
C {lab_pin.sym} 430 120 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 470 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 470 120 0 0 {name=l24 lab=vss}
T {beats latch at ss, -40 C} 410 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPO l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=a}
C {lab_pin.sym} 720 30 0 0 {name=l27 lab=out}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=vdd}
T {1 pF in 2 ns} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=MNO l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l29 lab=out}
C {lab_pin.sym} 680 120 0 0 {name=l30 lab=a}
C {lab_pin.sym} 720 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 120 0 0 {name=l32 lab=vss}
T {1 pF in 2 ns} 660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPOB l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=b}
C {lab_pin.sym} 920 30 0 0 {name=l35 lab=outb}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vdd}
T {1 pF in 2 ns} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 120 0 0 {name=MNOB l=0.5u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 880 120 0 0 {name=l38 lab=b}
C {lab_pin.sym} 920 150 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 120 0 0 {name=l40 lab=vss}
T {1 pF in 2 ns} 860 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 60 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l41 lab=in}
C {lab_pin.sym} 1100 90 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 60 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l43 lab=a}
C {lab_pin.sym} 1180 90 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 60 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 30 0 0 {name=l45 lab=b}
C {lab_pin.sym} 1260 90 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 60 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1340 30 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1340 90 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1420 60 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l49 lab=outb}
C {lab_pin.sym} 1420 90 0 0 {name=l50 lab=vss}
T {wire loads: input route from the logic, short latch nodes, outputs to the cell's edge} 1080 130 0 0 0.2 0.2 {}
