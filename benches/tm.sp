* aaf tm: test-mode oscillation against the measured cut-off, each band

.include netlist/aaf_top.spice
.include benches/fixture.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout aaf_top

* rst_n and test rise, and the 20 MHz clock gives the sequencer the eight edges that take it to
* its run state (osc_en at 400 ns), then stops
.param rst_level={vddd} test_level={vddd} clk_level={vddd} clk_cycles=8

* Gear lowers the oscillator's frequency as the step grows (by 0.9% at 10 ns). With the 5 ns
* limit and reltol 1e-3 it still reads about 0.3% low against runs at reltol 1e-5, where the
* fixed ratio was measured, so the test-mode error here sits about 0.3 points low. The transient
* is started by run, so that options changed while it is stopped apply when it resumes.
.tran 5n 2.5u

.control
set num_threads=1
let logic_high = @vvddd[dc]

* The ac and the transient each find the operating point as the configuration sets. Steps of
* 60 ns cost a third as much at tt, but lost the point at fast, -40 C, 3.0 V.

* Each band: the ac, then the sequencer at the configuration's tolerances up to 450 ns, past the
* clock's last edge. Looser tolerances there miss or add clock edges in the flops at fast, 85 C.
* The oscillation then grows to 2.5 us at reltol 1e-3 and a charge tolerance of 30 fC, at a
* third of the cost, and the post script counts its frequency and takes its amplitude over the
* last microsecond.
alter vbw1 dc = 0
alter vbw0 dc = 0
option reltol=1e-4 chgtol=1e-14
ac dec 100 100k 40meg
wrdata tm_ac_7p5.txt vdb(outp,outn)
stop when time > 450n
run
delete all
option reltol=1e-3 chgtol=3e-14
resume
wrdata tm_osc_7p5.txt v(xdut.xbody.n4p)-v(xdut.xbody.n4n) v(tout) v(xdut.xbody.kick_h)

alter vbw0 dc = $&logic_high
option reltol=1e-4 chgtol=1e-14
ac dec 100 100k 40meg
wrdata tm_ac_8p0.txt vdb(outp,outn)
stop when time > 450n
run
delete all
option reltol=1e-3 chgtol=3e-14
resume
wrdata tm_osc_8p0.txt v(xdut.xbody.n4p)-v(xdut.xbody.n4n) v(tout) v(xdut.xbody.kick_h)

alter vbw1 dc = $&logic_high
alter vbw0 dc = 0
option reltol=1e-4 chgtol=1e-14
ac dec 100 100k 40meg
wrdata tm_ac_8p5.txt vdb(outp,outn)
stop when time > 450n
run
delete all
option reltol=1e-3 chgtol=3e-14
resume
wrdata tm_osc_8p5.txt v(xdut.xbody.n4p)-v(xdut.xbody.n4n) v(tout) v(xdut.xbody.kick_h)
.endc

.end
