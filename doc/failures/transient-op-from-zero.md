# Operating point from zero lost at the fast corner

With half of each node's capacitance in PMOS gate oxide, the nodesets gone and the mixer's
common-mode reference in the fixture (see the note on the transient operating point and
nodesets), the operating point was still lost at the fast corner:

- the tm bench at fast, -40 C, 3.0 V stopped in its first operating point with "Transient op
  failed, timestep too small", trouble with node vcm, with 60 ns steps and with 10 ns steps
  (`signoff sim signoff/aaf.toml tm --corner fast --at temp=-40 --at vdd=3.0`);
- mismatch sample 2 of the ac bench at fast, 85 C, 3.0 V ran about 17 minutes and stopped the same
  way (`signoff sim signoff/aaf.toml ac --corner fast --at temp=85 --at vdd=3.0 --samples 5`);
- the ac bench at fast, -40 C, 3.0 V ran over 20 minutes without an operating point and was ended.

Cause: numerical, in the start from zero. Every node starts at zero with both supplies at full
value, and the first steps do not converge; with `set ngdebug` ngspice reports every node as NaN,
so the node it names (vcm) is only the first in its list. The circuit itself settles from that
start: a plain `tran 10n 10u uic` of the same deck at fast, -40 C, 3.0 V settles within 1 us to
vt = 1.9023 V and vcm = 0.9141 V in 18 CPU-seconds. At fast, -40 C, 3.6 V the same run stops at
12.5 ps, in under 5 CPU-seconds, which made it a quick test case. On copies of that run:

- every rppd and rsil resistor replaced by an ideal resistor, and the control logic by resistors
  to its normal-mode levels: still stops at 12.5 ps;
- the ladder, the negative-resistance cell and the test buffer removed: runs through;
- the extracted gyrators replaced by their schematic: still stops;
- the capacitor banks removed: runs through; only their gate-share PMOS devices removed: runs
  through; those devices replaced by linear capacitors of about their oxide capacitance: runs
  through; the gate share in any one of the six banks alone: runs through.

So the start from zero fails on the twelve gate-share devices together (sg13_hv_pmos with drain,
source and n-well on vdd, in strong inversion from the first instant), and not on any one device.
One of them alone, in a deck of its own, swept from -20 to +20 V and started from zero, gives no
NaN. The kit's PSP Verilog-A code has no voltage limiting, so a wild Newton step is not held back
as a built-in model would hold it. Connecting drain and source to vdd through 10 ohm and a shunt
capacitance of 0.01 or 1 fF on every node (`cshunt`) did not help the quick test case. The same
gate area in other shapes (half the width at twice the length, and the reverse) stopped too, and
so did three quarters of the width. Half the width, which is the quarter share of the first
circuit, ran through.

No single method of ngspice found every point with half the node in gate oxide. On
operating-point-only copies of the decks:

| method | fast, -40 C, 3.0 V | fast, -40 C, 3.6 V |
|---|---|---|
| transient from zero, 10 ns steps (`optran 0 0 0 10n 10u 0`) | fails | 15.7 s |
| source stepping, then the transient (`optran 0 0 1`) | 24.5 s | fails |
| Newton, gmin and source stepping, then the transient (`optran 1 1 1`) | 36 s | fails |
| gmin stepping, then the transient (`optran 0 1 0`) | fails | fails |
| 20 fixed source steps, then the transient (`optran 0 0 20`) | fails | fails |
| transient with the supplies ramped in 2, 4 or 8 us | fails | 21 s (4 us) |

A sign-off run with source stepping first lost 21 of its runs, at tt as well as at the cold fast
points. A bench that tried a second method after the first failed would still leave the first
failure's error lines in its log, which the sign-off counts as a failed run, so that was not
kept.

Fix: the gate share is back to a quarter of each node (the MIM takes the rest), and the operating
point is found by the 10 us transient from zero with 10 ns steps, as in the first circuit. With
that, the points above find their operating point (ac bench at fast, -40 C, 3.0 and 3.6 V, and at
tt, 85 C, 3.0 V, `signoff sim signoff/aaf.toml ac --corner ...`). R_ref's rppd segments went from
1.36 to 1.35 um to bring the typical back to about 1.5% low (-1.54% at 7.5 MHz, tt, 27 C, 3.3 V).
The cost is a wider corner spread than with half the node in oxide, recorded with the crossings.

The benches that ran an `op` before each `ac`, `noise` or loop-gain run (each of which finds its
own operating point) no longer do, which halves their operating points.

With the quarter share, the sign-off run still lost eight runs: transients that stopped within a
nanosecond of a logic clock edge (tm at tt, -40 C, 3.6 V and at slow, -40 and 85 C, 3.0 V; startup
at slow, -40 C, 3.0 V), and the operating point of mismatch samples 2 and 3 at the fast corner
(ac and hd3). A relative pivot threshold of 1e-2 (`pivrel`, default 1e-3) carries the four
transients through (`signoff sim` of each at its point); it did not give the two fast samples an
operating point, which stay in the pending list.

Later attempts on the two fast samples, each on an operating-point-only copy of the ac bench's
run at ff, 3.6 V, 85 C, mismatch seeds 2 and 3 (seed 1 as a control, which passes in 20 s):

| method | seed 2 | seed 3 |
|---|---|---|
| transient from zero, 10 ns steps (the configuration) | fails, 147 s | fails |
| the same with 5 ns steps | 29 s | 28 s |
| the same with 2 ns steps | 68 s | fails, 180 s |
| the same with 1 ns steps | 113 s | 116 s |
| 10 ns steps with the supplies ramped in 2 or 5 us | 18 s | fails |
| Newton from zero first, then the transient (`optran 1 0 0`) | fails | fails |
| the trapezoidal rule for the transient | fails | fails |
| 3 fF of wiring on every node of the bias, negative-resistance cell, tuning amplifier, level shifter and test buffer that had none | fails | fails |

Whether a point converges follows the step sequence and not any one setting, so no method
was taken over from these copies. A `tran 10n 10u uic` of the same decks stops at the first
step at every fast sample, seed 1 too. It runs through with the gate share replaced by linear
capacitors, with the pass device replaced by 200 ohm, or with vt held by an ideal source, and
it stops with the pass device at a quarter of its width, with the gate share on its own supply
at 2.6, 3.6 or 4.6 V, and with KLU in place of the sparse solver. A capacitor bank on its own
with ideal drive runs through. So the failure needs the gate share and the rail that the pass
device charges together. It is still not located at one device. The rows fc_mismatch_7p5,
fc_mismatch_8p0, fc_mismatch_8p5 and hd3_mismatch stay on the pending list, met by the 13
samples that simulate.

Closed by removing the gate share (note "Gate share removed from the node capacitors"): with all-MIM
nodes every fast mismatch sample of the ac and hd3 benches finds its operating point, with the
transient from zero at 5 ns steps.
