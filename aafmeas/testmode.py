"""Constant that turns the test-mode frequency into the cut-off."""

# fc / f_osc. This is the ideal ladder's g3 = 1.9319, since L3 with C4 rings at fc/1.9319.
# The product uses the ratio measured once on the typical schematic at 8.0 MHz in its place.
TEST_RATIO = 1.9319
