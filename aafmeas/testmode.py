"""Constant that turns the test-mode frequency into the cut-off."""

# fc / f_osc on the typical schematic at 8.0 MHz (tt, 3.3 V, 27 C), fc from the tm bench's .ac
# and f_osc counted on tout, then fixed for the product. The oscillation was run to convergence
# for this: gear at reltol 1e-5 gave 1.9378 and the trapezoidal rule at reltol 1e-4 gave 1.9370.
# The ideal ladder gives g3 = 1.9319. The rest comes from the nodes' residual loss and
# parasitics, which the oscillator and the filter see differently.
TEST_RATIO = 1.9374
