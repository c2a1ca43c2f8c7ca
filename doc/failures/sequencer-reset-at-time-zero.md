# Sequencer unknown after power-up in Icarus

The sequencer's clear (rst_n and test) was first a continuous assignment. In Icarus a clear that was
already low at time zero produced no event, so the flops stayed unknown until the first clock.

Fix: the clear is formed in an always_comb block, which Icarus evaluates at time zero, and every flop
takes it as its asynchronous reset. The same netlist clears at transistor level with no clock.
