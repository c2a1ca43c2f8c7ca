* aaf trim banks: capacitance of x3's and n4's capacitor banks, code 0 and each bit alone

.include netlist/aaf_tune.spice
.include benches/model_rail.spice

* Banks of each node, 8.5 MHz selected, sized as in aaf_core, at code 0, at each bit alone, and at
* 63 and 127, which check that the bits add. The bench's script writes their probes and instances
* into the run folder.
.include trim_banks.spice

.control
set num_threads=1
option numdgt=8

* as in the model bench's block deck: no logic here, so 3 us of transient operating point in
* 10 ns steps at reltol 1e-3, found once, by the ac run
option reltol=1e-3
optran 0 0 0 10n 3u 0
ac lin 1 8meg 8meg

* Every probe drives 0.5 V a side, so a side's capacitance is twice the current over omega.
compose codes values 0 1 2 4 8 16 32 64 63 127
let x3 = codes * 0
let n4 = codes * 0
let index = 0
while index < length(codes)
  let code = codes[index]
  let x3[index] = 2 * imag(-i(vtb_x3_$&code)) / (2 * pi * 8e6)
  let n4[index] = 2 * imag(-i(vtb_n4_$&code)) / (2 * pi * 8e6)
  let index = index + 1
end
setscale codes
wrdata trim_banks.txt x3 n4
.endc

.end
