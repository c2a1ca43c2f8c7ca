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

Later attempts, after the first circuit's review (replica of four inverters a side, the mixer's
common-mode reference in the fixture, no nodesets, gyrator extracted):
4. The bench's own transient operating point with 60 ns steps, the sequencer clocked for eight
   edges and the oscillation at reltol 1e-3 after 450 ns: at fast, -40 C, 3.0 V the first
   operating point stops ("Transient op failed, timestep too small", trouble with node vcm), with
   10 ns steps too (`signoff sim signoff/aaf.toml tm --corner fast --at temp=-40 --at vdd=3.0`).
5. The operating point by source stepping, then the transient from where it stopped, as the
   configuration now finds it for every other bench: the point is found, the 7.5 MHz band runs
   through, and the transient of the 8.0 MHz band stops at 400.3 ns, 0.3 ns into the clock edge
   that sets osc_en, and at 1.94 us, both at vcm. At tt, 27 C, 3.3 V the same method stopped all
   three bands at 300.3 ns, so the tm bench keeps its own transient operating point of attempt 4,
   with which tt runs through.
6. A MIM decoupling capacitor on vcm in vcmref (2 pF and 0.5 pF), on a copy of the run of
   attempt 5: the 7.5 MHz band, which ran through without it, then stopped at 400.3 ns at vcm
   too. Not kept.

Cause, as far as it is known: the cold fast-corner standard cells switch with edges that gear's
step control cannot resolve at reltol 1e-4. The circuit itself oscillated and counted correctly
at every point where the simulator got through.

Open: the point stays on the pending list for the rows testmode_7p5, testmode_8p0, testmode_8p5 and
osc_start. Every stop is a Newton failure at any step size (6e-21 s) within a nanosecond of a
logic edge, reported at vcm; the same deck stops at the same time on every run. It looks
numerical rather than a fault of the circuit, which oscillates and counts where the simulator gets
through. The next steps are a defined slew on the sequencer's outputs
(the level shifters' inputs) and a look at the resistor model's (r3_cmc) behaviour at vcm.
