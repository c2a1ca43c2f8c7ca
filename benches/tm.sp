* aaf tm: test-mode oscillation against the measured cut-off, each band

.include netlist/aaf_top.spice
.include benches/fixture.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout aaf_top

* starting guess for the tuning loop's operating point
.nodeset v(xdut.vt)=2.0 v(xdut.gate)={vdd-1} v(xdut.xtune.xamp.x)=0.9

* rst_n and test rise, and the 20 MHz clock runs only until the sequencer reaches its run state
.param rst_level={vddd} test_level={vddd} clk_level={vddd} clk_cycles=12

.control
set num_threads=1
let logic_high = @vvddd[dc]

alter vbw1 dc = 0
alter vbw0 dc = 0
op
ac dec 100 100k 40meg
wrdata tm_ac_7p5.txt vdb(outp,outn)
tran 5n 4u
wrdata tm_osc_7p5.txt v(xdut.xbody.n4p)-v(xdut.xbody.n4n) v(tout) v(xdut.xbody.kick_h)

alter vbw0 dc = $&logic_high
op
ac dec 100 100k 40meg
wrdata tm_ac_8p0.txt vdb(outp,outn)
tran 5n 4u
wrdata tm_osc_8p0.txt v(xdut.xbody.n4p)-v(xdut.xbody.n4n) v(tout) v(xdut.xbody.kick_h)

alter vbw1 dc = $&logic_high
alter vbw0 dc = 0
op
ac dec 100 100k 40meg
wrdata tm_ac_8p5.txt vdb(outp,outn)
tran 5n 4u
wrdata tm_osc_8p5.txt v(xdut.xbody.n4p)-v(xdut.xbody.n4n) v(tout) v(xdut.xbody.kick_h)
.endc

.end
