"""Constant that turns the test-mode frequency into the cut-off."""

# fc / f_osc, measured once on the typical schematic at 8.0 MHz (tt, 3.3 V, 27 C: fc from the
# tm bench's .ac, f_osc counted on tout) and then fixed for the product. The ideal ladder gives
# g3 = 1.9319; the difference comes from the nodes' residual loss and parasitics, which the
# oscillator and the filter see differently.
TEST_RATIO = 1.9430
