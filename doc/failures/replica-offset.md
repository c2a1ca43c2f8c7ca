# Cut-off spread under mismatch

The first replica had one ota inverter on each side and a probe voltage of about 74 mV. A trip-point
offset of 1 mV between the two sides moved the cut-off by about 1%, and five fixed-seed samples of
the ac bench read -16.5% to -12.8% at slow, 85 C, 3.6 V and +12.4% to +16.5% at fast, 85 C, 3.0 V.
No row ran the cut-off with mismatch, so this was not caught by the sign-off run.

The loop forces N gm ΔV = I on each side, with ΔV = 2 I R_half, so the relative error from the
inverters' offset is σ_inv / (√N ΔV). More inverters at the same probe current only shrink R_ref
and ΔV with them; the probe current has to grow too.

Fix, in steps measured with the tuning-loop block bench (benches/blocks/tune.sp, 30 fixed-seed
samples at tt, σ/mean of the gm that the loop sets on the ladder's 14 units):

| replica | ΔV at tt | σ/mean of gm |
|---|---|---|
| four inverters a side, R_ref a quarter, probe current six units | 74 mV | 1.25% |
| the same with the probe current at ten units | about 120 mV | 0.83% |

With the six-unit probe, runs that kept mismatch in one group of devices only (every other device
given mm_ok=0, 20 samples each) split the spread into the replica inverters 0.98%, R_ref 0.22%, the
probe mirrors 0.18%, the 14 ladder units 0.11% and the amplifier, bias and vcmref together 0.08%.
The ten-unit probe costs about 0.6 mA more from vt than the first replica. An offset common to the
three probe outputs cancels, so the diode branch runs at two units to save current.

With R_ref's rppd segments at 1.35 um in place of 1.36 um (to centre the typical), the same
30 samples (`make tuning-mismatch`) give 0.82%.
