* aaf trim ac: the response of one band at one trim code

.include netlist/aaf_top.spice
.include benches/fixture.spice

* band pins and code of this run, written by the trim bench
.include trim_point.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc aaf_top

.control
set num_threads=1

* The operating point at reltol 1e-3 and 10 ns steps for 3 us, as in the ac bench, where the
* reasons and the comparison stand.
option reltol=1e-3
optran 0 0 0 10n 3u 0
ac dec 100 100k 40meg
wrdata trim_ac.txt vdb(outp,outn)
.endc

.end
