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
