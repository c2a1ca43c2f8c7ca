v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller amplifier. out rises with inp, so the replica's ep goes to inp and en to inn} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {opin.sym} -300 160 0 0 {name=p5 lab=out}
C {ipin.sym} -300 200 0 0 {name=p6 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lmp1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lmp1g lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=lmp1d lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=lmp1b lab=vdd}
T {tail 10 uA, half unit} -30 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP2 l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=lmp2s lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=lmp2g lab=inp}
C {lab_pin.sym} 260 30 0 0 {name=lmp2d lab=x}
C {lab_pin.sym} 260 0 0 0 {name=lmp2b lab=vdd}
T {large for offset, low gm; well on vdd, off in a supply ramp} 210 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MP3 l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lmp3s lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=lmp3g lab=inn}
C {lab_pin.sym} 500 30 0 0 {name=lmp3d lab=y}
C {lab_pin.sym} 500 0 0 0 {name=lmp3b lab=vdd}
T {as MP2} 450 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP4 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=lmp4s lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=lmp4g lab=pb}
C {lab_pin.sym} 740 30 0 0 {name=lmp4d lab=out}
C {lab_pin.sym} 740 0 0 0 {name=lmp4b lab=vdd}
T {second stage 60 uA, pass gate's pole well above the crossover} 690 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=lmn1d lab=y}
C {lab_pin.sym} -20 280 0 0 {name=lmn1g lab=y}
C {lab_pin.sym} 20 310 0 0 {name=lmn1s lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=lmn1b lab=vss}
T {mirror load} -30 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 280 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 0 {name=lmn2d lab=x}
C {lab_pin.sym} 220 280 0 0 {name=lmn2g lab=y}
C {lab_pin.sym} 260 310 0 0 {name=lmn2s lab=vss}
C {lab_pin.sym} 260 280 0 0 {name=lmn2b lab=vss}
T {mirror load} 210 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 280 0 0 {name=MN3 l=4u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=lmn3d lab=out}
C {lab_pin.sym} 460 280 0 0 {name=lmn3g lab=x}
C {lab_pin.sym} 500 310 0 0 {name=lmn3s lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=lmn3b lab=vss}
T {12x MN2, no systematic offset} 450 325 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 720 280 0 0 {name=RZ w=1e-6 l=17.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 250 0 0 {name=lrzp lab=out}
C {lab_pin.sym} 720 310 0 0 {name=lrzm lab=z}
T {4.5 k, above 1/gm of MN3 at every corner, so the zero stays left} 690 325 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 960 280 0 0 {name=CC model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 250 0 0 {name=lccp lab=z}
C {lab_pin.sym} 960 310 0 0 {name=lccm lab=x}
T {5 pF, loop crossover 3 to 11 MHz} 930 325 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 560 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=lcw1p lab=out}
C {lab_pin.sym} 0 590 0 0 {name=lcw1m lab=vss}
T {wire load} -30 605 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 240 560 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 530 0 0 {name=lcw2p lab=x}
C {lab_pin.sym} 240 590 0 0 {name=lcw2m lab=vss}
T {wire load} 210 605 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 480 560 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 530 0 0 {name=lcw3p lab=inp}
C {lab_pin.sym} 480 590 0 0 {name=lcw3m lab=vss}
T {wire load} 450 605 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 720 560 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 530 0 0 {name=lcw4p lab=inn}
C {lab_pin.sym} 720 590 0 0 {name=lcw4m lab=vss}
T {wire load} 690 605 0 0 0.18 0.18 {}
