* aaf tm: test-mode oscillation against the measured cut-off, each band

.include netlist/aaf_top.spice
.include benches/fixture.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc aaf_top

* rst_n and test rise, and the 20 MHz clock gives the sequencer the eight edges that take it to
* its run state (osc_en at 400 ns), then stops. The kit buffers' inputs get 2 ns edges here, and
* the pins still the buffers' own: with 1 ns and the trim bank in the circuit, the run stopped on a
* clock edge at one point or another (failure note "Test-mode run stops on a clock edge with kit
* buffers on the logic pins").
.param rst_level={vddd} test_level={vddd} clk_level={vddd} clk_cycles=8 logic_edge=2n

* Gear lowers the oscillator's frequency as the step grows (by 0.9% at 10 ns). With the 5 ns
* limit and reltol 1e-3 it still reads about 0.3% low against runs at reltol 1e-5, where the
* fixed ratio was measured, so the test-mode error here sits about 0.3 points low. The transient
* is started by run, so that options changed while it is stopped apply when it resumes.
.tran 5n 5.5u

.control
set num_threads=1
let logic_high = @vvddd[dc]

* Every operating point here (the three ac runs' and the transient's) at reltol 1e-3 and 10 ns
* steps for 3 us, as in the ac bench, where the reasons and the comparison stand.
option reltol=1e-3
optran 0 0 0 10n 3u 0

* cut-off of each band in normal mode, ending on 8.0 MHz for the transient
alter vbw1 dc = 0
alter vbw0 dc = 0
ac dec 100 100k 40meg
wrdata tm_ac_7p5.txt vdb(outp,outn)

alter vbw1 dc = $&logic_high
ac dec 100 100k 40meg
wrdata tm_ac_8p5.txt vdb(outp,outn)

alter vbw1 dc = 0
alter vbw0 dc = $&logic_high
ac dec 100 100k 40meg
wrdata tm_ac_8p0.txt vdb(outp,outn)

* One transient and one operating point for the three bands. From the first step after the
* operating point currents settle to 100 pA in place of 1 pA and the truncation-error factor is 1
* in place of 7, so that the steps shrink into the clock's and the test pin's edges, which hold the
* clock net and the flops' gates within a millivolt of ground, and into the flips of the test
* buffer's squarer; with 7 the run stopped on those edges and flips (failure notes "Test-mode run
* stops on a clock edge with kit buffers on the logic pins" and "Tuning-loop margin read high").
* The sequencer runs at the configuration's reltol of 1e-4 up to 450 ns, past the clock's last
* edge, because looser ones miss or add clock edges in the flops at fast, 85 C. The oscillation
* then runs at reltol 1e-3 and a charge tolerance of 30 fC, at a third of the cost.
stop when time > 0
run
delete all
option reltol=1e-4 abstol=1e-10 trtol=1
stop when time > 450n
resume
delete all
option reltol=1e-3 chgtol=3e-14

* 8.0 MHz first, kicked and grown as the fixed ratio was taken, then 7.5 and 8.5 MHz with the
* band pins moved while the oscillation runs. The start-up margin is the negative cell's
* conductance against the nodes' loss, which the band banks do not change. Each file runs from
* zero to the end of its band, and the post script counts the last microsecond of each.
stop when time > 2.5u
resume
delete all
wrdata tm_osc_8p0.txt v(xdut.xbody.n4p)-v(xdut.xbody.n4n) v(tout) v(xdut.xbody.kick_h)

alter vbw0 dc = 0
stop when time > 4u
resume
delete all
wrdata tm_osc_7p5.txt v(xdut.xbody.n4p)-v(xdut.xbody.n4n) v(tout) v(xdut.xbody.kick_h)

alter vbw1 dc = $&logic_high
resume
wrdata tm_osc_8p5.txt v(xdut.xbody.n4p)-v(xdut.xbody.n4n) v(tout) v(xdut.xbody.kick_h)
.endc

.end
