* aaf noise: differential output noise integrated from 10 Hz to 8 MHz, each band

.include netlist/aaf_top.spice
.include benches/fixture.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc aaf_top


.control
set num_threads=1

* The operating point at reltol 1e-3 and 10 ns steps for 3 us, as in the ac bench, where the
* reasons and the comparison stand.
option reltol=1e-3
optran 0 0 0 10n 3u 0
let logic_high = @vvddd[dc]

alter vbw1 dc = 0
alter vbw0 dc = 0
noise v(outp,outn) vsigp dec 20 10 8meg
let noise_7p5_uvrms = noise2.onoise_total*1e6
print noise_7p5_uvrms

alter vbw0 dc = $&logic_high
noise v(outp,outn) vsigp dec 20 10 8meg
let noise_8p0_uvrms = noise4.onoise_total*1e6
print noise_8p0_uvrms

alter vbw1 dc = $&logic_high
alter vbw0 dc = 0
noise v(outp,outn) vsigp dec 20 10 8meg
let noise_8p5_uvrms = noise6.onoise_total*1e6
print noise_8p5_uvrms
.endc

.end
