* aaf stab: tuning-loop gain, broken at the amplifier output, with the whole filter as its load

.include netlist/aaf_top.spice
.include benches/fixture.spice

* The loop is opened between the tuning half and the body it drives. The 1 GH choke closes
* it at DC only, and the 1 GF capacitor injects the test signal; both are bench parts.
xtune vdd 0 vt vcm nb pb amp aaf_tune
lbreak amp gate 1g
cinject gate inject 1g
vinject inject 0 dc 0 ac 1
xbody vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout vt nb gate aaf_body

.control
set num_threads=1
op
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
