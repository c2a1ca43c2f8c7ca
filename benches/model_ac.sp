* aaf model ac: the Verilog-A ladder in the ac bench's fixture, each band

.include benches/fixture.spice
.include model_parameters.spice

nmodel inp inn outp outn vcm bw1 bw0 0 aaf_model

.control
set num_threads=1
let logic_high = @vvddd[dc]

* bw 0 selects 7.5 MHz, 1 selects 8.0, 2 selects 8.5
alter vbw1 dc = 0
alter vbw0 dc = 0
ac dec 100 100k 40meg
wrdata model_ac_7p5.txt vdb(outp,outn)

alter vbw0 dc = $&logic_high
ac dec 100 100k 40meg
wrdata model_ac_8p0.txt vdb(outp,outn)

alter vbw1 dc = $&logic_high
alter vbw0 dc = 0
ac dec 100 100k 40meg
wrdata model_ac_8p5.txt vdb(outp,outn)
.endc

.end
