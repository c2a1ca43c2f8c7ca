v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test-mode output buffer with a squarer on vt, a level shift and a pad driver on vdd} 0 -185 0 0 0.3 0.3 {}
T {The ip and in paths are identical down to the level shifter, so the resonator sees equal loads.} 0 -160 0 0 0.2 0.2 {}
T {The input inverters have the units' finger sizes, so their trip point is the node's common mode, and a diode} 0 -135 0 0 0.2 0.2 {}
T {load of the same size holds their gain at 1. At gain 100 their Miller capacitance would move f_osc with amplitude.} 0 -110 0 0 0.2 0.2 {}
T {With en low the first stages are cut off and parked low, the shifter draws no current, and out is held low.} 0 -85 0 0 0.2 0.2 {}
T {Stages 4 and 5 run on vt, the filter's rail: sized weak (1/2 and 2/1 um, once 3/0.45 and 6/0.45), so a flip no longer pulls vt down by 3 mV.} 0 -60 0 0 0.2 0.2 {}
C {ipin.sym} -250 0 0 0 {name=p1 lab=ip}
C {ipin.sym} -250 40 0 0 {name=p2 lab=in}
C {ipin.sym} -250 80 0 0 {name=p3 lab=en}
C {iopin.sym} -250 120 0 0 {name=p4 lab=vt}
C {iopin.sym} -250 160 0 0 {name=p5 lab=vdd}
C {opin.sym} -250 200 0 0 {name=p6 lab=out}
C {iopin.sym} -250 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1A l=1u w=7.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=h1p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ip}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vt}
T {fingers as the units} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=MP1B l=1u w=7.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=h1p}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=b1}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vt}
T {same load on in} 210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP2A l=1u w=7.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=h1p}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=a1}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vt}
T {gain 1, no Miller} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=MP2B l=1u w=7.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l13 lab=h1p}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=b1}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vt}
T {gain 1, no Miller} 710 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP3A l=1u w=7.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=h1p}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vt}
T {trip as the load} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 0 0 0 {name=MP3B l=1u w=7.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 lab=h1p}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=b1}
C {lab_pin.sym} 1270 30 0 0 {name=l23 lab=b2}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=vt}
T {trip as the load} 1210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPH l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l25 lab=vt}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 1520 30 0 0 {name=l27 lab=h1p}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=vt}
T {enable, 3 mV drop} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 0 0 0 {name=MPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1730 0 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1770 30 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 1770 0 0 0 {name=l32 lab=vdd}
T {enable inverter} 1710 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN1A l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=a1}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=ip}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=h1n}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {fingers as the units} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 260 0 0 {name=MN1B l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 230 0 0 {name=l37 lab=b1}
C {lab_pin.sym} 230 260 0 0 {name=l38 lab=in}
C {lab_pin.sym} 270 290 0 0 {name=l39 lab=h1n}
C {lab_pin.sym} 270 260 0 0 {name=l40 lab=vss}
T {same load on in} 210 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 260 0 0 {name=MN2A l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l41 lab=a1}
C {lab_pin.sym} 480 260 0 0 {name=l42 lab=a1}
C {lab_pin.sym} 520 290 0 0 {name=l43 lab=h1n}
C {lab_pin.sym} 520 260 0 0 {name=l44 lab=vss}
T {gain 1, no Miller} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 260 0 0 {name=MN2B l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 230 0 0 {name=l45 lab=b1}
C {lab_pin.sym} 730 260 0 0 {name=l46 lab=b1}
C {lab_pin.sym} 770 290 0 0 {name=l47 lab=h1n}
C {lab_pin.sym} 770 260 0 0 {name=l48 lab=vss}
T {gain 1, no Miller} 710 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=MN3A l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 980 260 0 0 {name=l50 lab=a1}
C {lab_pin.sym} 1020 290 0 0 {name=l51 lab=h1n}
C {lab_pin.sym} 1020 260 0 0 {name=l52 lab=vss}
T {trip as the load} 960 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 260 0 0 {name=MN3B l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 230 0 0 {name=l53 lab=b2}
C {lab_pin.sym} 1230 260 0 0 {name=l54 lab=b1}
C {lab_pin.sym} 1270 290 0 0 {name=l55 lab=h1n}
C {lab_pin.sym} 1270 260 0 0 {name=l56 lab=vss}
T {trip as the load} 1210 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=MNF l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l57 lab=h1n}
C {lab_pin.sym} 1480 260 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1520 290 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 260 0 0 {name=l60 lab=vss}
T {enable, 3 mV drop} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 260 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 230 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 1730 260 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1770 290 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1770 260 0 0 {name=l64 lab=vss}
T {enable inverter} 1710 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP4A l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=vt}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=a2}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=a3}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=vt}
T {square, weak: small crowbar on vt} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 520 0 0 {name=MP4B l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 490 0 0 {name=l69 lab=vt}
C {lab_pin.sym} 230 520 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 270 550 0 0 {name=l71 lab=b3}
C {lab_pin.sym} 270 520 0 0 {name=l72 lab=vt}
T {square, weak: small crowbar on vt} 210 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 520 0 0 {name=MP5A l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l73 lab=vt}
C {lab_pin.sym} 480 520 0 0 {name=l74 lab=a3}
C {lab_pin.sym} 520 550 0 0 {name=l75 lab=a4}
C {lab_pin.sym} 520 520 0 0 {name=l76 lab=vt}
T {drive shifter, ns edges suffice} 460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 520 0 0 {name=MP5B l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 490 0 0 {name=l77 lab=vt}
C {lab_pin.sym} 730 520 0 0 {name=l78 lab=b3}
C {lab_pin.sym} 770 550 0 0 {name=l79 lab=b4}
C {lab_pin.sym} 770 520 0 0 {name=l80 lab=vt}
T {drive shifter, ns edges suffice} 710 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 520 0 0 {name=MNZA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 0 {name=l81 lab=a2}
C {lab_pin.sym} 980 520 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 1020 550 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1020 520 0 0 {name=l84 lab=vss}
T {park low when off} 960 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 520 0 0 {name=MNZB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 490 0 0 {name=l85 lab=b2}
C {lab_pin.sym} 1230 520 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1270 550 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1270 520 0 0 {name=l88 lab=vss}
T {park low when off} 1210 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MN4A l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l89 lab=a3}
C {lab_pin.sym} -20 780 0 0 {name=l90 lab=a2}
C {lab_pin.sym} 20 810 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l92 lab=vss}
T {square, weak: small crowbar on vt} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 780 0 0 {name=MN4B l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 750 0 0 {name=l93 lab=b3}
C {lab_pin.sym} 230 780 0 0 {name=l94 lab=b2}
C {lab_pin.sym} 270 810 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 270 780 0 0 {name=l96 lab=vss}
T {square, weak: small crowbar on vt} 210 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 780 0 0 {name=MN5A l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l97 lab=a4}
C {lab_pin.sym} 480 780 0 0 {name=l98 lab=a3}
C {lab_pin.sym} 520 810 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 520 780 0 0 {name=l100 lab=vss}
T {drive shifter, ns edges suffice} 460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 780 0 0 {name=MN5B l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 750 0 0 {name=l101 lab=b4}
C {lab_pin.sym} 730 780 0 0 {name=l102 lab=b3}
C {lab_pin.sym} 770 810 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 770 780 0 0 {name=l104 lab=vss}
T {drive shifter, ns edges suffice} 710 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MLA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l105 lab=y}
C {lab_pin.sym} -20 1040 0 0 {name=l106 lab=a4}
C {lab_pin.sym} 20 1070 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l108 lab=vss}
T {pulls y low; the mirror is off then} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 1040 0 0 {name=MLB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1010 0 0 {name=l109 lab=yb}
C {lab_pin.sym} 230 1040 0 0 {name=l110 lab=b4}
C {lab_pin.sym} 270 1070 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 270 1040 0 0 {name=l112 lab=vss}
T {pulls yb low, which turns the mirror on} 210 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1040 0 0 {name=MQA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1010 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 480 1040 0 0 {name=l114 lab=yb}
C {lab_pin.sym} 520 1070 0 0 {name=l115 lab=y}
C {lab_pin.sym} 520 1040 0 0 {name=l116 lab=vdd}
T {mirror: pulls y up while yb is low; no latch, so no bistable flip} 460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1040 0 0 {name=MQB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1010 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 730 1040 0 0 {name=l118 lab=yb}
C {lab_pin.sym} 770 1070 0 0 {name=l119 lab=yb}
C {lab_pin.sym} 770 1040 0 0 {name=l120 lab=vdd}
T {mirror diode, 2 um long to limit its current} 710 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MGP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=y}
C {lab_pin.sym} 20 1330 0 0 {name=l123 lab=z}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vdd}
T {gate with en} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1300 0 0 {name=MGP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1270 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 230 1300 0 0 {name=l126 lab=en}
C {lab_pin.sym} 270 1330 0 0 {name=l127 lab=z}
C {lab_pin.sym} 270 1300 0 0 {name=l128 lab=vdd}
T {gate with en} 210 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1300 0 0 {name=MGN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l129 lab=z}
C {lab_pin.sym} 480 1300 0 0 {name=l130 lab=y}
C {lab_pin.sym} 520 1330 0 0 {name=l131 lab=g1}
C {lab_pin.sym} 520 1300 0 0 {name=l132 lab=vss}
T {gate with en} 460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 1300 0 0 {name=MGN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1270 0 0 {name=l133 lab=g1}
C {lab_pin.sym} 730 1300 0 0 {name=l134 lab=en}
C {lab_pin.sym} 770 1330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 770 1300 0 0 {name=l136 lab=vss}
T {gate with en} 710 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1300 0 0 {name=MDP1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 980 1300 0 0 {name=l138 lab=z}
C {lab_pin.sym} 1020 1330 0 0 {name=l139 lab=d1}
C {lab_pin.sym} 1020 1300 0 0 {name=l140 lab=vdd}
T {taper x3} 960 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 1300 0 0 {name=MDN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1270 0 0 {name=l141 lab=d1}
C {lab_pin.sym} 1230 1300 0 0 {name=l142 lab=z}
C {lab_pin.sym} 1270 1330 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1270 1300 0 0 {name=l144 lab=vss}
T {taper x3} 1210 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1300 0 0 {name=MDP2 l=0.45u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1480 1300 0 0 {name=l146 lab=d1}
C {lab_pin.sym} 1520 1330 0 0 {name=l147 lab=d2}
C {lab_pin.sym} 1520 1300 0 0 {name=l148 lab=vdd}
T {taper x3} 1460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 1300 0 0 {name=MDN2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1270 0 0 {name=l149 lab=d2}
C {lab_pin.sym} 1730 1300 0 0 {name=l150 lab=d1}
C {lab_pin.sym} 1770 1330 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1770 1300 0 0 {name=l152 lab=vss}
T {taper x3} 1710 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MDP3 l=0.45u w=50u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l154 lab=d2}
C {lab_pin.sym} 20 1590 0 0 {name=l155 lab=out}
C {lab_pin.sym} 20 1560 0 0 {name=l156 lab=vdd}
T {10 pF in 5 ns} -40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 1560 0 0 {name=MDN3 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1530 0 0 {name=l157 lab=out}
C {lab_pin.sym} 230 1560 0 0 {name=l158 lab=d2}
C {lab_pin.sym} 270 1590 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 270 1560 0 0 {name=l160 lab=vss}
T {10 pF in 5 ns} 210 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l161 lab=ip}
C {lab_pin.sym} 0 1850 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 1820 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 250 1790 0 0 {name=l163 lab=in}
C {lab_pin.sym} 250 1850 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1820 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 1790 0 0 {name=l165 lab=y}
C {lab_pin.sym} 500 1850 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1820 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 750 1790 0 0 {name=l167 lab=yb}
C {lab_pin.sym} 750 1850 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1820 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 1790 0 0 {name=l169 lab=out}
C {lab_pin.sym} 1000 1850 0 0 {name=l170 lab=vss}
T {wire load: input stubs from n4, shifter cross wiring, driver output to the pad ring} -40 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2050 0 0 {name=MNZ1A l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2020 0 0 {name=lz1 lab=a1}
C {lab_pin.sym} 1480 2050 0 0 {name=lz2 lab=enb}
C {lab_pin.sym} 1520 2080 0 0 {name=lz3 lab=vss}
C {lab_pin.sym} 1520 2050 0 0 {name=lz4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2050 0 0 {name=MNZ1B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2020 0 0 {name=lz5 lab=b1}
C {lab_pin.sym} 1680 2050 0 0 {name=lz6 lab=enb}
C {lab_pin.sym} 1720 2080 0 0 {name=lz7 lab=vss}
C {lab_pin.sym} 1720 2050 0 0 {name=lz8 lab=vss}
T {park the first stages low when off} 1460 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2050 0 0 {name=MNZY l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2020 0 0 {name=lz9 lab=y}
C {lab_pin.sym} 1880 2050 0 0 {name=lz10 lab=enb}
C {lab_pin.sym} 1920 2080 0 0 {name=lz11 lab=vss}
C {lab_pin.sym} 1920 2050 0 0 {name=lz12 lab=vss}
T {holds y low when off: with both pull-downs off it would float} 1860 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2050 0 0 {name=MPZY l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2020 0 0 {name=lz13 lab=vdd}
C {lab_pin.sym} 2080 2050 0 0 {name=lz14 lab=en}
C {lab_pin.sym} 2120 2080 0 0 {name=lz15 lab=yb}
C {lab_pin.sym} 2120 2050 0 0 {name=lz16 lab=vdd}
T {holds the mirror off when off} 2060 2100 0 0 0.2 0.2 {}
