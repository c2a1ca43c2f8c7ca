* aaf startup: both supplies ramp from zero in 10 us, the tuning rail must reach its operating value

.include netlist/aaf_top.spice
.include benches/fixture.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout aaf_top

* The loop's operating point has no Newton path from zero at -40 C, so it gets a starting guess.
.nodeset v(xdut.vt)=2.0 v(xdut.gate)={vdd-1} v(xdut.xtune.xamp.x)=0.9

.param supply_start=0 ramp=10u bw1_level={vddd}

.control
set num_threads=1

* The final value comes from the operating point, and the ac run shows that this point filters
* at the right cut-off. A rail that settles flat on a dead bias then misses it.
op
let vt_operating = v(xdut.vt)
print vt_operating
ac dec 100 100k 40meg
wrdata startup_ac.txt vdb(outp,outn)

tran 20n 50u 0 20n
wrdata startup_vt.txt v(xdut.vt)
.endc

.end
