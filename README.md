# aaf: baseband anti-aliasing filter for a broadcast-TV receiver

aaf is the anti-aliasing filter of one I/Q channel of a broadcast-TV receiver on IHP SG13G2. It is
a sixth-order Gm-C Butterworth lowpass, a simulation of the doubly terminated LC ladder Rs, L1, C2,
L3, C4, L5, C6, RL, built from one transconductor unit: Nauta's six-inverter cell in sg13_hv devices.
The cut-off is 7.5, 8.0 or 8.5 MHz, selected by the pins bw[1:0], and it is untrimmed. A replica loop
holds every unit's transconductance at 1/R of an on-chip rppd and rsil resistor by moving the
inverters' shared supply rail vt, so the cut-off follows the RC product of that resistor and the
node capacitors. A quarter of each node capacitor is PMOS gate capacitance, whose oxide corner
moves against the MIM's, which keeps the untrimmed spread inside 20%. The gyrator core is drawn in
KLayout (layout/gyrator.py), and the whole-filter benches simulate it as extracted.

In test mode the middle inductor and its shunt capacitor become a resonator at fc/1.943, a
negative-resistance cell keeps it oscillating, and a buffer drives the frequency to the tester on
tout.

```
            bw[1:0] test clk rst_n (vddd)
                 |
            +----------+   sel_a sel_b iso neg_en kick osc_en   +-----------+
            | aaf_ctrl |---------------------------------------->| lvlshift  |--> banks, switches
            +----------+                                        +-----------+
  inp --+   +-----------------------------------------------------------+   +-- outp
        +-->| Rs-L1 --- C2 --- L3 (gyrator) --- C4 --- L5 (gyrator) --- C6-RL|-->+
  inn --+   +-----------------------------------------------------------+   +-- outn
                                 | n4                          all units on vt
                           negr, testbuf --> tout
  +------+   +--------+   +---------+   +------+
  | bias |-->| replica|-->| tuneamp |-->| pass |--> vt        vcmref --> vcm
  +------+   +--------+   +---------+   +------+
```

## Results

Every figure comes from the schematic (every analog block at transistor level with estimated wire
loads, the control logic as its synthesised standard-cell netlist at transistor level), none from
an extracted layout or the model. They were made by `signoff run signoff/aaf.toml` of this
revision over its whole grid (tt, slow and fast corners at 3.0 and 3.6 V, -40 and 85 C, and tt at
27 C), run through `.ci/run` on a clean clone. The test-mode figures, which that run's table leaves
out because one point has none, are taken from the per-point results of the same bench.

| figure | limit | result | worst case |
|---|---|---|---|
| cut-off error at typical process, every band, 3.0 and 3.6 V, -40 to 85 C | within 6% | -0.42 to +0.02% | tt, 85 C, 3.6 V |
| cut-off error at every corner | within 20% | -13.8 to +16.4% | slow at 85 C (low), fast at 85 C (high) |
| cut-off drift from -40 to 85 C, typical process | at most 5% | 0.23 to 0.28% | 7.5 MHz, 3.6 V |
| attenuation at twice the measured cut-off | at least 30 dB | 35.7 to 36.4 dB | slow, 85 C |
| HD3, 200 mVpp differential at 2 MHz, 8.5 MHz selected | at most -40 dBc (stretch -46) | -59.4 to -52.7 dBc | slow, -40 C, 3.0 V |
| HD3 with mismatch, 5 fixed seeds a corner | at most -40 dBc | -59.5 to -52.2 dBc | slow |
| test-mode error, f_osc times 1.9430 against the measured cut-off | within 3% | +0.03 to +0.42% on 11 of 12 corner points | slow, -40 C; the fast, -40 C, 3.0 V run stops (pending) |
| test-mode amplitude, grown from the kick | at least 50 mV | 257 to 315 mV on 11 of 12 points | slow, -40 C, 3.0 V |
| integrated output noise, 10 Hz to 8 MHz | at most 400 uVrms | 125 to 153 uVrms | slow, 85 C |
| power, both supplies, typical process | at most 23 mW | 9.0 to 17.5 mW | 85 C, 3.6 V |
| tuning rail settled within 1%, from the start of a 10 us ramp | at most 50 us | 10.1 to 10.9 us | slow, 85 C |
| tuning-loop phase margin, filter as load | at least 45 deg | 83.5 to 86.9 deg | fast, -40 C |
| common-mode settling to 1 mV, slowest state node | at most 500 ns | 159 to 426 ns | slow, 85 C |
| model, logic bench, logic flow rows | | not built yet (pending) | |

## Use

```
make        # netlist the cells, synthesise the logic, run the typical-corner benches
make test   # the measurement code's tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs what the build uses and calls `make test`. The project needs the `signoff`
sign-off tool on the PATH, with ngspice, xschem and Yosys, and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, which lists every row not met and every
part not built yet with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells, xschem schematics and symbols |
| netlist | aaf_core (the ladder) and aaf_top, hand-written SPICE |
| rtl, syn | aaf_ctrl in SystemVerilog and its synthesis to the kit's cells |
| benches | the ngspice testbenches, their fixture and post script |
| aafmeas | measurement code used by the benches (cut-off, HD3, settling, oscillation) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review, failure notes |
