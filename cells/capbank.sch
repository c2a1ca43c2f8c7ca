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
T {trim bank: bit k is 2^k units of MIM a side, wt by wt at bit 0, each side of the square doubling on alternate bits} 0 -95 0 0 0.25 0.25 {}
T {the reset code (64, bit 6 on) is counted in the core's base sizes, so the untrimmed node is unchanged} 0 -70 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=p}
C {iopin.sym} -200 40 0 0 {name=p2 lab=n}
C {ipin.sym} -200 80 0 0 {name=p3 lab=sa}
C {ipin.sym} -200 120 0 0 {name=p4 lab=sb}
C {ipin.sym} -200 160 0 0 {name=p5 lab=t6}
C {ipin.sym} -200 200 0 0 {name=p6 lab=t5}
C {ipin.sym} -200 240 0 0 {name=p7 lab=t4}
C {ipin.sym} -200 280 0 0 {name=p8 lab=t3}
C {ipin.sym} -200 320 0 0 {name=p9 lab=t2}
C {ipin.sym} -200 360 0 0 {name=p10 lab=t1}
C {ipin.sym} -200 400 0 0 {name=p11 lab=t0}
C {iopin.sym} -200 440 0 0 {name=p12 lab=vss}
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
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=lw1a lab=p}
C {lab_pin.sym} 600 30 0 0 {name=lw1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=lw2a lab=n}
C {lab_pin.sym} 700 30 0 0 {name=lw2b lab=vss}
T {wire load: node bus across the base, band and trim banks, a third longer with the trim bank} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CT0P model=cap_cmim w='wt' l='wt' m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=lt0pa lab=p}
C {lab_pin.sym} 0 630 0 0 {name=lt0pb lab=tp0}
C {sg13g2_pr/cap_cmim.sym} 150 600 0 0 {name=CT0N model=cap_cmim w='wt' l='wt' m=1 spiceprefix=X}
C {lab_pin.sym} 150 570 0 0 {name=lt0na lab=n}
C {lab_pin.sym} 150 630 0 0 {name=lt0nb lab=tn0}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MST0P l=0.45u w='max(wsw,0.5u)' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=ls0pd lab=tp0}
C {lab_pin.sym} 280 600 0 0 {name=ls0pg lab=t0}
C {lab_pin.sym} 320 630 0 0 {name=ls0ps lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=ls0pb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 600 0 0 {name=MST0N l=0.45u w='max(wsw,0.5u)' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 0 {name=ls0nd lab=tn0}
C {lab_pin.sym} 430 600 0 0 {name=ls0ng lab=t0}
C {lab_pin.sym} 470 630 0 0 {name=ls0ns lab=vss}
C {lab_pin.sym} 470 600 0 0 {name=ls0nb lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CT1P model=cap_cmim w='wt' l='wt*2' m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=lt1pa lab=p}
C {lab_pin.sym} 0 830 0 0 {name=lt1pb lab=tp1}
C {sg13g2_pr/cap_cmim.sym} 150 800 0 0 {name=CT1N model=cap_cmim w='wt' l='wt*2' m=1 spiceprefix=X}
C {lab_pin.sym} 150 770 0 0 {name=lt1na lab=n}
C {lab_pin.sym} 150 830 0 0 {name=lt1nb lab=tn1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MST1P l=0.45u w='max(wsw*2,0.5u)' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=ls1pd lab=tp1}
C {lab_pin.sym} 280 800 0 0 {name=ls1pg lab=t1}
C {lab_pin.sym} 320 830 0 0 {name=ls1ps lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=ls1pb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 800 0 0 {name=MST1N l=0.45u w='max(wsw*2,0.5u)' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 770 0 0 {name=ls1nd lab=tn1}
C {lab_pin.sym} 430 800 0 0 {name=ls1ng lab=t1}
C {lab_pin.sym} 470 830 0 0 {name=ls1ns lab=vss}
C {lab_pin.sym} 470 800 0 0 {name=ls1nb lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CT2P model=cap_cmim w='wt*2' l='wt*2' m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=lt2pa lab=p}
C {lab_pin.sym} 0 1030 0 0 {name=lt2pb lab=tp2}
C {sg13g2_pr/cap_cmim.sym} 150 1000 0 0 {name=CT2N model=cap_cmim w='wt*2' l='wt*2' m=1 spiceprefix=X}
C {lab_pin.sym} 150 970 0 0 {name=lt2na lab=n}
C {lab_pin.sym} 150 1030 0 0 {name=lt2nb lab=tn2}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MST2P l=0.45u w='wsw*4' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=ls2pd lab=tp2}
C {lab_pin.sym} 280 1000 0 0 {name=ls2pg lab=t2}
C {lab_pin.sym} 320 1030 0 0 {name=ls2ps lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=ls2pb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1000 0 0 {name=MST2N l=0.45u w='wsw*4' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 970 0 0 {name=ls2nd lab=tn2}
C {lab_pin.sym} 430 1000 0 0 {name=ls2ng lab=t2}
C {lab_pin.sym} 470 1030 0 0 {name=ls2ns lab=vss}
C {lab_pin.sym} 470 1000 0 0 {name=ls2nb lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CT3P model=cap_cmim w='wt*2' l='wt*4' m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=lt3pa lab=p}
C {lab_pin.sym} 0 1230 0 0 {name=lt3pb lab=tp3}
C {sg13g2_pr/cap_cmim.sym} 150 1200 0 0 {name=CT3N model=cap_cmim w='wt*2' l='wt*4' m=1 spiceprefix=X}
C {lab_pin.sym} 150 1170 0 0 {name=lt3na lab=n}
C {lab_pin.sym} 150 1230 0 0 {name=lt3nb lab=tn3}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MST3P l=0.45u w='wsw*8' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=ls3pd lab=tp3}
C {lab_pin.sym} 280 1200 0 0 {name=ls3pg lab=t3}
C {lab_pin.sym} 320 1230 0 0 {name=ls3ps lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=ls3pb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1200 0 0 {name=MST3N l=0.45u w='wsw*8' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1170 0 0 {name=ls3nd lab=tn3}
C {lab_pin.sym} 430 1200 0 0 {name=ls3ng lab=t3}
C {lab_pin.sym} 470 1230 0 0 {name=ls3ns lab=vss}
C {lab_pin.sym} 470 1200 0 0 {name=ls3nb lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CT4P model=cap_cmim w='wt*4' l='wt*4' m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=lt4pa lab=p}
C {lab_pin.sym} 0 1430 0 0 {name=lt4pb lab=tp4}
C {sg13g2_pr/cap_cmim.sym} 150 1400 0 0 {name=CT4N model=cap_cmim w='wt*4' l='wt*4' m=1 spiceprefix=X}
C {lab_pin.sym} 150 1370 0 0 {name=lt4na lab=n}
C {lab_pin.sym} 150 1430 0 0 {name=lt4nb lab=tn4}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1400 0 0 {name=MST4P l=0.45u w='wsw*16' ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=ls4pd lab=tp4}
C {lab_pin.sym} 280 1400 0 0 {name=ls4pg lab=t4}
C {lab_pin.sym} 320 1430 0 0 {name=ls4ps lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=ls4pb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1400 0 0 {name=MST4N l=0.45u w='wsw*16' ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1370 0 0 {name=ls4nd lab=tn4}
C {lab_pin.sym} 430 1400 0 0 {name=ls4ng lab=t4}
C {lab_pin.sym} 470 1430 0 0 {name=ls4ns lab=vss}
C {lab_pin.sym} 470 1400 0 0 {name=ls4nb lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CT5P model=cap_cmim w='wt*4' l='wt*8' m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=lt5pa lab=p}
C {lab_pin.sym} 0 1630 0 0 {name=lt5pb lab=tp5}
C {sg13g2_pr/cap_cmim.sym} 150 1600 0 0 {name=CT5N model=cap_cmim w='wt*4' l='wt*8' m=1 spiceprefix=X}
C {lab_pin.sym} 150 1570 0 0 {name=lt5na lab=n}
C {lab_pin.sym} 150 1630 0 0 {name=lt5nb lab=tn5}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1600 0 0 {name=MST5P l=0.45u w='wsw*32' ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=ls5pd lab=tp5}
C {lab_pin.sym} 280 1600 0 0 {name=ls5pg lab=t5}
C {lab_pin.sym} 320 1630 0 0 {name=ls5ps lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=ls5pb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1600 0 0 {name=MST5N l=0.45u w='wsw*32' ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1570 0 0 {name=ls5nd lab=tn5}
C {lab_pin.sym} 430 1600 0 0 {name=ls5ng lab=t5}
C {lab_pin.sym} 470 1630 0 0 {name=ls5ns lab=vss}
C {lab_pin.sym} 470 1600 0 0 {name=ls5nb lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CT6P model=cap_cmim w='wt*8' l='wt*8' m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=lt6pa lab=p}
C {lab_pin.sym} 0 1830 0 0 {name=lt6pb lab=tp6}
C {sg13g2_pr/cap_cmim.sym} 150 1800 0 0 {name=CT6N model=cap_cmim w='wt*8' l='wt*8' m=1 spiceprefix=X}
C {lab_pin.sym} 150 1770 0 0 {name=lt6na lab=n}
C {lab_pin.sym} 150 1830 0 0 {name=lt6nb lab=tn6}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1800 0 0 {name=MST6P l=0.45u w='wsw*64' ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=ls6pd lab=tp6}
C {lab_pin.sym} 280 1800 0 0 {name=ls6pg lab=t6}
C {lab_pin.sym} 320 1830 0 0 {name=ls6ps lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=ls6pb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1800 0 0 {name=MST6N l=0.45u w='wsw*64' ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1770 0 0 {name=ls6nd lab=tn6}
C {lab_pin.sym} 430 1800 0 0 {name=ls6ng lab=t6}
C {lab_pin.sym} 470 1830 0 0 {name=ls6ns lab=vss}
C {lab_pin.sym} 470 1800 0 0 {name=ls6nb lab=vss}
T {bit 0: one unit, wt by wt} -40 650 0 0 0.2 0.2 {}
T {switch wsw, at least 0.5 um} 260 650 0 0 0.2 0.2 {}
T {bit 1: wt by 2 wt} -40 850 0 0 0.2 0.2 {}
T {switch 2 wsw, at least 0.5 um} 260 850 0 0 0.2 0.2 {}
T {bit 2: 2 wt square} -40 1050 0 0 0.2 0.2 {}
T {switch 4 wsw} 260 1050 0 0 0.2 0.2 {}
T {bit 3: 2 wt by 4 wt} -40 1250 0 0 0.2 0.2 {}
T {switch 8 wsw, one finger (about 10 um at x3)} 260 1250 0 0 0.2 0.2 {}
T {bit 4: 4 wt square} -40 1450 0 0 0.2 0.2 {}
T {16 wsw in two fingers of 8 wsw} 260 1450 0 0 0.2 0.2 {}
T {bit 5: 4 wt by 8 wt} -40 1650 0 0 0.2 0.2 {}
T {32 wsw in four fingers of 8 wsw} 260 1650 0 0 0.2 0.2 {}
T {bit 6: 8 wt square, on at the reset code} -40 1850 0 0 0.2 0.2 {}
T {64 wsw in eight fingers of 8 wsw} 260 1850 0 0 0.2 0.2 {}
T {trim switches: wsw per unit keeps the band switches' R times C (20 um per 0.91 pF), so every bit loses as little as bank a} 260 2000 0 0 0.2 0.2 {}
T {the smallest widths are floored at 0.5 um, and their larger off-state junction is counted in the step check} 260 2025 0 0 0.2 0.2 {}
