# Model's unit transfer lost at the first point of a dc sweep

The third-order terms of the model were first taken from a dc sweep of one unit's differential
input, in the same deck as the admittance probes and after them. The sweep's first point is found
from rest by Newton alone, because the configuration's transient operating point serves .op and
not .dc. At tt, 3.3 V, 27 C it stopped ("Transient op failed, timestep too small", then trouble at
the bias cell's pb), also in a deck of the unit and the tuning loop alone.

Fix: the unit's inputs and outputs are driven by two slow sines of unrelated frequency (20 and
32.36 kHz, 0.4 V differential peak) in a transient that starts from the operating point, and the
fit of its output current carries the two charging currents as terms of their own. The deck runs
only for the model's records, and the model bench needs no transfer at dc.

In the same work, a wrdata line that listed -i(vop) after i(vgon) was read by ngspice as the
difference of the two, and wrote fewer columns than named. The probes are now written as plain
i() and negated in the bench's script.
