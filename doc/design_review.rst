Design review
=============

The plan was reviewed before design work by working concrete cases through it: headroom, range,
stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest
run. Every fault that could be shown with a failing case is listed here with its fix and with the
run that covers it. A second review of the plan added cases 6 to 10, a review of the first
whole circuit cases 11 to 13, a review of its numerical stops and CI time cases 14 to 17, and a
review of the plan for the self-trim and the power-down mode cases 18 to 22. Case 28 came from a
check of the tuning loop's margin; cases 23 to 27 belong to the review of the power-down mode and
the drawn blocks, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Untrimmed cut-off at the corners. With R_B of plain rppd and MIM node capacitors, the RC
       product spreads 1.525 to 1 between slow at 85 C and fast at -40 C, against the 1.5 to 1
       that 20% allows. No centring passes.
     - high
     - R_B and R_ref are short rppd segments whose contact heads, with a negative tempco and no
       sheet corner, carry about 15% of the value, with an rsil share to trim the tempco. A
       quarter of each node in sg13_hv gate oxide, whose corner moves against the MIM's, was
       taken out again under case 14; the nodes are all MIM and the typical sits about 2.2% low,
       midway between the two crossings.
     - rows fc_typ and fc over the whole grid; the crossings target (slow transistors with fast
       passives and the reverse, at -40 and 85 C), which records its results
   * - 2
     - Current and rail at 85 C. The loop holds gm while beta falls, so the current rises about
       1.35 times. The first budget went over 23 mW at tt, 3.6 V and 85 C, and a pass device sized
       for 6 mA capped vt below the 2.6 V that ss transistors with fast passives need when hot.
     - high
     - G is 0.4 mS at a lower overdrive, every current is budgeted at 85 C, and the pass device
       delivers 10 mA with 0.3 V drop at ss and 85 C.
     - row power over the grid; the ac bench prints vt; the crossings target records vt and the
       pass device's drop
   * - 3
     - Test-mode ratio against output conductance. The oscillator's negative-resistance cell
       cancels the resonator's loss, so the oscillation ignores the nodes' output conductance while
       the cut-off does not. Its change from the typical corner appears in full as test-mode error.
     - medium
     - The term is in the budget and is held below 0.6% of G by 1 um channels and by inverters 4
       and 5 of each unit, which are 2% wider to cancel the output conductance at typical.
     - rows testmode over the grid
   * - 4
     - CI time. 900 devices with the logic at transistor level and the locked grid took the first
       plan's benches to 25 to 50 minutes on 8 cores.
     - medium
     - Short transients: 1 us of settling and 4 periods for HD3, the sequencer clocked only to its
       run state, 8 counted periods, 20 ns steps after the supply ramp.
     - .ci/run prints its elapsed time
   * - 5
     - Start-up figure. At fast and 3.6 V the rail settles before the 10 us ramp ends, so a time
       counted from the end of the ramp comes out at zero or below.
     - medium
     - rail_settle_us counts from the start of the ramp.
     - row startup; a known-answer test of the settling measurement with a rail that settles
       before the ramp ends
   * - 6
     - The sequencer is cleared only through its clock. Enter test mode, stop the clock, lower
       test: n2 and x5 stay shorted and the filter passes no signal. A power-up with test low and
       no clock can do the same.
     - high
     - The sequencer and its synchroniser are cleared asynchronously while rst_n or test is low,
       and only the release is synchronised.
     - row logic_bench: the logic testbench lowers test and rst_n at every stage of the
       sequence with the clock running and stopped, and powers up with no clock, on the RTL and
       on the gate netlist; the planted fault sequencer_order
   * - 7
     - The oscillator row passes on a dying kick. With 1% of G too little negative conductance the
       kick decays with a 7 us time constant and still reads above 50 mV three microseconds later.
     - high
     - The kick is small and current-limited, below the steady amplitude, and the tm bench
       reports zero amplitude unless the oscillation grows from it. The frequency is taken at the
       steady amplitude.
     - row osc_start and rows testmode
   * - 8
     - The start-up row passes when the bias never starts: the rail then sits flat at a wrong
       level soon after the ramp, and a settling time to its own final value is short.
     - high
     - The final value is the operating point's vt, checked by an ac run at the same corner, and
       the bench fails when the ramped rail does not end within 1% of it.
     - row startup
   * - 9
     - The common-mode row cannot see the common-mode loops. An input common-mode step reaches the
       output attenuated by more than 70 dB, so the output always reads settled.
     - medium
     - The cmstep bench also steps a common-mode current into every state node, and reports the
       slowest of all nodes to settle within 1 mV.
     - row cm_settle
   * - 10
     - A load below 1 pF shifts the cut-off by up to 1.6% at 8.5 MHz, and the test mode does not
       follow, because the resonator does not contain C6.
     - medium
     - The output load is specified as 1 pF per side with a tolerance of 0.1 pF, to which the
       integrator pads a smaller load (datasheet). At tt the ends of the tolerance move the
       cut-off by about 0.13% and the test-mode error within its limit.
     - project rows fc_load, fc_typ_load and testmode_load, at 0.9 and 1.1 pF over the grid
   * - 11
     - Cut-off under mismatch. With one unit inverter on each side of the replica, 1 mV of
       trip-point offset moved the cut-off by about 1%, and five fixed-seed samples read -16.5%
       to -12.8% at slow, 85 C, 3.6 V and +12.4% to +16.5% at fast, 85 C, 3.0 V. No row ran the
       cut-off with mismatch.
     - high
     - Four unit inverters a side, R_ref a quarter, the probe current at ten units. 30
       fixed-seed samples of the tuning loop's block bench at tt (``make tuning-mismatch``) give
       sigma of the replica's gm 0.82% of its mean. The typical is centred about 1.5% low, and
       about 2.2% low since case 14. Half of each node in hv gate oxide narrowed the aligned
       corners but made ngspice lose the operating point at cold fast points; under case 14 the
       gate share went altogether.
     - project rows fc_mismatch (within 20%) and fc_typ_mismatch (within 6%), five fixed-seed
       samples of the ac bench at every corner; the crossings with mismatch, recorded in
       "Crossings of transistor and passive corners"
   * - 12
     - Operating point lost. One mismatch sample at fast, 85 C, 3.0 V and the test-mode run at
       fast, -40 C, 3.0 V stopped with "timestep too small" at the fixture's ideal follower cm0,
       which copied vcm into the input sources and closed a loop through an ideal element. With
       that follower gone, the same points still stopped, now at vcm, in the transient operating
       point that starts every node at zero with full supply.
     - high
     - The fixture gives the input common mode the mixer's own reference: a 10 kOhm, 20 pF
       low-pass from vcm and an offset source, with the 500 ohm source resistors. The nodesets
       written for Newton are gone. Half of each node in gate oxide made ngspice lose the
       operating point from zero at cold fast points, so the gate share went back to a quarter
       (and under case 14 to none). A relative pivot threshold of 1e-2 keeps the transients
       through the logic's clock edges.
       Runs that still give no figure stand in the pending list (failure notes on the operating
       point from zero and on the test-mode run at fast and -40 C).
     - project rows fc_cm_offset and fc_typ_cm_offset (the mixer's common mode 100 mV above and
       below vcm); the mismatch rows and the test-mode rows over the whole grid
   * - 13
     - CI time. The full run used about 11,000 CPU-seconds (1,400 s on 8 cores), 5,700 of them in
       the tm bench (536 s for one point) and 1,600 in startup, before the extracted gyrator, the
       model, the flow and the faults.
     - medium
     - One operating point for each ac, noise and loop-gain run in place of two; source stepping
       before the transient operating point; the tm bench's clock stops after eight edges, its
       oscillation runs to 2.5 us at relaxed tolerances after the sequencer has switched, and the
       frequency is counted over the last microsecond; the start-up transient ends at 20 us with
       100 ns steps. The planted tuning-amplifier fault is aimed at the start-up bench. The
       typical-corner benches of ``make`` run side by side.
     - .ci/run prints its elapsed time and the time of each bench. On a clean clone of dabe416
       the whole of CI took 1482 s on 8 cores, with about 11,000 CPU-seconds of benches (tm
       5,040, ac 2,650, hd3 1,050, the tuning-amplifier fault 340). With the model bench, the
       logic, the flow and the two new faults it took 2371 s on a clean clone of d43dafd (tm
       6,800, ac 3,480, model 990, the gate-share fault 730), over the 30 minutes aimed at, and
       it stands as the pending row ci_time. The model's block deck runs its transient operating
       point for 3 us and carries no dummy load on the rail, which took it from 37 to 13 s a run.
   * - 14
     - Operating point lost with mismatch. Fixed-seed samples 2 and 3 at the fast corner stopped
       with "Transient op failed, timestep too small" in the hd3 and ac benches, and sample 2 at
       ff transistors with slow passives, with a quarter of each node in PMOS gate oxide. They
       ran through with those devices as linear capacitors.
     - high
     - The capbank cell lost its gate-share PMOS and its vdd pin; every node is MIM, the units'
       own capacitance counted, and the nodes 0.35% larger put the typical about 2.2% low,
       midway between the crossings. The spread is wider than with the gate share (failure note
       "Gate share removed from the node capacitors"). At fast, -40 C, 3.0 V the operating point
       was then lost with the 10 ns steps of the transient from zero, with trouble at the
       band-select net, and found with 5 ns steps. The corners then leave about 2 points for
       mismatch where 3 sigma is about 2.7, and the five samples stay inside 20% by 0.87 points
       at the worst corner (slow) and by 0.65 points at the crossings (ff with slow passives);
       that margin stands in the pending list as fc_corner_margin. Every sample at every corner
       and crossing simulates.
     - project rows fc_mismatch and hd3_mismatch at every corner, every sample with a figure;
       ``make crossings`` with its mismatch samples, recorded in "Crossings of transistor and
       passive corners"
   * - 15
     - Test mode at fast, -40 C, 3.0 V. ngspice stopped at the test buffer's first flip, at a zero
       crossing of the growing oscillation on n4, after eleven attempts with solver settings.
     - high
     - Saving every node over the failing run showed the squarer's stage 4 and the shifter's
       cross-coupled latch flipping inside one 5 ns step. The shifter is now a PMOS current
       mirror with no bistable node, its squarer stages on vt are weak, and the oscillation
       runs with the truncation-error factor at 1 (failure note "Test-mode run stops at fast and
       -40 C"). A stop on the clock edge that came with the kit buffers of case 16 went with 1 nS
       on every node (failure note "Test-mode run stops on a clock edge with kit buffers on the
       logic pins"). Every point of the grid then simulates.
     - rows testmode_7p5, testmode_8p0, testmode_8p5 and osc_start at every corner
   * - 16
     - Logic pins driven by ideal sources: clk, rst_n and test with 1 ns edges and bw1 and bw0 as
       DC levels, where the specification asks for a real source impedance.
     - medium
     - The fixture drives every logic pin through an sg13g2_buf_1 on vddd, its input from a PWL
       with 1 ns edges (0.19 ns from 10 to 90% on clk at fast, -40 C).
     - the tm and startup benches at every corner, and every other bench, with the buffers in
       the fixture
   * - 17
     - CI time: 2,371 s on 8 cores, with tm at 6,800 CPU-seconds (three operating-point
       transients of 10 us a point) and 990 CPU-seconds of ac samples that never converged.
     - medium
     - The tm bench takes one operating point a point and switches the bands inside one
       transient; the operating point's transient runs 4 us in place of 10; no sample runs
       without a figure.
     - .ci/run prints its elapsed time and each bench's time. On a clean clone of d8f2090 the
       whole of CI took 1663 s on 8 cores (tm 3,981 CPU-seconds, ac 1,657, hd3 1,143, the
       faults 405 s, bound by the planted capbank fault's model bench on the two cores that
       signoff gives each of three faults). A run of 9416eeb, the same circuit, took 1846 s
       while other simulations shared the machine.
   * - 18
     - CI time of the trim. A search of six codes with a transistor test-mode run at each costs
       about 460 CPU-seconds a band and a point, which at the grid's twelve points would add about
       2,000 s on 8 cores to a CI already near 30 minutes.
     - high
     - The trim bench in CI runs the transistors' test mode once, at the reset code, takes each
       code that the logic visits at f_osc times C(reset)/C(code) from the trim bank's own sizes,
       lets the RTL choose the codes in Icarus, and ends with the transistors' .ac at each band's
       final code. It runs at each corner's worst untrimmed point only. The transistors at every
       visited code are ``make trim``.
     - rows fc_trim and fc_trim_fast in every band; .ci/run prints its elapsed time and each
       bench's time (the trim bench took 951 CPU-seconds in the clean-clone CI run of 23c21c9,
       whose whole run took 1692 s, after every whole-filter bench came to find its operating
       points at reltol 1e-3 in 10 ns steps for 3 us; the run of 2eb3018, with the
       configuration's 1e-4, 5 ns and 4 us, took 2650 s); the record "Self-trim on the
       transistors" from ``make trim``
   * - 19
     - No frequency reference. The target counts assume one clk frequency while clk may run up
       to 50 MHz. Targets for 50 MHz with clk at 20 MHz read every trial as fast, drive the code
       to full scale and leave the cut-off about 20% low at tt with trimmed high.
     - high
     - clk is 20 MHz from the receiver's crystal reference, within 0.1%, during a trim (pins and
       datasheet). Every count has a window of T/1.25 to T/0.75 around its band's target T, and
       a count outside it ends the trim with every code at mid-scale and trimmed low. An error
       of the clock inside the window cannot be told from an error of the filter, and the
       logic bench checks that this is what happens.
     - logic bench: clk 20% fast and 20% slow, with filter errors that keep the counts inside
       the window and with ones that take them outside it, and each band's window checked about
       2.5% beyond both ends
   * - 20
     - Trim without an oscillation. The sequencer's clear idled it whenever test was low, which
       is the cal condition, and an oscillator that never starts gave a count that never ends,
       leaving n2 and x5 shorted with the negative-resistance cell on. Power-down during a trim
       takes vt to vss with the same result.
     - high
     - The sequencer's clear is rst_n low, or test and the trim both idle. rst_n low or test
       raised during a trim ends it with every code at mid-scale and trimmed low, and the
       sequencer's own order turns the cell off before the switches open. Every count stops at
       T/0.75, and the waits for the oscillator's start and each settling time out after 441
       cycles. The power-down part waits for the power-down mode, which is not built yet.
     - logic bench: rst_n low and test raised during a trim, an oscillator that never starts,
       cal during test mode; the power-down case stands in signoff/pending until that mode
       is built
   * - 21
     - Bank sized on the 8.5 MHz node. A bank of 0.44 of the 8.5 MHz node is only 0.39 of the
       7.5 MHz node, so the 7.5 MHz range is about ±19%, short of a crossing sample. One code
       also corrects a different fraction of each band's node, and a code trimmed at 7.5 MHz
       errs by about 3% at 8.5 MHz.
     - medium
     - One trim unit is 0.46/127 of the 7.5 MHz node on every node, so each node spans 0.771 to
       1.225 of its reset-code value at 7.5 MHz (x3's bank at tt) and more in the other bands.
       One cal trims all three bands and holds a code for each, and bw selects it.
     - rows fc_trim and fc_trim_fast in every band; ``make trim`` at the crossings and the
       mismatch samples; logic bench: a change of bw after a trim
   * - 22
     - Truncating search. One count a bit keeps the last code that passed, so the error is
       one-sided and up to a whole step, and a fixed step moves the cut-off by step/k at the
       node scale k.
     - medium
     - The target of every band carries half a code step (2.4 counts) so the search rounds to
       the nearest code. A count spans 256 oscillator periods, 1,167 to 1,323 clk cycles at the
       targets, and the code has 7 bits, whose steps measure 0.29 to 0.55% of the node.
     - logic bench: known answers at untrimmed errors of -22, -10, 0, +10 and +22% in every
       band, in both orders; rows fc_trim and fc_trim_fast
   * - 28
     - The stab bench took the voltage injection alone; the full loop gain read 42.4 deg at fast,
       -40 C, 3.6 V.
     - medium
     - Double injection; second stage at 60 uA, RZ 4.5 k, input pair's wells on vdd.
     - row tuning_pm; the loop-gain tests

The crossings of finding 1 and 2 (slow transistors with fast passives and the reverse, at -40
and 85 C, at 3.0 and 3.6 V, with the ac bench's five mismatch samples) are a make target,
``make crossings``, which writes its figures and the runs that made them to the record
"Crossings of transistor and passive corners". It is not part of CI.
