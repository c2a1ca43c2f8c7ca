* known-answer records for aafmeas: first-order RC lowpass and a shaped sine
* fc = 1/(2 pi R C) = 1.000 MHz, tau = 100 ns
vac in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.155p

vstep sin 0 pwl(0 0 1u 0 1.001u 1)
r2 sin step 1k
c2 step 0 100p

* 4.4 MHz, 0.2 V peak, 1 percent third harmonic
btone tone 0 v = 0.5 + 0.2*sin(2*pi*4.4e6*time) + 0.002*sin(3*2*pi*4.4e6*time)

.control
set num_threads=1
ac dec 40 1e4 1e8
wrdata rc_ac_complex.txt v(out)
set wr_vecnames
wrdata rc_ac_db.txt vdb(out) vp(out)
unset wr_vecnames
tran 2n 3u
set wr_singlescale
set wr_vecnames
wrdata rc_step.txt v(step) v(tone)
.endc
.end
