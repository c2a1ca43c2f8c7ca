* aaf startup: both supplies ramp from zero in 10 us, the tuning rail must reach its operating value

.include netlist/aaf_top.spice
.include benches/fixture.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc aaf_top

.param bw1_level={vddd}

.control
set num_threads=1

* The final value comes from the operating point, and the ac run shows that this point filters
* at the right cut-off. A rail that settles flat on a dead bias then misses it. keepopinfo keeps
* the ac run's own operating point, so the value and its check come from one point, found as in
* the ac bench: the transient from rest at reltol 1e-3 and 10 ns steps for 3 us.
option reltol=1e-3
optran 0 0 0 10n 3u 0
option keepopinfo
ac dec 100 100k 40meg
wrdata startup_ac.txt vdb(outp,outn)
setplot previous
let vt_operating = v(xdut.vt)
print vt_operating

* Both supplies ramp from zero in 10 us. ngspice takes a source's dc value for the transient's
* own operating point, so that is set to the ramp's start too, and that point at zero supply needs
* a finer step than the bench fixture's. The circuit is at rest there, so 100 ns of it is enough.
* The ramp runs at the configuration's reltol of 1e-4, with currents settled to 100 pA in place of
* 1 pA: early in the ramp vt is near ground, the replica and vcmref are off, and vcm, ep and en
* float on the 1 nS shunts, where the 1 pA floor stopped a run with no current running away
* (failure note "Tuning-loop margin read high").
let supply = @vvdd[dc]
let logic_supply = @vvddd[dc]
alter @vvdd[pwl] = [ 0 0 10u $&supply ]
alter @vvddd[pwl] = [ 0 0 10u $&logic_supply ]
alter vvdd dc = 0
alter vvddd dc = 0
optran 0 0 0 1n 100n 0
option reltol=1e-4 abstol=1e-10

* The rail settles about 11 us after the ramp starts, and the 9 us after that show that it stays.
* Steps of up to 100 ns move the settling time by less than 0.01% against 20 ns.
tran 100n 20u
wrdata startup_vt.txt v(xdut.vt)
.endc

.end
