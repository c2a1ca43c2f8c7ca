v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias. R_B is 2.5 k of short rppd segments and two rsil pieces, the same string as R_ref} 0 -160 0 0 0.3 0.3 {}
T {MN4 holds st low once n1 is up, so MN5 is off in normal operation} 0 -125 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {opin.sym} -300 80 0 0 {name=p3 lab=nb}
C {opin.sym} -300 120 0 0 {name=p4 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lmp1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lmp1g lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=lmp1d lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=lmp1b lab=vdd}
T {pb unit, Vov 0.4 V} -30 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=lmp2s lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=lmp2g lab=pb}
C {lab_pin.sym} 260 30 0 0 {name=lmp2d lab=n1}
C {lab_pin.sym} 260 0 0 0 {name=lmp2b lab=vdd}
T {pb unit} 210 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MP3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lmp3s lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=lmp3g lab=pb}
C {lab_pin.sym} 500 30 0 0 {name=lmp3d lab=nb}
C {lab_pin.sym} 500 0 0 0 {name=lmp3b lab=vdd}
T {pb unit} 450 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP4 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=lmp4s lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=lmp4g lab=vss}
C {lab_pin.sym} 740 30 0 0 {name=lmp4d lab=st}
C {lab_pin.sym} 740 0 0 0 {name=lmp4b lab=vdd}
T {weak pull-up, 2 uA} 690 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MN1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=lmn1d lab=n1}
C {lab_pin.sym} -20 280 0 0 {name=lmn1g lab=n1}
C {lab_pin.sym} 20 310 0 0 {name=lmn1s lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=lmn1b lab=vss}
T {weak inversion} -30 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 280 0 0 {name=MN2 l=1u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 0 {name=lmn2d lab=pb}
C {lab_pin.sym} 220 280 0 0 {name=lmn2g lab=n1}
C {lab_pin.sym} 260 310 0 0 {name=lmn2s lab=rb}
C {lab_pin.sym} 260 280 0 0 {name=lmn2b lab=vss}
T {3x MN1} 210 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 280 0 0 {name=MN3 l=7u w=21u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=lmn3d lab=nb}
C {lab_pin.sym} 460 280 0 0 {name=lmn3g lab=nb}
C {lab_pin.sym} 500 310 0 0 {name=lmn3s lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=lmn3b lab=vss}
T {nb unit, large for matching} 450 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 280 0 0 {name=MN4 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=lmn4d lab=st}
C {lab_pin.sym} 700 280 0 0 {name=lmn4g lab=n1}
C {lab_pin.sym} 740 310 0 0 {name=lmn4s lab=vss}
C {lab_pin.sym} 740 280 0 0 {name=lmn4b lab=vss}
T {half MN1, outruns MP4} 690 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 280 0 0 {name=MN5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=lmn5d lab=pb}
C {lab_pin.sym} 940 280 0 0 {name=lmn5g lab=st}
C {lab_pin.sym} 980 310 0 0 {name=lmn5s lab=n1}
C {lab_pin.sym} 980 280 0 0 {name=lmn5b lab=vss}
T {start-up kick} 930 325 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=R1 w=1e-6 l=1.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 0 {name=lr1p lab=rb}
C {lab_pin.sym} 0 590 0 0 {name=lr1m lab=rb1}
T {R_B segment, heads 17%} -30 605 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 240 560 0 0 {name=R2 w=1e-6 l=1.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 530 0 0 {name=lr2p lab=rb1}
C {lab_pin.sym} 240 590 0 0 {name=lr2m lab=rb2}
T {R_B segment, heads 17%} 210 605 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 480 560 0 0 {name=R3 w=1e-6 l=1.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 530 0 0 {name=lr3p lab=rb2}
C {lab_pin.sym} 480 590 0 0 {name=lr3m lab=rb3}
T {R_B segment, heads 17%} 450 605 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 720 560 0 0 {name=R4 w=1e-6 l=1.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 530 0 0 {name=lr4p lab=rb3}
C {lab_pin.sym} 720 590 0 0 {name=lr4m lab=rb4}
T {R_B segment, heads 17%} 690 605 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 960 560 0 0 {name=R5 w=1e-6 l=1.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 530 0 0 {name=lr5p lab=rb4}
C {lab_pin.sym} 960 590 0 0 {name=lr5m lab=rb5}
T {R_B segment, heads 17%} 930 605 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 560 0 0 {name=R6 w=1e-6 l=1.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 530 0 0 {name=lr6p lab=rb5}
C {lab_pin.sym} 1200 590 0 0 {name=lr6m lab=rb6}
T {R_B segment, heads 17%} 1170 605 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 0 840 0 0 {name=R7 w=2e-6 l=1e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 0 {name=lr7p lab=rb6}
C {lab_pin.sym} 0 870 0 0 {name=lr7m lab=rb7}
T {rsil, trims tempco} -30 885 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 240 840 0 0 {name=R8 w=2e-6 l=1e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 810 0 0 {name=lr8p lab=rb7}
C {lab_pin.sym} 240 870 0 0 {name=lr8m lab=vss}
T {rsil, trims tempco} 210 885 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 1120 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=lcw1p lab=nb}
C {lab_pin.sym} 0 1150 0 0 {name=lcw1m lab=vss}
T {wire load} -30 1165 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 240 1120 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 1090 0 0 {name=lcw2p lab=pb}
C {lab_pin.sym} 240 1150 0 0 {name=lcw2m lab=vss}
T {wire load} 210 1165 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 480 1120 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 1090 0 0 {name=lcw3p lab=n1}
C {lab_pin.sym} 480 1150 0 0 {name=lcw3m lab=vss}
T {wire load} 450 1165 0 0 0.18 0.18 {}
