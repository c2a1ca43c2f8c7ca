* aaf drift: cut-off of each band at -40, 27 and 85 C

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

foreach temperature -40 27 85
  option temp=$temperature

  alter vbw1 dc = 0
  alter vbw0 dc = 0
  ac dec 100 100k 40meg
  wrdata drift_7p5_t$temperature vdb(outp,outn)

  alter vbw0 dc = $&logic_high
  ac dec 100 100k 40meg
  wrdata drift_8p0_t$temperature vdb(outp,outn)

  alter vbw1 dc = $&logic_high
  alter vbw0 dc = 0
  ac dec 100 100k 40meg
  wrdata drift_8p5_t$temperature vdb(outp,outn)
end
.endc

.end
