v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {floating inductor L = C_x / G^2 between a and b, state on x} 0 -160 0 0 0.3 0.3 {}
T {four equal units; the layout interdigitates them so their gm match} 0 -130 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ap}
C {iopin.sym} -200 40 0 0 {name=p2 lab=an}
C {iopin.sym} -200 80 0 0 {name=p3 lab=bp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=bn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=xp}
C {iopin.sym} -200 200 0 0 {name=p6 lab=xn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vt}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {ota.sym} 0 0 0 0 {name=XU1}
C {lab_pin.sym} -60 -20 0 0 {name=lu1ip lab=an}
C {lab_pin.sym} -60 20 0 0 {name=lu1in lab=ap}
C {lab_pin.sym} 60 -20 0 0 {name=lu1op lab=xp}
C {lab_pin.sym} 60 20 0 0 {name=lu1on lab=xn}
C {lab_pin.sym} 0 -40 0 0 {name=lu1vt lab=vt}
C {lab_pin.sym} 0 40 0 0 {name=lu1vss lab=vss}
T {+G from a into x} -40 60 0 0 0.2 0.2 {}
C {ota.sym} 200 0 0 0 {name=XU2}
C {lab_pin.sym} 140 -20 0 0 {name=lu2ip lab=bp}
C {lab_pin.sym} 140 20 0 0 {name=lu2in lab=bn}
C {lab_pin.sym} 260 -20 0 0 {name=lu2op lab=xp}
C {lab_pin.sym} 260 20 0 0 {name=lu2on lab=xn}
C {lab_pin.sym} 200 -40 0 0 {name=lu2vt lab=vt}
C {lab_pin.sym} 200 40 0 0 {name=lu2vss lab=vss}
T {-G from b into x} 160 60 0 0 0.2 0.2 {}
C {ota.sym} 400 0 0 0 {name=XU3}
C {lab_pin.sym} 340 -20 0 0 {name=lu3ip lab=xp}
C {lab_pin.sym} 340 20 0 0 {name=lu3in lab=xn}
C {lab_pin.sym} 460 -20 0 0 {name=lu3op lab=ap}
C {lab_pin.sym} 460 20 0 0 {name=lu3on lab=an}
C {lab_pin.sym} 400 -40 0 0 {name=lu3vt lab=vt}
C {lab_pin.sym} 400 40 0 0 {name=lu3vss lab=vss}
T {-G from x into a} 360 60 0 0 0.2 0.2 {}
C {ota.sym} 600 0 0 0 {name=XU4}
C {lab_pin.sym} 540 -20 0 0 {name=lu4ip lab=xn}
C {lab_pin.sym} 540 20 0 0 {name=lu4in lab=xp}
C {lab_pin.sym} 660 -20 0 0 {name=lu4op lab=bp}
C {lab_pin.sym} 660 20 0 0 {name=lu4on lab=bn}
C {lab_pin.sym} 600 -40 0 0 {name=lu4vt lab=vt}
C {lab_pin.sym} 600 40 0 0 {name=lu4vss lab=vss}
T {+G from x into b} 560 60 0 0 0.2 0.2 {}
