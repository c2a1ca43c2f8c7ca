# Stability bench lost its operating point

The first stab bench broke the tuning loop with a 1 GH choke to the pass device's gate and injected
through a 1 GF capacitor. At tt and 85 C the operating point then failed to converge, ngspice fell
back to a transient solve in which the choke is far from a short, and the loop read -127 dB with no
unity-gain crossing.

Fix: the loop is opened by a series voltage source between the amplifier output and the pass gate,
which leaves the operating point exactly as it is in the product. The amplifier's output
impedance is not far below the pass gate's there (a sixth to a fifth of it at the crossover in the
local sign-off run of 9ba3826, and half of it at 10 MHz with the earlier tuning amplifier), so the
voltage injection alone is not the loop gain. The bench injects a current at the same break in a
second run and combines the two (Middlebrook's double injection), as the failure note "Tuning-loop
margin read high" describes.
