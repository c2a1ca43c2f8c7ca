# Test buffer pulled the oscillator frequency

The first test buffer put full-gain inverters straight on n4. Their Miller capacitance changed with
the oscillation amplitude and moved the test-mode frequency by up to 0.4% between corners, a sixth of
the test-mode budget.

Fix: the first inverters on n4 copy the units' finger sizes and carry a same-size diode load, which
holds their gain near 1, and a later stage does the squaring. The block check then showed under 0.1%
of frequency shift with amplitude at every corner.
