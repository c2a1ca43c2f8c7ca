* aaf ac: cut-off and attenuation at twice the cut-off, each band

.include netlist/aaf_top.spice
.include benches/fixture.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc aaf_top


.control
set num_threads=1
let logic_high = @vvddd[dc]

* Each ac finds its operating point by the configuration's transient from rest, here at reltol
* 1e-3 and 10 ns steps for 3 us in place of 1e-4, 5 ns and 4 us: about 1,100 Newton iterations in
* place of 2,600. A small-signal sweep uses no tolerance of its own. Rerun on the 41 points of this
* bench from the CI run of 2eb3018, every cut-off moved by 0.00013% or less and every response by
* 3e-4 dB or less. At reltol 1e-4, steps of 10 ns lose the point at fast, -40 C, 3.0 V.
option reltol=1e-3
optran 0 0 0 10n 3u 0

* bw 0 selects 7.5 MHz, 1 selects 8.0, 2 selects 8.5
* Each ac finds its own operating point. keepopinfo keeps the first one, to print the rail, the
* common-mode reference and the mixer's common mode.
alter vbw1 dc = 0
alter vbw0 dc = 0
option keepopinfo
ac dec 100 100k 40meg
wrdata ac_7p5.txt vdb(outp,outn)
setplot previous
print v(xdut.vt) v(vcm) v(cm0)

alter vbw0 dc = $&logic_high
ac dec 100 100k 40meg
wrdata ac_8p0.txt vdb(outp,outn)

alter vbw1 dc = $&logic_high
alter vbw0 dc = 0
ac dec 100 100k 40meg
wrdata ac_8p5.txt vdb(outp,outn)
.endc

.end
