# aaf: baseband anti-aliasing filter for a broadcast-TV receiver

aaf is the anti-aliasing filter of one I/Q channel of a broadcast-TV receiver on IHP SG13G2. It is
a sixth-order Gm-C Butterworth lowpass, a simulation of the doubly terminated LC ladder Rs, L1, C2,
L3, C4, L5, C6, RL, built from one transconductor unit: Nauta's six-inverter cell in sg13_hv devices.
The cut-off is 7.5, 8.0 or 8.5 MHz, selected by the pins bw[1:0]. A replica loop holds every unit's
transconductance at 1/R of an on-chip rppd and rsil resistor by moving the inverters' shared supply
rail vt, so the cut-off follows the RC product of that resistor and the node capacitors, which are
all MIM. The resistor's short rppd segments, whose contact heads carry a negative tempco and no
sheet corner, narrow the untrimmed spread enough to stay inside 20%. A self-trim, started by the
pin cal at power-up, then searches a 7-bit trim code of every node's capacitor bank from the
test-mode oscillator's count against the 20 MHz clock and takes the cut-off within 3% in each
band. The gyrator core is drawn in KLayout (layout/gyrator.py), and the whole-filter benches
simulate it as extracted.

In test mode the middle inductor and its shunt capacitor become a resonator at fc/1.937, a
negative-resistance cell keeps it oscillating, and a buffer drives the frequency to the tester on
tout. The self-trim runs the same oscillator with test low and counts it through a down shifter.

```
      bw[1:0] test cal clk rst_n (vddd)      trimmed
                 |                              ^
            +----------------------------------+   sel_a sel_b iso neg_en    +-----------+
            | aaf_ctrl: sequencer, self-trim   |------------------------------>| lvlshift  |--> banks,
            +----------------------------------+   kick osc_en code[6:0]     +-----------+    switches
                 ^ osc (vddd)
                 +------------------------------- downshift <------------------------+
  inp --+   +------------------------------------------------------------+   +-- outp |
        +-->| Rs-L1 --- C2 --- L3 (gyrator) --- C4 --- L5 (gyrator) --- C6-RL |-->+      |
  inn --+   +------------------------------------------------------------+   +-- outn |
                                 | n4                          all units on vt        |
                           negr, testbuf --> tout ------------------------------------+
  +------+   +--------+   +---------+   +------+
  | bias |-->| replica|-->| tuneamp |-->| pass |--> vt        vcmref --> vcm
  +------+   +--------+   +---------+   +------+
```

## Results

