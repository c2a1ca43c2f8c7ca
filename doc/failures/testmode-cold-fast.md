# Test-mode run stops at fast and -40 C

The full sign-off run met every test-mode row at 11 of its 12 points, and stopped at fast, -40 C,
3.0 V with "timestep too small" 0.4 us into the transient, as the sequencer's flops and the level
shifters switch the isolation switches and the negative-resistance cell on.

Attempts, each on the tm bench at the fast corner:
1. Gear integration, as everywhere else: stops at -40 C, 3.0 V (0.4 us, node cm0); the other three
   points meet every row.
2. The trapezoidal rule for the tm bench: -40 C, 3.0 V then passes (test-mode error +0.17 to +0.33%,
   262 mV), but -40 C, 3.6 V stops at 0.15 us inside a standard cell of aaf_ctrl. It also moved
   every oscillator frequency by about +0.2% against the gear runs, which the fixed ratio was
   measured with, so it was not kept.
3. Gear with reltol relaxed to 1e-3 for the transient passed the 7.5 MHz band at -40 C, 3.0 V. It
   was not run at the other points in time, so it is not in the bench.

Cause, as far as it is known: the cold fast-corner standard cells switch with edges that gear's
step control cannot resolve at reltol 1e-4. The circuit itself oscillated and counted correctly
at every point where the simulator got through.

Open: the point stays on the pending list for the rows testmode_7p5, testmode_8p0, testmode_8p5 and
osc_start. The next step is to give the sequencer's outputs a defined slew (the level shifters'
inputs) or to run the tm transient at reltol 1e-3 over the whole grid.
