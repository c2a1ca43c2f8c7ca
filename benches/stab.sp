* aaf stab: tuning-loop gain, broken at the amplifier output, with the whole filter as its load

.include netlist/aaf_top.spice
.include benches/fixture.spice

* The loop is opened at the amplifier output by a series source, which leaves the operating
* point as it is. The pass device's gate is far higher in impedance than the amplifier's output
* up to well past the unity-gain frequency, so -v(amp)/v(gate) is the loop gain.
xtune vdd 0 vt vcm nb pb amp aaf_tune
vinject gate amp dc 0 ac 1
xbody vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc vt nb gate aaf_body

.control
set num_threads=1

* The operating point at reltol 1e-3 and 10 ns steps for 3 us, as in the ac bench, where the
* reasons and the comparison stand.
option reltol=1e-3
optran 0 0 0 10n 3u 0
ac dec 40 1k 1g
let loop = -v(amp)/v(gate)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
meas ac dc_gain_db find loop_db at=1k
let loop_pm_deg = 180 + phase_at_unity
print loop_pm_deg unity_hz dc_gain_db
.endc

.end