The figures come from the schematic with the gyrator core extracted: the two gyrators (L3 and L5)
from their drawn layout, every other analog block at transistor level with estimated wire loads,
and the control logic's sequencer as its synthesised standard-cell netlist at transistor level, its
pins and the trim logic's outputs (held at the reset code) driven by kit buffers. The model rows
compare the Verilog-A model's cut-off with those transistors, and the logic rows come from the
logic's testbench and its stock OpenROAD flow. The table below is from `signoff run
signoff/aaf.toml` of 9ba3826, run whole on an 8-core machine: SIGNOFF PASS, with every row met at
every point and every mismatch sample, all four of its planted faults caught, and `signoff run
signoff/gyrator.toml` at SIGNOFF PASS with the fifth. The untrimmed rows are taken at the trim's
reset code, and the fc_trim rows after a trim at each corner's worst untrimmed point. On that
machine the specification's runs took 3571 s and the faults 550 s. The clean-clone CI runs of
c6be8f8 and 44b9083, the same circuit, ended in SIGNOFF PASS on both configurations and took 3354 s
and 2581 s in all, over the 30 minutes aimed at (that of 23c21c9 took 1692 s). `signoff/pending`
holds the margin that the corners leave for mismatch, the two mismatch samples of `make trim` that
gave no figure, the power-down mode, the drawn capacitor bank and the drawn resistor cell, which
are not built yet, and CI's time. The datasheet gives the conditions, the margins and the records
that are not part of CI.

<!-- characteristics: begin -->

| row | parameter | limit | min | typ | max | view | met |
|---|---|---|---|---|---|---|---|
| `fc_typ_7p5` | cut-off error, 7.5 MHz selected, typical process | -6 to 6% | -2.62% | -2.46% | -2.25% | schematic | met |
| `fc_typ_8p0` | cut-off error, 8.0 MHz selected, typical process | -6 to 6% | -2.60% | -2.45% | -2.24% | schematic | met |
| `fc_typ_8p5` | cut-off error, 8.5 MHz selected, typical process | -6 to 6% | -2.64% | -2.48% | -2.25% | schematic | met |
| `fc_7p5` | cut-off error, 7.5 MHz selected | -20 to 20% | -18.0% | -2.51% | 17.6% | schematic | met |
| `fc_8p0` | cut-off error, 8.0 MHz selected | -20 to 20% | -18.0% | -2.49% | 17.6% | schematic | met |
| `fc_8p5` | cut-off error, 8.5 MHz selected | -20 to 20% | -18.0% | -2.53% | 17.6% | schematic | met |
| `drift_7p5` | cut-off drift from -40 to 85 C, 7.5 MHz selected | at most 5% | 0.316% | 0.325% | 0.333% | schematic | met |
| `drift_8p0` | cut-off drift from -40 to 85 C, 8.0 MHz selected | at most 5% | 0.306% | 0.314% | 0.322% | schematic | met |
| `drift_8p5` | cut-off drift from -40 to 85 C, 8.5 MHz selected | at most 5% | 0.332% | 0.340% | 0.349% | schematic | met |
| `atten_7p5` | attenuation at twice the measured cut-off, 7.5 MHz selected | at least 30 dB | 35.6 dB | 35.9 dB | 36.2 dB | schematic | met |
| `atten_8p0` | attenuation at twice the measured cut-off, 8.0 MHz selected | at least 30 dB | 35.6 dB | 35.9 dB | 36.2 dB | schematic | met |
| `atten_8p5` | attenuation at twice the measured cut-off, 8.5 MHz selected | at least 30 dB | 35.7 dB | 36.0 dB | 36.3 dB | schematic | met |
| `hd3` | third harmonic, 200 mVpp differential at 2 MHz | at most -40 dBc | -69.0 dBc | -64.2 dBc | -59.9 dBc | schematic | met |
| `hd3_mismatch` | third harmonic with mismatch, fixed seeds, every sample | at most -40 dBc | -70.7 dBc | -70.1 dBc | -59.0 dBc | schematic | met |
| `hd3_stretch` | stretch goal for the third harmonic | at most -46 dBc | -69.0 dBc | -64.2 dBc | -59.9 dBc | schematic | met (stretch) |
| `testmode_7p5` | test-mode estimate of the cut-off against the measured one, 7.5 MHz selected | -3 to 3% | -0.332% | 0.0307% | 0.265% | schematic | met |
| `testmode_8p0` | test-mode estimate of the cut-off against the measured one, 8.0 MHz selected | -3 to 3% | -0.451% | -0.0336% | 0.314% | schematic | met |
| `testmode_8p5` | test-mode estimate of the cut-off against the measured one, 8.5 MHz selected | -3 to 3% | -0.632% | -0.203% | 0.0735% | schematic | met |
| `noise_7p5` | integrated output noise, 10 Hz to 8 MHz, 7.5 MHz selected | at most 400 uVrms | 125 uVrms | 139 uVrms | 153 uVrms | schematic | met |
| `noise_8p0` | integrated output noise, 10 Hz to 8 MHz, 8.0 MHz selected | at most 400 uVrms | 124 uVrms | 139 uVrms | 153 uVrms | schematic | met |
| `noise_8p5` | integrated output noise, 10 Hz to 8 MHz, 8.5 MHz selected | at most 400 uVrms | 124 uVrms | 138 uVrms | 153 uVrms | schematic | met |
| `power` | supply power in normal mode, both supplies | at most 23 mW | 10.9 mW | 15.2 mW | 20.9 mW | schematic | met |
| `startup` | start of the supply ramp to the tuning rail staying within 1% of its final value | at most 50 us | 6.77 us | 8.25 us | 9.84 us | schematic | met |
| `osc_start` | test-mode oscillation amplitude, differential peak, over the last microsecond | at least 50 mV | 241 mV | 279 mV | 301 mV | schematic | met |
| `tuning_pm` | phase margin of the tuning loop with the filter as its load | at least 45 deg | 59.7 deg | 69.5 deg | 77.2 deg | schematic | met |
| `cm_settle` | output common mode within 1 mV of final value after a 100 mV input common-mode step | at most 500 ns | 27.2 ns | 50.4 ns | 89.4 ns | schematic | met |
| `model_7p5` | Verilog-A model cut-off against the transistors, 7.5 MHz selected | -3 to 3% | -0.539% | -0.337% | -0.192% | model | met |
| `model_8p0` | Verilog-A model cut-off against the transistors, 8.0 MHz selected | -3 to 3% | -0.583% | -0.404% | -0.232% | model | met |
| `model_8p5` | Verilog-A model cut-off against the transistors, 8.5 MHz selected | -3 to 3% | -0.664% | -0.446% | -0.262% | model | met |
| `logic_bench` | failed checks and unknown outputs in the logic bench and its reset test | at most 0 | 0 | 0 | 0 | RTL and gate netlist | met |
| `logic_setup` | worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 13.4 ns | 13.4 ns | 13.4 ns | routed, stock flow | met |
| `logic_hold` | worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.119 ns | 0.119 ns | 0.119 ns | routed, stock flow | met |
| `logic_route` | violations left after detailed routing | at most 0 | 0 | 0 | 0 | routed, stock flow | met |
| `fc_trim_7p5` | cut-off error after the self-trim, 7.5 MHz selected, worst untrimmed point | -3 to 3% | -0.127% | -0.127% | 0.0357% | schematic | met |
| `fc_trim_fast_7p5` | cut-off error after the self-trim, 7.5 MHz selected, worst untrimmed point | -3 to 3% | 0.0861% |  | 0.0861% | schematic | met |
| `fc_trim_8p0` | cut-off error after the self-trim, 8.0 MHz selected, worst untrimmed point | -3 to 3% | 0.0577% | 0.0577% | 0.138% | schematic | met |
| `fc_trim_fast_8p0` | cut-off error after the self-trim, 8.0 MHz selected, worst untrimmed point | -3 to 3% | 0.372% |  | 0.372% | schematic | met |
| `fc_trim_8p5` | cut-off error after the self-trim, 8.5 MHz selected, worst untrimmed point | -3 to 3% | 0.0572% | 0.233% | 0.233% | schematic | met |
| `fc_trim_fast_8p5` | cut-off error after the self-trim, 8.5 MHz selected, worst untrimmed point | -3 to 3% | 0.494% |  | 0.494% | schematic | met |
| `trim_step_min` | smallest step of the trim code, in % of the node (monotonic code) | at least 0% | 0.288% | 0.288% | 0.290% | schematic | met |
| `trim_step_min_fast` | smallest step of the trim code, in % of the node (monotonic code) | at least 0% | 0.285% |  | 0.285% | schematic | met |
| `trim_step_max` | largest step of the trim code, in % of the node | at most 0.8% | 0.552% | 0.552% | 0.555% | schematic | met |
| `trim_step_max_fast` | largest step of the trim code, in % of the node | at most 0.8% | 0.548% |  | 0.548% | schematic | met |
| `testmode_load_7p5` | test-mode estimate against the measured cut-off at 0.9 and 1.1 pF load, 7.5 MHz selected | -3 to 3% | -0.253% | -0.115% | 0.358% | schematic | met |
| `testmode_load_8p0` | test-mode estimate against the measured cut-off at 0.9 and 1.1 pF load, 8.0 MHz selected | -3 to 3% | -0.372% | -0.152% | 0.370% | schematic | met |
| `testmode_load_8p5` | test-mode estimate against the measured cut-off at 0.9 and 1.1 pF load, 8.5 MHz selected | -3 to 3% | -0.589% | -0.373% | 0.200% | schematic | met |
| `fc_mismatch_7p5` | cut-off error with mismatch, 7.5 MHz selected, every sample | -20 to 20% | -18.9% | -2.78% | 17.7% | schematic | met |
| `fc_typ_mismatch_7p5` | cut-off error with mismatch at typical process, 7.5 MHz selected, every sample | -6 to 6% | -3.47% | -2.78% | -2.09% | schematic | met |
| `fc_mismatch_8p0` | cut-off error with mismatch, 8.0 MHz selected, every sample | -20 to 20% | -18.9% | -2.77% | 17.7% | schematic | met |
| `fc_typ_mismatch_8p0` | cut-off error with mismatch at typical process, 8.0 MHz selected, every sample | -6 to 6% | -3.49% | -2.77% | -2.08% | schematic | met |
| `fc_mismatch_8p5` | cut-off error with mismatch, 8.5 MHz selected, every sample | -20 to 20% | -18.9% | -2.82% | 17.7% | schematic | met |
| `fc_typ_mismatch_8p5` | cut-off error with mismatch at typical process, 8.5 MHz selected, every sample | -6 to 6% | -3.49% | -2.82% | -2.08% | schematic | met |
| `fc_cm_offset_7p5` | cut-off error with the input common mode 100 mV off vcm, 7.5 MHz selected | -20 to 20% | -17.9% | -2.27% | 17.7% | schematic | met |
| `fc_typ_cm_offset_7p5` | cut-off error with the input common mode 100 mV off vcm at typical process, 7.5 MHz selected | -6 to 6% | -2.33% | -2.27% | -2.21% | schematic | met |
| `fc_cm_offset_8p0` | cut-off error with the input common mode 100 mV off vcm, 8.0 MHz selected | -20 to 20% | -17.9% | -2.26% | 17.6% | schematic | met |
| `fc_typ_cm_offset_8p0` | cut-off error with the input common mode 100 mV off vcm at typical process, 8.0 MHz selected | -6 to 6% | -2.32% | -2.26% | -2.20% | schematic | met |
| `fc_cm_offset_8p5` | cut-off error with the input common mode 100 mV off vcm, 8.5 MHz selected | -20 to 20% | -17.9% | -2.27% | 17.6% | schematic | met |
| `fc_typ_cm_offset_8p5` | cut-off error with the input common mode 100 mV off vcm at typical process, 8.5 MHz selected | -6 to 6% | -2.34% | -2.27% | -2.21% | schematic | met |
| `fc_load_7p5` | cut-off error at 0.9 and 1.1 pF load, 7.5 MHz selected | -20 to 20% | -17.9% | -2.27% | 17.8% | schematic | met |
| `fc_typ_load_7p5` | cut-off error at 0.9 and 1.1 pF load at typical process, 7.5 MHz selected | -6 to 6% | -2.40% | -2.27% | -2.14% | schematic | met |
| `fc_load_8p0` | cut-off error at 0.9 and 1.1 pF load, 8.0 MHz selected | -20 to 20% | -17.9% | -2.26% | 17.8% | schematic | met |
| `fc_typ_load_8p0` | cut-off error at 0.9 and 1.1 pF load at typical process, 8.0 MHz selected | -6 to 6% | -2.39% | -2.26% | -2.13% | schematic | met |
| `fc_load_8p5` | cut-off error at 0.9 and 1.1 pF load, 8.5 MHz selected | -20 to 20% | -17.9% | -2.27% | 17.7% | schematic | met |
| `fc_typ_load_8p5` | cut-off error at 0.9 and 1.1 pF load at typical process, 8.5 MHz selected | -6 to 6% | -2.42% | -2.27% | -2.12% | schematic | met |

The table is written by `scripts/characteristics.py` from spec/values.csv and report.json of one sign-off run (local run of 9ba3826).
The last column is signoff's verdict on the row, and a row that stands in signoff/pending says so.
signoff writes no value for a row where some point gave no figure, so such a row reads "none written".
Minimum and maximum are over every point of the row. Typical is the row's point at tt,
27 C and 3.3 V, or the median of its tt points where it has no such point.
The view is schematic where at least one cell ran from its schematic netlist, and extracted
layout where every cell ran from its extracted layout.

<!-- characteristics: end -->

## Use

```
make        # netlist the cells, synthesise the logic, run the typical-corner benches
make test   # the measurement code's tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs what the build uses and calls `make test`, then prints the elapsed time and the
time of each bench. Longer runs are make targets whose results are recorded: `make crossings`
(the crossings of transistor and passive corners), `make model-records` (HD3 against amplitude
and the group delay, from the model), `make tuning-mismatch`, `make trim` (the self-trim with
the transistors at every code that the logic visits, at the corners, the crossings and five
mismatch samples, recorded in doc/trim.md) and `make trim-curve` (the cut-off against the trim
code, for the datasheet's plot). `make logic` runs the control
logic's testbench and reset test, `make flow` its stock OpenROAD flow, and `make datasheet
RUN="name"` writes the characteristics tables and the response and test-mode plots from a finished
sign-off run. The project needs the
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
| aafmeas | measurement code used by the benches (cut-off, HD3, settling, oscillation, loop gain and margins) and the tester's count of tout turned into the cut-off (`python3 -m aafmeas --help`) |
| layout | the gyrator core's KLayout script, its plot and the rule measurements (LU.b, wide-metal spacing) |
| signoff | the sign-off configurations (aaf, gyrator), the locked limits and the pending list |
| crossings | the configuration of the crossings of transistor and passive corners |
| scripts | cell netlisting, the characteristics tables, the response, test-mode and HD3 plots and the crossings record (generators of committed files) |
| tests | the measurement and rule tests with their cases, the logic's testbench and reset test (tests/logic), and the planted faults |
| doc | datasheet, design review, crossings record, failure notes |
