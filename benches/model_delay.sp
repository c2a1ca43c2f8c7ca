* aaf model response and group delay: the Verilog-A ladder in the ac bench's fixture, each band

.include benches/fixture.spice
.include model_parameters.spice

nmodel inp inn outp outn vcm bw1 bw0 0 aaf_model

.control
set num_threads=1
set wr_singlescale
option numdgt=10
let logic_high = @vvddd[dc]

alter vbw1 dc = 0
alter vbw0 dc = 0
ac dec 400 10k 100meg
wrdata model_delay_7p5.txt v(outp)-v(outn)

alter vbw0 dc = $&logic_high
ac dec 400 10k 100meg
wrdata model_delay_8p0.txt v(outp)-v(outn)

alter vbw1 dc = $&logic_high
alter vbw0 dc = 0
ac dec 400 10k 100meg
wrdata model_delay_8p5.txt v(outp)-v(outn)
.endc

.end
