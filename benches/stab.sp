* aaf stab: tuning-loop gain, broken at the amplifier output, with the whole filter as its load

.include netlist/aaf_top.spice
.include benches/fixture.spice

* The loop is opened at the amplifier output by a series source, which leaves the operating
* point as it is. At the crossover the amplifier's output impedance is a sixth to a fifth of the
* pass gate's (a third to two fifths at 20 MHz), not far enough below it for the voltage injection
* alone to be the loop gain. A second run injects a current at the same break, and benches/post.py
* combines the two (Middlebrook's double injection), which holds whatever the two impedances.
xtune vdd 0 vt vcm nb pb amp aaf_tune
vinject gate amp dc 0 ac 1
iinject 0 amp dc 0 ac 0
xbody vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc vt nb gate aaf_body

.control
set num_threads=1
set wr_singlescale

* The operating point at reltol 1e-3 and 10 ns steps for 3 us, as in the ac bench, where the
* reasons and the comparison stand.
option reltol=1e-3
optran 0 0 0 10n 3u 0

* only the injection drives the loop
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0

* voltage injection
ac dec 40 1k 1g
wrdata stab_voltage.txt v(amp) v(gate)

* current injection into the amplifier side
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 1g
wrdata stab_current.txt i(vinject)
.endc

.end
