# Test-mode run stops at fast and -40 C

The tm bench at fast, -40 C, 3.0 V stopped with "timestep too small" at the test buffer's first
flip: 1.87 and 2.10 us into the 7.5 and 8.5 MHz runs of the first circuit, and, on the all-MIM
banks with the three bands in one transient, 1.026 us into the 8.0 MHz band (trouble reported at
vcm), every time at a zero crossing of the growing oscillation on n4 while tout was still low.

Cause: the test buffer shifted its squared signal from the vt domain (1.9 V there) to vdd through
a cross-coupled PMOS latch (MQA, MQB) pulled down by MLA and MLB. A copy of the failing run that
saved every node (`save all`, the bench's own sequence) shows the squarer's a2 rising from 0.29 to
0.78 V in the last accepted 5 ns step and a3 leaving vt, so the next step had to carry stage 4,
stage 5 and the latch through their flip. The latch is bistable, so within the step it has three
solutions; Newton from the pre-flip state found none at any step size. The test buffer alone, with
the recorded n4p, n4n and vt as sources and the bench's tolerances, runs through, so the stop
needs the buffer's flip inside the whole circuit's step sequence.

Fix, in three parts, each found on the whole test-mode grid (18 points, `signoff sim
signoff/aaf.toml tm`):

1. The shift is a PMOS current mirror in place of the latch. MLB pulls yb down, which turns on the
   diode MQB and its mirror MQA, which pulls y up; MLA pulls y down while b4 is low and the mirror
   carries no current. y and yb have one solution at every input. With en low, MPZY holds yb at
   vdd (mirror off) and MNZY holds y low, so the buffer draws nothing in normal mode. The copy of
   the failing run with the mirror runs through 2.5 us, tout counting 4.860 MHz against 4.860 MHz
   of zero crossings on n4. On the grid, stops at other flips remained (two to four points).
2. The squarer's stages 4 and 5, which run on vt, the filter's rail, are weak (1/2 and 2/1 um in
   place of 3/0.45 and 6/0.45 um). At the flip they had pulled vt down by 3 mV within one step
   (tt, -40 C, 3.0 V, with the mirror); the test-mode errors below show tout still following n4.
3. The oscillation runs with the truncation-error factor at 1 in place of 7 (tm bench), so the
   steps shrink at each flip instead of running at the 5 ns limit up to it.

With all three, every point of the grid runs through and meets its rows: test-mode error -0.80 to
+0.27%, amplitude 242 to 303 mV.

Attempts that did not help, all on the test-mode run at fast, -40 C (first circuit and later): the
trapezoidal rule for all or part of the run; reltol 1e-3 or 1e-5; the sequencer at tighter
tolerances than the oscillation; source stepping or Newton before the transient operating point; 2
pF, 1 pF and 0.5 pF on vcm; 3 fF of wiring on the buffer's inner nodes; a relative pivot threshold
of 1e-2 (kept for the logic's clock edges, see the configuration). Each moved the stop to another
point or band.

Found on the way: gear at the bench's 5 ns limit and reltol 1e-3 reads the oscillation about 0.3%
low against runs at reltol 1e-5 or on the trapezoidal rule. The fixed ratio, 1.9374, comes from
those converged runs on the typical schematic at 8.0 MHz, because the tester sees the circuit and
not the integration, so the bench's test-mode error reads about 0.3 points low.

The run-through is fragile. With the operating point's transient at 3 us in place of 4 us, which
moved vt by under 50 nV and vcm by under 0.5 uV, the point at fast, -40 C, 3.6 V stopped again at a
flip, 2.48 us into the test-mode transient (the clean-clone CI run of bc29c72, ended once it had
stopped), so the configuration keeps 4 us.
