v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica transconductor. ep equals en when gm R_ref = 1, and ep rises above en when gm is too high} 0 -200 0 0 0.3 0.3 {}
T {Each side holds four ota inverters and R_ref is a quarter of the first design's, so the trip-point offset halves} 0 -165 0 0 0.25 0.25 {}
T {The probe current is ten nb units, which raises the probe voltage to about 120 mV against the offset} 0 -135 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vt}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vcm}
C {ipin.sym} -300 80 0 0 {name=p3 lab=nb}
C {opin.sym} -300 120 0 0 {name=p4 lab=ep}
C {opin.sym} -300 160 0 0 {name=p5 lab=en}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=2.4u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lmp1s lab=vt}
C {lab_pin.sym} -20 0 0 0 {name=lmp1g lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=lmp1d lab=pd}
C {lab_pin.sym} 20 0 0 0 {name=lmp1b lab=vt}
T {vt mirror, two units} -30 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP2 l=2.4u w=240u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=lmp2s lab=vt}
C {lab_pin.sym} 220 0 0 0 {name=lmp2g lab=pd}
C {lab_pin.sym} 260 30 0 0 {name=lmp2d lab=rt}
C {lab_pin.sym} 260 0 0 0 {name=lmp2b lab=vt}
T {I_ref, half 1} 210 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MP3 l=2.4u w=240u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lmp3s lab=vt}
C {lab_pin.sym} 460 0 0 0 {name=lmp3g lab=pd}
C {lab_pin.sym} 500 30 0 0 {name=lmp3d lab=rt}
C {lab_pin.sym} 500 0 0 0 {name=lmp3b lab=vt}
T {I_ref, half 2} 450 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP4 l=2.4u w=240u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=lmp4s lab=vt}
C {lab_pin.sym} 700 0 0 0 {name=lmp4g lab=pd}
C {lab_pin.sym} 740 30 0 0 {name=lmp4d lab=en}
C {lab_pin.sym} 740 0 0 0 {name=lmp4b lab=vt}
T {I_ref/2} 690 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MN1 l=7u w=42u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=lmn1d lab=pd}
C {lab_pin.sym} -20 280 0 0 {name=lmn1g lab=nb}
C {lab_pin.sym} 20 310 0 0 {name=lmn1s lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=lmn1b lab=vss}
T {two nb units, feeds MP1} -30 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 280 0 0 {name=MN2 l=7u w=210u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 0 {name=lmn2d lab=rb}
C {lab_pin.sym} 220 280 0 0 {name=lmn2g lab=nb}
C {lab_pin.sym} 260 310 0 0 {name=lmn2s lab=vss}
C {lab_pin.sym} 260 280 0 0 {name=lmn2b lab=vss}
T {I_ref, half 1} 210 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 280 0 0 {name=MN3 l=7u w=210u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=lmn3d lab=rb}
C {lab_pin.sym} 460 280 0 0 {name=lmn3g lab=nb}
C {lab_pin.sym} 500 310 0 0 {name=lmn3s lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=lmn3b lab=vss}
T {I_ref, half 2} 450 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 280 0 0 {name=MN4 l=7u w=210u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=lmn4d lab=ep}
C {lab_pin.sym} 700 280 0 0 {name=lmn4g lab=nb}
C {lab_pin.sym} 740 310 0 0 {name=lmn4s lab=vss}
C {lab_pin.sym} 740 280 0 0 {name=lmn4b lab=vss}
T {I_ref/2} 690 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MP5a l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=lmp5as lab=vt}
C {lab_pin.sym} 940 0 0 0 {name=lmp5ag lab=rt}
C {lab_pin.sym} 980 30 0 0 {name=lmp5ad lab=en}
C {lab_pin.sym} 980 0 0 0 {name=lmp5ab lab=vt}
T {ota inverter 1, en side} 930 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 280 0 0 {name=MN5a l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=lmn5ad lab=en}
C {lab_pin.sym} 940 280 0 0 {name=lmn5ag lab=rt}
C {lab_pin.sym} 980 310 0 0 {name=lmn5as lab=vss}
C {lab_pin.sym} 980 280 0 0 {name=lmn5ab lab=vss}
T {ota inverter 1, en side} 930 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP5b l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=lmp5bs lab=vt}
C {lab_pin.sym} 1180 0 0 0 {name=lmp5bg lab=rt}
C {lab_pin.sym} 1220 30 0 0 {name=lmp5bd lab=en}
C {lab_pin.sym} 1220 0 0 0 {name=lmp5bb lab=vt}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 280 0 0 {name=MN5b l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 0 {name=lmn5bd lab=en}
C {lab_pin.sym} 1180 280 0 0 {name=lmn5bg lab=rt}
C {lab_pin.sym} 1220 310 0 0 {name=lmn5bs lab=vss}
C {lab_pin.sym} 1220 280 0 0 {name=lmn5bb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MP5c l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=lmp5cs lab=vt}
C {lab_pin.sym} 1420 0 0 0 {name=lmp5cg lab=rt}
C {lab_pin.sym} 1460 30 0 0 {name=lmp5cd lab=en}
C {lab_pin.sym} 1460 0 0 0 {name=lmp5cb lab=vt}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 280 0 0 {name=MN5c l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=lmn5cd lab=en}
C {lab_pin.sym} 1420 280 0 0 {name=lmn5cg lab=rt}
C {lab_pin.sym} 1460 310 0 0 {name=lmn5cs lab=vss}
C {lab_pin.sym} 1460 280 0 0 {name=lmn5cb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP5d l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=lmp5ds lab=vt}
C {lab_pin.sym} 1660 0 0 0 {name=lmp5dg lab=rt}
C {lab_pin.sym} 1700 30 0 0 {name=lmp5dd lab=en}
C {lab_pin.sym} 1700 0 0 0 {name=lmp5db lab=vt}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 280 0 0 {name=MN5d l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 250 0 0 {name=lmn5dd lab=en}
C {lab_pin.sym} 1660 280 0 0 {name=lmn5dg lab=rt}
C {lab_pin.sym} 1700 310 0 0 {name=lmn5ds lab=vss}
C {lab_pin.sym} 1700 280 0 0 {name=lmn5db lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MP6a l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=lmp6as lab=vt}
C {lab_pin.sym} 1900 0 0 0 {name=lmp6ag lab=rb}
C {lab_pin.sym} 1940 30 0 0 {name=lmp6ad lab=ep}
C {lab_pin.sym} 1940 0 0 0 {name=lmp6ab lab=vt}
T {ota inverter 1, ep side} 1890 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 280 0 0 {name=MN6a l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 250 0 0 {name=lmn6ad lab=ep}
C {lab_pin.sym} 1900 280 0 0 {name=lmn6ag lab=rb}
C {lab_pin.sym} 1940 310 0 0 {name=lmn6as lab=vss}
C {lab_pin.sym} 1940 280 0 0 {name=lmn6ab lab=vss}
T {ota inverter 1, ep side} 1890 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=MP6b l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=lmp6bs lab=vt}
C {lab_pin.sym} 2140 0 0 0 {name=lmp6bg lab=rb}
C {lab_pin.sym} 2180 30 0 0 {name=lmp6bd lab=ep}
C {lab_pin.sym} 2180 0 0 0 {name=lmp6bb lab=vt}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 280 0 0 {name=MN6b l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 250 0 0 {name=lmn6bd lab=ep}
C {lab_pin.sym} 2140 280 0 0 {name=lmn6bg lab=rb}
C {lab_pin.sym} 2180 310 0 0 {name=lmn6bs lab=vss}
C {lab_pin.sym} 2180 280 0 0 {name=lmn6bb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP6c l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=lmp6cs lab=vt}
C {lab_pin.sym} 2380 0 0 0 {name=lmp6cg lab=rb}
C {lab_pin.sym} 2420 30 0 0 {name=lmp6cd lab=ep}
C {lab_pin.sym} 2420 0 0 0 {name=lmp6cb lab=vt}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 280 0 0 {name=MN6c l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 250 0 0 {name=lmn6cd lab=ep}
C {lab_pin.sym} 2380 280 0 0 {name=lmn6cg lab=rb}
C {lab_pin.sym} 2420 310 0 0 {name=lmn6cs lab=vss}
C {lab_pin.sym} 2420 280 0 0 {name=lmn6cb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 0 0 0 {name=MP6d l=1u w=15u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 0 {name=lmp6ds lab=vt}
C {lab_pin.sym} 2620 0 0 0 {name=lmp6dg lab=rb}
C {lab_pin.sym} 2660 30 0 0 {name=lmp6dd lab=ep}
C {lab_pin.sym} 2660 0 0 0 {name=lmp6db lab=vt}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 280 0 0 {name=MN6d l=1u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 250 0 0 {name=lmn6dd lab=ep}
C {lab_pin.sym} 2620 280 0 0 {name=lmn6dg lab=rb}
C {lab_pin.sym} 2660 310 0 0 {name=lmn6ds lab=vss}
C {lab_pin.sym} 2660 280 0 0 {name=lmn6db lab=vss}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=RT1 w=4e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 0 {name=lrt1p lab=rt}
C {lab_pin.sym} 0 590 0 0 {name=lrt1m lab=rt1}
T {R_ref segment, heads 17%} -30 605 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 240 560 0 0 {name=RT2 w=4e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 530 0 0 {name=lrt2p lab=rt1}
C {lab_pin.sym} 240 590 0 0 {name=lrt2m lab=rt2}
T {R_ref segment, heads 17%} 210 605 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 480 560 0 0 {name=RT3 w=4e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 530 0 0 {name=lrt3p lab=rt2}
C {lab_pin.sym} 480 590 0 0 {name=lrt3m lab=rt3}
T {R_ref segment, heads 17%} 450 605 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 720 560 0 0 {name=RT4 w=8e-6 l=1e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 530 0 0 {name=lrt4p lab=rt3}
C {lab_pin.sym} 720 590 0 0 {name=lrt4m lab=vcm}
T {rsil, trims tempco} 690 605 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=RB1 w=4e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 0 {name=lrb1p lab=vcm}
C {lab_pin.sym} 0 870 0 0 {name=lrb1m lab=rm1}
T {R_ref segment, heads 17%} -30 885 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 240 840 0 0 {name=RB2 w=4e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 810 0 0 {name=lrb2p lab=rm1}
C {lab_pin.sym} 240 870 0 0 {name=lrb2m lab=rm2}
T {R_ref segment, heads 17%} 210 885 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 480 840 0 0 {name=RB3 w=4e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 810 0 0 {name=lrb3p lab=rm2}
C {lab_pin.sym} 480 870 0 0 {name=lrb3m lab=rm3}
T {R_ref segment, heads 17%} 450 885 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 720 840 0 0 {name=RB4 w=8e-6 l=1e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 810 0 0 {name=lrb4p lab=rm3}
C {lab_pin.sym} 720 870 0 0 {name=lrb4m lab=rb}
T {rsil, trims tempco} 690 885 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=RC1 w=2e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 0 {name=lrc1p lab=ep}
C {lab_pin.sym} 0 1150 0 0 {name=lrc1m lab=vcm}
T {10 k, output common mode} -30 1165 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 240 1120 0 0 {name=RC2 w=2e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1090 0 0 {name=lrc2p lab=en}
C {lab_pin.sym} 240 1150 0 0 {name=lrc2m lab=vcm}
T {10 k, output common mode} 210 1165 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=lcw1p lab=ep}
C {lab_pin.sym} 0 1430 0 0 {name=lcw1m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 1370 0 0 {name=lcw2p lab=en}
C {lab_pin.sym} 240 1430 0 0 {name=lcw2m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1400 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 1370 0 0 {name=lcw3p lab=rt}
C {lab_pin.sym} 480 1430 0 0 {name=lcw3m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1400 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=lcw4p lab=rb}
C {lab_pin.sym} 720 1430 0 0 {name=lcw4m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1400 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 1370 0 0 {name=lcw5p lab=pd}
C {lab_pin.sym} 960 1430 0 0 {name=lcw5m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=lcw6p lab=vcm}
C {lab_pin.sym} 1200 1430 0 0 {name=lcw6m lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1400 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 1370 0 0 {name=lcw7p lab=nb}
C {lab_pin.sym} 1440 1430 0 0 {name=lcw7m lab=vss}
T {wire load} -30 1445 0 0 0.18 0.18 {}
