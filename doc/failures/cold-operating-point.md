# Operating point lost at -40 C

The first whole-filter ac run at tt converged at 27 and 85 C and failed at -40 C. ngspice's gmin and
source stepping both failed, and its transient fallback stopped with "timestep too small", so every
cold row went unmeasured.

Cause: bisecting the circuit at -40 C showed that the tuning loop with the ladder converges at once,
and so do the level shifters alone with their inputs held. The control logic's flops together with
the level shifters' latches do not. Cold, their leakage is so small that Newton's method has no path
to the state that the reset defines, and the fallback, which applies full supplies to a circuit at
zero, fights the latches.

Fix, in three parts:
- every bench starts ngspice near the loop's point with `.nodeset` on vt, the pass device's gate and
  the amplifier's first stage;
- a 10 GOhm shunt on every node (ngspice's rshunt option), far below junction leakage at any signed-off
  temperature, gives floating latch nodes a defined value;
- ngspice skips Newton's method and its stepping altogether and takes the operating point from a
  10 us transient from rest at full supply (`optran 0 0 0 10n 10u 0`). A first try kept one Newton
  pass before it, which left NaN node values for the transient to start from and failed. A second
  try ramped the supplies inside that transient (its ramptime option); it converged, but every
  following .ac run then gave no signal gain at all (-449 dB), so it was dropped.

The start-up bench checks separately that the ramped circuit settles to the same rail voltage.

The test buffer also had two floating latch nodes while disabled. It now parks its first stages and
its level-shifter latch with small NMOS devices on enb.
