# Stability bench lost its operating point

The first stab bench broke the tuning loop with a 1 GH choke to the pass device's gate and injected
through a 1 GF capacitor. At tt and 85 C the operating point then failed to converge, ngspice fell
back to a transient solve in which the choke is far from a short, and the loop read -127 dB with no
unity-gain crossing.

Fix: the loop is now opened by a series voltage source between the amplifier output and the pass
gate, which leaves the operating point exactly as it is in the product. The pass gate's impedance is
far above the amplifier's output impedance up to past the crossover, so -v(amp)/v(gate) is the loop
gain there. A block-level comparison with Middlebrook's method reads about 4 degrees lower margin, which
is well inside the row's 45 degrees.
