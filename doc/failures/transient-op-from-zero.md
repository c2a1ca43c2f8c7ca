# Operating point from zero lost at the fast corner

With the nodesets gone and the mixer's common-mode reference in the fixture (see the note on the
transient operating point and nodesets), the operating point was still lost at the fast corner:

- the tm bench at fast, -40 C, 3.0 V stopped in its first operating point with "Transient op
  failed, timestep too small", trouble with node vcm, with 60 ns steps and with 10 ns steps
  (`signoff sim signoff/aaf.toml tm --corner fast --at temp=-40 --at vdd=3.0`);
- mismatch sample 2 of the ac bench at fast, 85 C, 3.0 V ran about 17 minutes and stopped the same
  way (`signoff sim signoff/aaf.toml ac --corner fast --at temp=85 --at vdd=3.0 --samples 5`);
- the ac bench at fast, -40 C, 3.0 V ran over 20 minutes without an operating point and was ended.

Cause: numerical, in the start of ngspice's transient operating point. Every node starts at zero
with both supplies at full value, and the first steps do not converge at node vcm. The circuit
itself settles from that start: a plain `tran 10n 10u uic` of the same deck at fast, -40 C, 3.0 V
settles within 1 us to vt = 1.9023 V and vcm = 0.9141 V in 18 CPU-seconds, while the same run with
1 ns steps lost its first step at 1.25 ps at node vcm. The replica's NMOS probe sinks run from nb,
which is up as soon as vdd is, while vt, and with it the PMOS probe sources and vcmref, starts at
zero; vcm and rb are then pulled below ground in the first steps. This is the likely reason why
the first step is hard at vcm, and it was not shown further.

Fix: the operating point is found by ngspice's source stepping first, and only where that fails by
the 10 us transient with 10 ns steps, started from where the stepping stopped (`optran 0 0 1 10n
10u 0` in the sign-off configuration). On an operating-point-only copy of the tm deck at fast,
-40 C, 3.0 V this found vt = 1.902308 V and vcm = 0.914141 V in 24.5 CPU-seconds; Newton, then
source stepping, then the transient (`optran 1 0 1`) gave the same point in 23.4 s, and Newton
followed directly by the transient (`optran 1 0 0`) failed. The tm and start-up benches no longer
set their own transient operating point with 60 ns steps, which failed at that point.

Where source stepping converges, the ac bench's run takes 9 to 15 s in place of about 85 s, so the
benches that ran an `op` before each `ac`, `noise` or loop-gain run (each of which finds its own
operating point) no longer do. The five mismatch samples at fast, 85 C, 3.0 V all give figures
now, 9.75 to 11.65% at 7.5 MHz. Cut-off figures from the two methods agree within 0.04 percentage points
at the three points where both ran (ss with fast passives at 27 C and ff with slow passives at
-40 C, both at 3.0 V, and fast at 85 C, 3.0 V).
