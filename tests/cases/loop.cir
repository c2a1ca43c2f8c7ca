* known-answer loop for aafmeas.loop: a two-pole loop broken where the driver's output impedance
* is close to the load's, as at the tuning loop's pass gate
* driver: 1 mS into 1 MOhm || 15.915 pF (pole 10 kHz), inverted, 10 kOhm out
* load: 100 kOhm || 2 pF
* T = A Zl / (Zs + Zl), A = 1000 / (1 + s/(2 pi 10 kHz)), Zs = 10 kOhm, Zl = 100 kOhm || 2 pF
* ngspice -b loop.cir, run in this folder, writes loop_voltage.txt and loop_current.txt, which
* are committed as it wrote them and read by tests/test_loop.py
g1 0 a gate 0 1m
r1 a 0 1meg
c1 a 0 15.915p
e1 d 0 a 0 -1
rs d amp 10k
vinject gate amp dc 0 ac 1
iinject 0 amp dc 0 ac 0
rl gate 0 100k
cl gate 0 2p

.control
set num_threads=1
set wr_singlescale
ac dec 40 1k 1g
wrdata loop_voltage.txt v(amp) v(gate)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 1g
wrdata loop_current.txt i(vinject)
.endc
.end
