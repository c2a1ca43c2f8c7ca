# Test-mode run stopped at fast, -40 C, 3.0 V

The first full sign-off run met every test-mode row at 11 of its 12 points, and stopped at fast,
-40 C, 3.0 V with "timestep too small" 0.4 us into the transient, as the sequencer's flops and the
level shifters switched the isolation switches and the negative-resistance cell on.

Cause: ngspice's gear integration, used everywhere else, could not pass that edge at that point.
The same run passed with the trapezoidal rule, and separately with a looser reltol.

Fix: the tm bench integrates with the trapezoidal rule. That also suits an oscillator better,
because gear damps the oscillation numerically and would bias the amplitude low.
