* aaf trim tm: the oscillation of one band at one trim code, started by trim_run as in a trim

.include netlist/aaf_top.spice
.include benches/fixture.spice

* band pins and code of this run, written by the trim bench
.include trim_point.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc aaf_top

* test stays low: trim_run releases the sequencer, which takes eight clock edges to the run state
.param rst_level={vddd} trim_run_level={vddd} clk_level={vddd} clk_cycles=8

* Tolerances and steps as in the tm bench's first band, which is counted over the same
* microsecond (1.5 to 2.5 us): the sequencer at the configuration's tolerances up to 450 ns, the
* oscillation at reltol 1e-3, 30 fC and a truncation-error factor of 1.
.tran 5n 2.5u

.control
set num_threads=1
stop when time > 450n
run
delete all
option reltol=1e-3 chgtol=3e-14 trtol=1
resume
wrdata trim_tm_osc.txt v(tout)
.endc

.end
