# Transient operating point lost at cold and crossing points

Several points stopped in the operating point with "timestep too small": one of five mismatch samples
at fast, 85 C, 3.0 V and the test-mode run at fast, -40 C, 3.0 V, both with trouble at the fixture
node cm0, and later, with cm0 gone, the ac bench at ff with slow passives, -40 C, 3.0 V and at ss
with fast passives, 27 C, 3.0 V, with trouble at vcm.

Cause: every bench still carried the .nodeset of vt, the pass gate and the amplifier's inner node
that was written for a Newton operating point. The operating point is a transient from rest
(`optran` in the sign-off configuration), and there the nodeset pins vt at 2.0 V while vcm, the
replica's resistor string and the fixture start from zero, so the first steps drive vcm and rb
hard below ground. At ff with slow passives, -40 C, 3.0 V the same operating point with the nodeset
ran 10 CPU-minutes and stopped at vcm; without it, it converged in 35 s to vt = 1.812 V and
vcm = 0.872 V, the values a plain transient from rest settles to.

Fix: the nodesets are gone from every bench that uses the transient operating point. The gyrator's
own bench keeps its nodeset, because it finds its operating point by Newton. The fixture's ideal
follower from vcm into the input common mode is replaced too, by the mixer's own common-mode
reference (a 10 kOhm and 20 pF low-pass from vcm with a DC offset source), so that no ideal element
closes a loop from the filter's reference back into its input.
