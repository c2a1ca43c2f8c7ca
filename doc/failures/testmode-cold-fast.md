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

Later attempts, after the first circuit's review (half of each node in gate oxide, a replica of
four inverters a side, the mixer's common-mode reference in the fixture, no nodesets, the
gyrator extracted):
4. The bench's own transient operating point with 60 ns steps, the sequencer clocked for eight
   edges and the oscillation at reltol 1e-3 after 450 ns: at fast, -40 C, 3.0 V the first
   operating point stops ("Transient op failed, timestep too small", trouble with node vcm), with
   10 ns steps too (`signoff sim signoff/aaf.toml tm --corner fast --at temp=-40 --at vdd=3.0`).
5. The operating point by source stepping, then the transient from where it stopped, as the
   configuration found it for a while: the point is found, the 7.5 MHz band runs through, and the transient of the 8.0 MHz band stops at 400.3 ns, 0.3 ns into the clock edge
   that sets osc_en, and at 1.94 us, both at vcm. At tt, 27 C, 3.3 V the same method stopped all
   three bands at 300.3 ns, so that method was not kept.
6. A MIM decoupling capacitor on vcm in vcmref (2 pF and 0.5 pF), on a copy of the run of
   attempt 5: the 7.5 MHz band, which ran through without it, then stopped at 400.3 ns at vcm
   too. Not kept.

Cause, as first read: the cold fast-corner standard cells switch with edges that gear's step
control cannot resolve at reltol 1e-4. Attempts 4 to 8 point elsewhere. The circuit itself oscillated and counted correctly
at every point where the simulator got through.

7. The gate share back to a quarter of each node (failure note on the operating point from zero)
   and the tm bench finding its operating points as the configuration does, by the 10 us
   transient from zero with 10 ns steps: the run at fast, -40 C, 3.0 V goes through, test-mode
   error -0.08% at 7.5 MHz, -0.22% at 8.0 MHz and -0.34% at 8.5 MHz, amplitude 256 mV (`signoff
   sim signoff/aaf.toml tm --corner fast --at temp=-40 --at vdd=3.0 --at cload=1p --at
   cm_offset=0`, 204 s). In the sign-off run of that revision, tm at tt, -40 C, 3.6 V and at slow,
   -40 and 85 C, 3.0 V stopped instead, within a nanosecond of a clock edge.
8. A relative pivot threshold of 1e-2 for every bench: those three points and the start-up run
   at slow, -40 C, 3.0 V go through, and fast, -40 C, 3.0 V stops again, now 2.32 us into the
   transient, in the part run at reltol 1e-3.

9. The oscillation on the trapezoidal rule (the sequencer kept on gear): the failing point runs
   through, and fast, -40 C, 3.6 V and all four slow points too. tt, -40 C and 85 C, 3.0 V then
   stopped, 1.34 and 1.48 us into the 7.5 MHz band (`signoff sim` of the tm bench at each corner's
   four points).
10. Each stop since attempt 7 falls on a zero crossing of the oscillation, where the test
    buffer's comparator flips. Its stage-to-stage nodes a1 to b4, z, d1 and d2 carried no wiring
    estimate. On copies of the three failing runs, 3 fF on each of them carried every one through,
    with gear and with the trapezoidal rule, while the copy without it stopped again at 1.34 us.
    In the whole sign-off run with both changes, fast, -40 C, 3.6 V then stopped at 1.81 us, again
    on a zero crossing, and slow with a 0.9 pF load stopped at 150 ns inside a standard cell of
    the sequencer. Neither change was kept.
11. A source impedance of 1 kOhm in series with each logic pin of the fixture (clk, rst_n, test,
    bw1, bw0), about a small standard-cell buffer's output, with the 1 ns edges kept. In the tm
    bench at every corner's five points, fast, -40 C, 3.0 V then stopped in two bands (0.52 and
    1.82 us), fast, -40 C, 3.6 V in all three, and tt at 27 C, 3.3 V and at -40 C, 3.6 V in one
    each, all with trouble at vcm. The fixture went back to its ideal logic sources.

The gear runs also showed a bias in the figure. At the tm bench's 5 ns limit and reltol 1e-3,
gear reads the frequency 0.3% low against runs at reltol 1e-5, and the trapezoidal rule at
reltol 1e-4 agrees with those within 0.04%. The fixed ratio had been measured with the bench's
own settings (1.9430). It is now taken from the converged runs on the typical schematic at
8.0 MHz, 1.9374 (gear at reltol 1e-5 gave 1.9378 and the trapezoidal rule at reltol 1e-4 gave
1.9370), because the tester sees the circuit and not the integration. The bench's test-mode
error therefore reads about 0.3 points low.

Open: fast, -40 C, 3.0 V stays on the pending list for the rows testmode_7p5, testmode_8p0,
testmode_8p5 and osc_start. The best figure is attempt 9 (its run at fast, -40 C, 3.0 V with the
post script rerun at the present ratio): +0.31, +0.00 and -0.20%, 259 mV. Which point stops follows the
step sequence, and every stop comes at a comparator flip, but the device that first returns NaN
is not found.
