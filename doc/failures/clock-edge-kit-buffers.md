# Test-mode run stops on a clock edge with kit buffers on the logic pins

With every logic pin driven by an sg13g2_buf_1 (the fixture, in place of ideal sources with 1 ns
edges), the tm bench stopped with "timestep too small" at five of its 18 points (fast at 85 C and
both supplies, fast with 0.9 and 1.1 pF, tt at -40 C and 3.0 V), each 0.37 to 0.39 ns into the
clock edge at 100 ns, before any flop had switched (`signoff sim signoff/aaf.toml tm`). The node
that ngspice named was a static node of a buffer (xbuftest.net1) or vcm, neither of them moving.

Cause, as far as it was found: a copy of the failing run at tt, -40 C, 3.0 V that saved every node
shows, at the last accepted point, the inner stack nodes of every dfrbpq flop (between two series
transistors of its clocked inverters) at 0.16, 0.44, 0.73 and 0.83 V and one at 1.38 V, above the
1.2 V supply: they float in that phase of the clock with nothing but junction leakage and the 0.1
nS that the configuration's rshunt then put on every node. On copies of the failing run at fast,
85 C, 3.6 V, the clock pin from an ideal source, the buffers' input edges at 3 ns, an sg13g2_buf_2
on the clock, and 1 nS on every node each ran through; 20 fF of wire on clk, rst_n and test moved
the stop to the clock's falling edge at 125 ns.

Fix: 1 nS from every node to ground (the configuration's rshunt, 2.5e-6 of a unit's gm), so that
the floating nodes have a conductance the solver can work with. With it no run stops on a clock
edge at any of the 18 points. The flops are the kit's cells, whose stack nodes the design cannot
change.

The stop came back with the trim bank. The clean-clone CI run of b9cd2e7 stopped the tm bench at
fast, -40 C, 3.6 V at 100.27 ns, 0.27 ns into the clock edge at 100 ns, with "trouble with node
vcm". Every node of a copy of that run was saved up to the stop: none moved by more than a few
millivolts over its last four points, the clock buffer's input had risen 0.36 V, and the flops'
stack nodes sat at -2.8 mV and 0.52 V as before. The same circuit with 15 fF in place of 20 fF of
wire on each bank's node bus ran through, so the stop is numerical and moves with any small change
of the circuit. On copies of the run, 10 nS on every node moved the stop to the edge at 50 ns
(xbuftest.net1), and the fixture without the load on osc kept it at 100 ns (xbuftest.net1). The
buffers' input edges at 2 ns, or the truncation-error factor at 1 from the start of the transient
in place of 7 until 450 ns, each ran through to 450 ns. The factor at 1 from 40 ns on (the
operating point's transient keeps 7, because with 1 it failed at -40 C and 3.0 V) then stopped the
first 450 ns at tt with 0.9 and 1.1 pF at the clock edge at 350 ns, while the 2 ns input edges
took all 18 points of the grid through the first 450 ns. The tm deck (and make trim's trim_tm
deck) now gives the kit buffers' inputs 2 ns edges. The pins still carry the buffers' own edges,
and the other benches keep 1 ns.

With the 2 ns edges, two of the five fixed-seed mismatch samples of `make trim-slow-mismatch` of
7a97afc still stopped in a trim-mode transient on a clock edge (375.6 ns, xbuftest.net1, and
100.9 ns, vcm). They were recorded as failures and stood in the pending list.

The stop came back once more when every bench took its operating point at reltol 1e-3 and 10 ns
steps for 3 us, to shorten CI. The clean-clone CI run of ba4e28c, where the tm bench's transient
also started from such a point, stopped the tm run at tt, -40 C, 3.6 V at 200.50 ns, 0.50 ns into
the clock edge at 200 ns ("trouble with node xbuftest.net1"); its other 17 points and every other
run went through. A copy of the run that skips the three ac runs and sets the band pins as they
leave them stops at the same time, in 35 CPU-seconds. On copies of it, changing one setting from
the transient's start on: a node tolerance of 10 uV in place of 1 uV moved the stop to the clock
edge at 350 ns ("trouble with node vcm"); an absolute current tolerance of 100 pA in place of 1 pA
ran through to 450 ns; 50 Newton iterations a step in place of 10 and a relative pivot threshold
of 0.1 each stopped at the same point with the same iteration count, so ngspice may not take
those two up in a stopped run, and they say nothing. The absolute tolerance points to a current of
picoamperes that does not settle within its tolerance, in a step that moves no node by more than
millivolts. The device that carries it was not found: ngspice's message names a node only. The transient of the tm bench (and of make trim's
trim_tm deck) starts again from the operating point that the configuration sets (reltol 1e-4,
5 ns steps for 4 us), with which every one of the 18 points of the clean-clone CI run of 2eb3018
went through; only its three ac runs keep the cheaper point.

`make trim` of 6bfbb34, with the transient's operating point as the configuration sets it, still
stopped the trim-mode transients of mismatch samples 1 and 3 at the slow point on clock edges
(samples 1 at 151.5, 251.2 and 375.6 ns, sample 3 at 100.9 ns), as in `make trim-slow-mismatch`
of 7a97afc. A copy of sample 3's run at codes 64, 14 and 64 stops at 100.94 ns in about a minute.
All nodes saved up to the stop show the clock buffer's input at 0.51 V on its 2 ns ramp, the
buffer's inner node at 1.054 V just starting to fall, and the clock net with the internal gate
nodes of the nine flops' clock inputs pulled 0.14 mV below ground through the output stage's
gate-drain capacitance; no node has moved further than that, and nothing runs away. There every
node's tolerance is the 1 uV floor and every current's the 1 pA floor. From the first step after
the operating point, a node floor of 1 mV ran the copy through to 450 ns, and so did a current
floor of 100 pA; so did the current floor on sample 1's two failing runs and on the tm copy at
tt, -40 C, 3.6 V above. The stop is the convergence test failing at its floors on a net that
the clock edge holds at ground; no device's current was seen to diverge, and no single device was
found that carries the unsettled current, so the fix is a solver setting and not a change of the
circuit. The tm and trim_tm decks now settle currents to 100 pA from the first step after the
operating point (the node floor stays 1 uV). With it the tm bench's transient starts again from
the cheaper operating point (reltol 1e-3, 10 ns steps for 3 us), and all 18 points of the
clean-clone CI run of 23c21c9 ran through; make trim's trim_tm deck keeps the configuration's
operating point, with which copies of three of the four transients that had stopped ran through
their first 450 ns. `make trim` was not run whole again with it.

With the tuning amplifier's stronger second stage (failure note "Tuning-loop margin read high",
which lists the stops and the settings tried), the tm run stopped again on the clock's falling
edge at 125.9 ns at three slow points. Both decks now also take the truncation-error factor at 1
from the first step after the operating point, as the oscillation already did, with the 100 pA
current floor.
