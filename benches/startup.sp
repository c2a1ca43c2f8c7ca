* aaf startup: both supplies ramp from zero in 10 us, the tuning rail must reach its operating value

.include netlist/aaf_top.spice
.include benches/fixture.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout aaf_top

* starting guess for the tuning loop's operating point
.nodeset v(xdut.vt)=2.0 v(xdut.gate)={vdd-1} v(xdut.xtune.xamp.x)=0.9

.param bw1_level={vddd}

.control
set num_threads=1

* The final value comes from the operating point, and the ac run shows that this point filters
* at the right cut-off. A rail that settles flat on a dead bias then misses it.
op
let vt_operating = v(xdut.vt)
print vt_operating
ac dec 100 100k 40meg
wrdata startup_ac.txt vdb(outp,outn)

* Both supplies ramp from zero in 10 us. ngspice takes a source's dc value for the transient's
* own operating point, so that is set to the ramp's start too, and that point at zero supply needs
* a finer step than the bench fixture's.
let supply = @vvdd[dc]
let logic_supply = @vvddd[dc]
alter @vvdd[pwl] = [ 0 0 10u $&supply ]
alter @vvddd[pwl] = [ 0 0 10u $&logic_supply ]
alter vvdd dc = 0
alter vvddd dc = 0
optran 0 0 0 1n 10u 0
tran 20n 50u 0 20n
wrdata startup_vt.txt v(xdut.vt)
.endc

.end
