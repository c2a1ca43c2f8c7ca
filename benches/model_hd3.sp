* aaf model hd3: third harmonic of a 2 MHz differential input, the Verilog-A ladder in the ac bench's fixture

.include benches/fixture.spice
.include model_parameters.spice
.include model_hd3_point.spice

nmodel inp inn outp outn vcm bw1 bw0 0 aaf_model

* settle for 1 us, then transform 4 periods of 2 MHz
.tran 2n 3u

.control
set num_threads=1
set wr_singlescale
run
wrdata model_hd3_out.txt v(outp)-v(outn)
.endc

.end
