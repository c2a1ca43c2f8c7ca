v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Negative resistance for the test-mode resonator, from starved cross-coupled inverters with a linear load} 0 -160 0 0 0.3 0.3 {}
T {Mirrors expect nb from a 20 uA diode of w=10u l=2u. At 85 C the cross pair gives about -60 uS per side against} 0 -135 0 0 0.2 0.2 {}
T {its own 20 uS load and up to 15 uS of resonator loss. The 4 uA tail then holds 150 to 210 mV differential peak.} 0 -110 0 0 0.2 0.2 {}
T {The load keeps the amplitude from following the resonator's own loss, which moves 2:1 over the corners.} 0 -85 0 0 0.2 0.2 {}
C {iopin.sym} -250 0 0 0 {name=p1 lab=p}
C {iopin.sym} -250 40 0 0 {name=p2 lab=n}
C {ipin.sym} -250 80 0 0 {name=p3 lab=en}
C {ipin.sym} -250 120 0 0 {name=p4 lab=enb}
C {ipin.sym} -250 160 0 0 {name=p5 lab=kick}
C {ipin.sym} -250 200 0 0 {name=p6 lab=nb}
C {iopin.sym} -250 240 0 0 {name=p7 lab=vt}
C {iopin.sym} -250 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vt}
T {cross pair, weak inversion} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=MP2 l=0.5u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=tp}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=p}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=n}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vt}
T {cross pair, weak inversion} 210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP3 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=hp}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=p}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=p}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vt}
T {load, 5% of G} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=MP4 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l13 lab=hp}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=n}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=n}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vt}
T {load, 5% of G} 710 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPH l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=vt}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=hp}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vt}
T {load enable} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 0 0 0 {name=MPE l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 lab=t2}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 1270 30 0 0 {name=l23 lab=tp}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=vt}
T {top enable} 1210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPT l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l25 lab=vt}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 1520 30 0 0 {name=l27 lab=t2}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=vt}
T {top source, 1:1} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 0 0 0 {name=MPB l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l29 lab=vt}
C {lab_pin.sym} 1730 0 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 1770 30 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 1770 0 0 0 {name=l32 lab=vt}
T {top mirror diode} 1710 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=p}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=n}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=tn}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {cross pair, weak inversion} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 260 0 0 {name=MN2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 230 0 0 {name=l37 lab=n}
C {lab_pin.sym} 230 260 0 0 {name=l38 lab=p}
C {lab_pin.sym} 270 290 0 0 {name=l39 lab=tn}
C {lab_pin.sym} 270 260 0 0 {name=l40 lab=vss}
T {cross pair, weak inversion} 210 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 260 0 0 {name=MN3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l41 lab=p}
C {lab_pin.sym} 480 260 0 0 {name=l42 lab=p}
C {lab_pin.sym} 520 290 0 0 {name=l43 lab=hn}
C {lab_pin.sym} 520 260 0 0 {name=l44 lab=vss}
T {load, 5% of G} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 260 0 0 {name=MN4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 230 0 0 {name=l45 lab=n}
C {lab_pin.sym} 730 260 0 0 {name=l46 lab=n}
C {lab_pin.sym} 770 290 0 0 {name=l47 lab=hn}
C {lab_pin.sym} 770 260 0 0 {name=l48 lab=vss}
T {load, 5% of G} 710 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=MNH l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l49 lab=hn}
C {lab_pin.sym} 980 260 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1020 290 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 260 0 0 {name=l52 lab=vss}
T {load enable} 960 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 260 0 0 {name=MNE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 230 0 0 {name=l53 lab=tn}
C {lab_pin.sym} 1230 260 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1270 290 0 0 {name=l55 lab=t1}
C {lab_pin.sym} 1270 260 0 0 {name=l56 lab=vss}
T {tail enable} 1210 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=MNT l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l57 lab=t1}
C {lab_pin.sym} 1480 260 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 1520 290 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 260 0 0 {name=l60 lab=vss}
T {tail 4 uA} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 260 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 230 0 0 {name=l61 lab=pb}
C {lab_pin.sym} 1730 260 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 1770 290 0 0 {name=l63 lab=t3}
C {lab_pin.sym} 1770 260 0 0 {name=l64 lab=vss}
T {top bias 4 uA} 1710 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MNBE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=t3}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=en}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=vss}
T {top bias enable} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 520 0 0 {name=MK1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 490 0 0 {name=l69 lab=p}
C {lab_pin.sym} 230 520 0 0 {name=l70 lab=kick}
C {lab_pin.sym} 270 550 0 0 {name=l71 lab=t4}
C {lab_pin.sym} 270 520 0 0 {name=l72 lab=vss}
T {kick switch} 210 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 520 0 0 {name=MK2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l73 lab=t4}
C {lab_pin.sym} 480 520 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 520 550 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 520 520 0 0 {name=l76 lab=vss}
T {kick 10 uA} 460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l77 lab=p}
C {lab_pin.sym} 0 810 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 780 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 250 750 0 0 {name=l79 lab=n}
C {lab_pin.sym} 250 810 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 780 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 750 0 0 {name=l81 lab=tp}
C {lab_pin.sym} 500 810 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 780 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 750 0 0 {name=l83 lab=tn}
C {lab_pin.sym} 750 810 0 0 {name=l84 lab=vss}
T {wire load: cross-coupled wiring inside the cell and its stubs to n4} -40 840 0 0 0.2 0.2 {}
