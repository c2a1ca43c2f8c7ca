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

In test mode the middle inductor and its shunt capacitor become a resonator at fc/1.937, a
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

Every figure comes from the schematic with the gyrator core extracted: the two gyrators (L3 and
L5) from their drawn layout, every other analog block at transistor level with estimated wire
loads, and the control logic as its synthesised standard-cell netlist at transistor level. None
comes from the model. They were made by `signoff run signoff/aaf.toml` of dabe416 (the circuit and benches of this
revision), run through `.ci/run` on a clean clone (SIGNOFF OPEN, every open row in `signoff/pending`; 1482 s elapsed on 8
cores, about 11,000 CPU-seconds of benches), over its whole grid (tt, slow and fast corners at 3.0 and 3.6 V, -40 and 85 C, and tt at 27 C), with five
fixed-seed mismatch samples at each corner for the rows that say so. The datasheet gives the
conditions, and "Crossings of transistor and passive corners" the crossings.

<!-- characteristics: begin -->

| figure | limit | result | worst case |
|---|---|---|---|
| cut-off error at typical process, every band, 3.0 and 3.6 V, -40 to 85 C | within 6% | -1.92 to -1.46% | tt, -40 C, 3.6 V |
| cut-off error at every corner | within 20% | -15.0 to +14.8% | slow, -40 C, 3.6 V |
| cut-off error with mismatch, every corner | within 20% | -16.6 to +14.8% on 13 of 15 samples | slow; two fast samples give no figure (pending) |
| cut-off drift from -40 to 85 C, typical process | at most 5% | 0.35 to 0.37% | 8.5 MHz, 3.6 V |
| attenuation at twice the measured cut-off | at least 30 dB | 35.7 to 36.3 dB | slow, 85 C |
| HD3, 200 mVpp differential at 2 MHz, 8.5 MHz selected | at most -40 dBc (stretch -46) | -68.4 to -58.3 dBc | slow, -40 C, 3.0 V |
| HD3 with mismatch | at most -40 dBc | -72.7 to -56.8 dBc on 13 of 15 samples | slow; two fast samples give no figure (pending) |
| test-mode error, f_osc times 1.9374 against the measured cut-off | within 3% | -0.48 to +0.19% on 11 of 12 corner points | fast, -40 C, 3.6 V; fast, -40 C, 3.0 V gives no figure (pending) |
| test-mode amplitude, grown from the kick | at least 50 mV | 240 to 300 mV on 11 of 12 points | slow, -40 C, 3.0 V |
| integrated output noise, 10 Hz to 8 MHz | at most 400 uVrms | 124 to 153 uVrms | slow, 85 C |
| power, both supplies, typical process | at most 23 mW | 10.8 to 20.7 mW | 85 C, 3.6 V |
| tuning rail settled within 1%, from the start of a 10 us ramp | at most 50 us | 6.9 to 9.7 us | slow, 85 C |
| tuning-loop phase margin, filter as load | at least 45 deg | 64.0 to 79.4 deg | fast, -40 C, 3.0 V |
| common-mode settling to 1 mV, slowest state node | at most 500 ns | 56 to 88 ns | slow, -40 C, 3.0 V |
| gyrator resonance against 8.5 MHz / 1.9319 (`signoff run signoff/gyrator.toml`) | as locked | SIGNOFF PASS | extracted layout |
| model, logic bench, logic flow rows | | not built yet (pending) | |

<!-- characteristics: end -->

## Use

```
make        # netlist the cells, synthesise the logic, run the typical-corner benches
make test   # the measurement code's tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs what the build uses and calls `make test`, then prints the elapsed time and the
time of each bench. Longer runs are make targets whose results are recorded: `make crossings`
(the crossings of transistor and passive corners), `make model-records` (HD3 against amplitude
and the group delay, from the model) and `make tuning-mismatch`. `make logic` runs the control
logic's testbench and reset test, and `make flow` its stock OpenROAD flow. The project needs the
`signoff` sign-off tool on the PATH, with ngspice, xschem, Yosys, OpenVAF, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the KLayout Python module, and the
IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, which lists every row not met and every
part not built yet with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells, xschem schematics and symbols |
| netlist | aaf_core (the ladder) and aaf_top, hand-written SPICE |
| rtl, syn | aaf_ctrl in SystemVerilog and its synthesis to the kit's cells |
| flow | the stock OpenROAD flow's configuration for aaf_ctrl and the script that runs it |
| model | the Verilog-A model of the ladder |
| benches | the ngspice testbenches, their fixture and post script, and the model bench |
| aafmeas | measurement code used by the benches (cut-off, HD3, settling, oscillation) and the tester's count of tout turned into the cut-off (`python3 -m aafmeas --help`) |
| layout | the gyrator core's KLayout script, its plot and the rule measurements (LU.b, wide-metal spacing) |
| signoff | the sign-off configurations (aaf, gyrator), the locked limits and the pending list |
| crossings | the configuration of the crossings of transistor and passive corners |
| scripts | cell netlisting, the characteristics tables, the response, test-mode and HD3 plots and the crossings record (generators of committed files) |
| tests | the measurement and rule tests with their cases, the logic's testbench and reset test (tests/logic), and the planted faults |
| doc | datasheet, design review, crossings record, failure notes |
