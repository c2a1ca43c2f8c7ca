* aaf hd3: third harmonic of a 2 MHz, 200 mVpp differential input with 8.5 MHz selected, and supply power

.include netlist/aaf_top.spice
.include benches/fixture.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc aaf_top


.param sig_amp=0.05 bw1_level={vddd}

* settle for 1 us, then transform 4 periods of 2 MHz
.tran 2n 3u

.control
set num_threads=1

* The operating point at reltol 1e-3 and 10 ns steps for 3 us, as in the ac bench, where the
* reasons and the comparison stand; the transient stops after its first step, and runs on at the
* configuration's reltol of 1e-4.
option reltol=1e-3
optran 0 0 0 10n 3u 0
stop when time > 0
run
delete all
option reltol=1e-4
resume
meas tran idd avg i(vvdd) from=1u to=3u
meas tran iddd avg i(vvddd) from=1u to=3u
let power_mw = -(idd*@vvdd[dc] + iddd*@vvddd[dc])*1000
print power_mw
wrdata hd3_out.txt v(outp)-v(outn)
.endc

.end
