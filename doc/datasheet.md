# aaf datasheet

aaf is a sixth-order Butterworth lowpass for the baseband of one I/Q channel of a broadcast-TV
receiver, in IHP SG13G2 with sg13_hv devices. Its cut-off is selected by bw[1:0]. It meets its
specification untrimmed, within 20% at every corner, and a self-trim at power-up takes it within
3%. A test mode turns part of the filter into an oscillator whose frequency, counted by the tester
and divided by a fixed ratio, gives the cut-off, and the self-trim counts the same oscillator
against clk.

## How it works

Each inductor of the LC ladder is a floating gyrator of Nauta transconductor units, and the source
and load resistors are units with their outputs tied to their inputs. A unit holds six inverters on
the tuning rail vt: two carry the signal, and four set each output's common mode at the inverters'
trip point. Every unit has G = 0.4 mS. A replica of the signal inverters sits in a loop that moves vt
until its gm equals 1/R_ref, with R_ref made of short rppd segments and a little rsil. The contact
heads of the segments have a negative tempco against the body's positive one. The replica has four
unit inverters on each side and a probe current of ten units, so that the inverters' offset moves
the cut-off little (see "Mismatch" below).

The node capacitors are floating MIM pairs with swapped plates, so both sides carry the same
bottom-plate load, and the units' own input and output capacitance is counted in each node. Two
banks of MIM, switched by NMOS devices to ground, lower the cut-off from 8.5 to 8.0 and 7.5 MHz.
The nodes are sized to put the typical cut-off about 2.2% low, midway between the crossings of
transistor and passive corners. An earlier revision took a quarter of each node from sg13_hv PMOS
gate capacitance; ngspice lost the operating point of some mismatch samples with it, and the
oxide's corner moves with the MIM's at the fast crossing, so the nodes are now all MIM (failure
note "Gate share removed from the node capacitors").

In test mode the control logic closes two switches that short nodes n2 and x5 differentially. The
middle inductor and its node capacitor then ring at about fc/1.937. A current-starved unit of reversed
polarity on n4 supplies negative conductance, a small current kick starts the oscillation, and a
buffer squares it on vt, shifts it to vdd through a PMOS current mirror and drives it onto tout.
The buffer draws no current in normal mode.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | logic supply |
| inp, inn | input | analog | differential input from a 500 ohm source a side, common mode within 100 mV of vcm |
| outp, outn | output | analog | differential output at vcm, 1 pF ±0.1 pF per side (the next stage is padded to it), no DC load |
| vcm | output | analog | the inverters' trip point, common-mode reference for the mixer's own loop, no DC load |
| bw[1:0] | input | vddd | 0: 7.5 MHz, 1: 8.0 MHz, 2 and 3: 8.5 MHz, static |
| test | input | vddd | test mode, asynchronous |
| clk, rst_n | input | vddd | clock (up to 50 MHz to enter test mode, 20 MHz within 0.1% during a trim) and reset, low while the supplies come up |
| cal | input | vddd | a rising edge starts a trim while rst_n is high and test is low |
| trimmed | output | vddd | high once every band's code is final, low after reset or a failed trim |
| tout | output | vdd | oscillation in test mode and during a trim, low otherwise, 10 pF load |

## Modes

| mode | rst_n | test | clk | what the filter does |
|---|---|---|---|---|
| normal | high | low | not needed | filters inp and inn onto outp and outn at the present codes, tout low |
| reset | low | either | not needed | as normal, with every band's code at mid-scale (64) and trimmed low |
| trim | high | low | 20 MHz | started by cal: the oscillator runs while each band's code is searched, about 1.5 ms |
| test | high | high | 8 rising edges, then free | L3 and C4 oscillate at the present codes and tout carries the oscillation |

The band decode is combinational, so bw[1:0] acts at once in every mode but trim, where the band
under trim is selected. The sequencer is cleared at once, with or without a clock, whenever rst_n
is low or neither test nor a trim is active, so the filter then returns to normal mode. Hold rst_n
low while the supplies come up. The trim's and the sequencer's flops have no defined state at
power-up, and without a reset they could start with the negative-resistance cell on.

With rst_n and test both high, the sequencer counts rising edges of clk:

| edge | event |
|---|---|
| 2 | the release has passed the two-flop synchroniser, and the isolation switches short n2 and x5 |
| 6 | the negative-resistance cell is enabled, and the kick is applied for 2 cycles |
| 8 | the tout buffer is enabled |

On a clear, the isolation switches open only after the negative-resistance cell is off.

## Test mode

The oscillator runs at fc/1.9374, so the tester's step is a count of tout over a gate time:

1. Set bw[1:0] to the band under test and raise rst_n and test.
2. Give clk at least 8 rising edges (up to 50 MHz), then stop it or leave it running.
3. Wait at least 1 us after the eighth edge, and 0.5 us after any change of bw[1:0]. The tm
   bench kicks the 8.0 MHz band, counts tout from 1.5 to 2.5 us, then changes the band pins
   with the oscillator running and counts each of the other bands over the last microsecond of
   its 1.5 us.
4. Count rising edges of tout over a gate time, for example 1 ms.
5. The cut-off is fc = count / gate x 1.9374. One edge in a 1 ms gate is 1.94 kHz of fc.
6. Lower test to return to normal mode.

The measurement package does step 5 and reports which band it assumes:

```
$ python3 -m aafmeas --count 4129 --gate-ms 1 --bw 1
count = 4129 rising edges of tout in 1 ms
f_osc = 4.1290 MHz
fc = 7.9995 MHz (f_osc x 1.9374, one edge is 1.94 kHz)
band = 8.0 MHz, bw 1 as given
deviation = -0.01% from 8.0 MHz
```

Without `--bw` (or `--nominal-mhz`) it compares fc with the nearest nominal and says that the band
is assumed. A count that is not a positive whole number, or a gate that is not a positive time, is
refused with a message and exit code 2.

The ratio was measured once on the typical schematic at 8.0 MHz (tt, 3.3 V, 27 C; fc from the tm
bench's .ac run and f_osc counted on tout in the same run, gyrator extracted). The runs were copies
of the tm bench's deck from `signoff sim signoff/aaf.toml tm --corner tt --at temp=27 --at vdd=3.3
--at cload=1p --at cm_offset=0 --samples 0` on dabe416's circuit, with the oscillation run to
convergence: gear at reltol 1e-5 gave 1.9378 and the trapezoidal rule at reltol 1e-4 gave 1.9370.
It is kept in `aafmeas/testmode.py`. The tm bench runs the oscillation with gear at reltol 1e-3,
which reads the frequency about 0.3% low, so the test-mode errors below sit about 0.3 points low
against what a tester would count. The test buffer's squarer and level shift changed after the
ratio was measured (failure note "Test-mode run stops at fast and -40 C"); its input stages, which
load the resonator, did not, and the ratio was not measured again.

## Characteristics

The figures come from the schematic with the gyrator core extracted: every analog block at
transistor level, the gyrators (L3 and L5) from their drawn layout with the parasitics that
extraction finds, the other blocks with estimated wire loads, and the control logic as its
synthesised netlist of the kit's standard cells at transistor level, its pins driven by
sg13g2_buf_1 cells as the receiver's own logic would drive them. The model rows compare the
model's cut-off with those transistors, and the logic rows come from the logic's testbench and
its stock flow. signoff writes "schematic" as the view of every row because some cells run from
their schematics.

Every figure is from `signoff run signoff/aaf.toml` of d8f2090, run through `.ci/run` on a
clean clone, over the grid of tt, slow (ss, wcs passives) and fast (ff, bcs passives) at 3.0 and
3.6 V and at -40 and 85 C, tt also at 27 C, with the output load at 1 pF a side and the input
common mode at vcm unless the row says otherwise. Mismatch runs use five fixed seeds at each
corner's own supply and temperature (tt 3.3 V and 27 C, slow 3.0 V and -40 C, fast 3.6 V and
85 C).

<!-- characteristics: begin -->

| row | parameter | limit | min | typ | max | view | met |
|---|---|---|---|---|---|---|---|
| `fc_typ_7p5` | cut-off error, 7.5 MHz selected, typical process | -6 to 6% | -2.57% | -2.48% | -2.24% | schematic | met |
| `fc_typ_8p0` | cut-off error, 8.0 MHz selected, typical process | -6 to 6% | -2.53% | -2.45% | -2.22% | schematic | met |
| `fc_typ_8p5` | cut-off error, 8.5 MHz selected, typical process | -6 to 6% | -2.55% | -2.48% | -2.22% | schematic | met |
| `fc_7p5` | cut-off error, 7.5 MHz selected | -20 to 20% | -18.0% | -2.50% | 17.7% | schematic | met |
| `fc_8p0` | cut-off error, 8.0 MHz selected | -20 to 20% | -18.0% | -2.48% | 17.7% | schematic | met |
| `fc_8p5` | cut-off error, 8.5 MHz selected | -20 to 20% | -17.9% | -2.50% | 17.7% | schematic | met |
| `drift_7p5` | cut-off drift from -40 to 85 C, 7.5 MHz selected | at most 5% | 0.290% | 0.296% | 0.302% | schematic | met |
| `drift_8p0` | cut-off drift from -40 to 85 C, 8.0 MHz selected | at most 5% | 0.277% | 0.283% | 0.288% | schematic | met |
| `drift_8p5` | cut-off drift from -40 to 85 C, 8.5 MHz selected | at most 5% | 0.296% | 0.302% | 0.307% | schematic | met |
| `atten_7p5` | attenuation at twice the measured cut-off, 7.5 MHz selected | at least 30 dB | 35.7 dB | 35.9 dB | 36.2 dB | schematic | met |
| `atten_8p0` | attenuation at twice the measured cut-off, 8.0 MHz selected | at least 30 dB | 35.7 dB | 35.9 dB | 36.3 dB | schematic | met |
| `atten_8p5` | attenuation at twice the measured cut-off, 8.5 MHz selected | at least 30 dB | 35.8 dB | 36.0 dB | 36.4 dB | schematic | met |
| `hd3` | third harmonic, 200 mVpp differential at 2 MHz | at most -40 dBc | -68.5 dBc | -64.6 dBc | -58.6 dBc | schematic | met |
| `hd3_mismatch` | third harmonic with mismatch, fixed seeds, every sample | at most -40 dBc | -72.8 dBc | -72.1 dBc | -57.6 dBc | schematic | met |
| `hd3_stretch` | stretch goal for the third harmonic | at most -46 dBc | -68.5 dBc | -64.6 dBc | -58.6 dBc | schematic | met (stretch) |
| `testmode_7p5` | test-mode estimate of the cut-off against the measured one, 7.5 MHz selected | -3 to 3% | -0.443% | -0.103% | 0.132% | schematic | met |
| `testmode_8p0` | test-mode estimate of the cut-off against the measured one, 8.0 MHz selected | -3 to 3% | -0.574% | -0.182% | 0.108% | schematic | met |
| `testmode_8p5` | test-mode estimate of the cut-off against the measured one, 8.5 MHz selected | -3 to 3% | -0.775% | -0.364% | -0.0599% | schematic | met |
| `noise_7p5` | integrated output noise, 10 Hz to 8 MHz, 7.5 MHz selected | at most 400 uVrms | 125 uVrms | 139 uVrms | 153 uVrms | schematic | met |
| `noise_8p0` | integrated output noise, 10 Hz to 8 MHz, 8.0 MHz selected | at most 400 uVrms | 125 uVrms | 139 uVrms | 153 uVrms | schematic | met |
| `noise_8p5` | integrated output noise, 10 Hz to 8 MHz, 8.5 MHz selected | at most 400 uVrms | 124 uVrms | 138 uVrms | 153 uVrms | schematic | met |
| `power` | supply power in normal mode, both supplies | at most 23 mW | 10.8 mW | 15.1 mW | 20.7 mW | schematic | met |
| `startup` | start of the supply ramp to the tuning rail staying within 1% of its final value | at most 50 us | 6.90 us | 8.24 us | 9.67 us | schematic | met |
| `osc_start` | test-mode oscillation amplitude, differential peak, over the last microsecond | at least 50 mV | 242 mV | 282 mV | 303 mV | schematic | met |
| `tuning_pm` | phase margin of the tuning loop with the filter as its load | at least 45 deg | 66.0 deg | 75.5 deg | 80.7 deg | schematic | met |
| `cm_settle` | output common mode within 1 mV of final value after a 100 mV input common-mode step | at most 500 ns | 45.8 ns | 59.1 ns | 83.2 ns | schematic | met |
| `model_7p5` | Verilog-A model cut-off against the transistors, 7.5 MHz selected | -3 to 3% | -0.645% | -0.471% | -0.379% | model | met |
| `model_8p0` | Verilog-A model cut-off against the transistors, 8.0 MHz selected | -3 to 3% | -0.715% | -0.570% | -0.437% | model | met |
| `model_8p5` | Verilog-A model cut-off against the transistors, 8.5 MHz selected | -3 to 3% | -0.805% | -0.626% | -0.481% | model | met |
| `logic_bench` | failed checks and unknown outputs in the logic bench and its reset test | at most 0 | 0 | 0 | 0 | RTL and gate netlist | met |
| `logic_setup` | worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 14.7 ns | 14.7 ns | 14.7 ns | routed, stock flow | met |
| `logic_hold` | worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.113 ns | 0.113 ns | 0.113 ns | routed, stock flow | met |
| `logic_route` | violations left after detailed routing | at most 0 | 0 | 0 | 0 | routed, stock flow | met |
| `fc_mismatch_7p5` | cut-off error with mismatch, 7.5 MHz selected, every sample | -20 to 20% | -19.1% | -2.06% | 18.0% | schematic | met |
| `fc_typ_mismatch_7p5` | cut-off error with mismatch at typical process, 7.5 MHz selected, every sample | -6 to 6% | -3.65% | -2.06% | -1.87% | schematic | met |
| `fc_mismatch_8p0` | cut-off error with mismatch, 8.0 MHz selected, every sample | -20 to 20% | -19.1% | -2.05% | 18.0% | schematic | met |
| `fc_typ_mismatch_8p0` | cut-off error with mismatch at typical process, 8.0 MHz selected, every sample | -6 to 6% | -3.65% | -2.05% | -1.86% | schematic | met |
| `fc_mismatch_8p5` | cut-off error with mismatch, 8.5 MHz selected, every sample | -20 to 20% | -19.1% | -2.03% | 18.1% | schematic | met |
| `fc_typ_mismatch_8p5` | cut-off error with mismatch at typical process, 8.5 MHz selected, every sample | -6 to 6% | -3.64% | -2.03% | -1.82% | schematic | met |
| `fc_cm_offset_7p5` | cut-off error with the input common mode 100 mV off vcm, 7.5 MHz selected | -20 to 20% | -17.9% | -2.26% | 17.7% | schematic | met |
| `fc_typ_cm_offset_7p5` | cut-off error with the input common mode 100 mV off vcm at typical process, 7.5 MHz selected | -6 to 6% | -2.32% | -2.26% | -2.20% | schematic | met |
| `fc_cm_offset_8p0` | cut-off error with the input common mode 100 mV off vcm, 8.0 MHz selected | -20 to 20% | -17.9% | -2.24% | 17.7% | schematic | met |
| `fc_typ_cm_offset_8p0` | cut-off error with the input common mode 100 mV off vcm at typical process, 8.0 MHz selected | -6 to 6% | -2.29% | -2.24% | -2.18% | schematic | met |
| `fc_cm_offset_8p5` | cut-off error with the input common mode 100 mV off vcm, 8.5 MHz selected | -20 to 20% | -17.9% | -2.23% | 17.7% | schematic | met |
| `fc_typ_cm_offset_8p5` | cut-off error with the input common mode 100 mV off vcm at typical process, 8.5 MHz selected | -6 to 6% | -2.30% | -2.23% | -2.17% | schematic | met |
| `fc_load_7p5` | cut-off error at 0.9 and 1.1 pF load, 7.5 MHz selected | -20 to 20% | -17.9% | -2.26% | 17.8% | schematic | met |
| `fc_typ_load_7p5` | cut-off error at 0.9 and 1.1 pF load at typical process, 7.5 MHz selected | -6 to 6% | -2.39% | -2.26% | -2.13% | schematic | met |
| `fc_load_8p0` | cut-off error at 0.9 and 1.1 pF load, 8.0 MHz selected | -20 to 20% | -17.9% | -2.24% | 17.8% | schematic | met |
| `fc_typ_load_8p0` | cut-off error at 0.9 and 1.1 pF load at typical process, 8.0 MHz selected | -6 to 6% | -2.37% | -2.24% | -2.10% | schematic | met |
| `fc_load_8p5` | cut-off error at 0.9 and 1.1 pF load, 8.5 MHz selected | -20 to 20% | -17.9% | -2.24% | 17.9% | schematic | met |
| `fc_typ_load_8p5` | cut-off error at 0.9 and 1.1 pF load at typical process, 8.5 MHz selected | -6 to 6% | -2.39% | -2.24% | -2.08% | schematic | met |
| `testmode_load_7p5` | test-mode estimate against the measured cut-off at 0.9 and 1.1 pF load, 7.5 MHz selected | -3 to 3% | -0.413% | -0.252% | 0.267% | schematic | met |
| `testmode_load_8p0` | test-mode estimate against the measured cut-off at 0.9 and 1.1 pF load, 8.0 MHz selected | -3 to 3% | -0.551% | -0.309% | 0.249% | schematic | met |
| `testmode_load_8p5` | test-mode estimate against the measured cut-off at 0.9 and 1.1 pF load, 8.5 MHz selected | -3 to 3% | -0.798% | -0.547% | 0.0615% | schematic | met |

The table is written by `scripts/characteristics.py` from spec/values.csv and report.json of one sign-off run (CI run of d8f2090).
The last column is signoff's verdict on the row, and a row that stands in signoff/pending says so.
signoff writes no value for a row where some point gave no figure, so such a row reads "none written".
Minimum and maximum are over every point of the row. Typical is the row's point at tt,
27 C and 3.3 V, or the median of its tt points where it has no such point.
The view is schematic where at least one cell ran from its schematic netlist, and extracted
layout where every cell ran from its extracted layout.

<!-- characteristics: end -->

The tightest margins of this run, with the limit: cut-off at every corner 2.0 points (-17.99%,
slow, 85 C, 3.0 V), with mismatch 0.87 points (-19.13%, slow sample 1), at tt 3.4 points
(-2.57%, 85 C, 3.0 V) and with tt mismatch 2.35 points (-3.65%, sample 1); attenuation 5.7 dB;
HD3 18.6 dB (-58.6 dBc) and with mismatch 17.6 dB; test-mode error 2.2 points (-0.77%);
amplitude 192 mV above its limit; noise 247 uVrms; power 2.3 mW (20.7 mW at tt, 85 C, 3.6 V);
settling of the rail 40 us; phase margin 21 deg (66.0 deg at fast, -40 C, 3.0 V); common-mode
settling 417 ns; drift 4.7 points; the model 2.2 points (-0.80%); hold slack 0.11 ns.

The cut-off's spread is the resistor's and the MIM's corners together: -18.0% to +17.7% over the
corners, and -18.2% to +18.0% at the crossings (below). The nodes are sized to put the typical about
2.2% low, which balances the two crossings; the slow corner and the crossing of ff transistors
with slow passives then leave about 2 points for mismatch, where 3 sigma of the cut-off is about
2.5 to 2.7 points (the five samples' standard deviation is 0.83 to 0.91% at each corner in
this run). The five fixed-seed samples of each
corner stay inside 20%, by 0.87 points at the worst, and at the crossings by 0.65 points. This stands in the pending list as
fc_corner_margin.

Every run of this sign-off gave a figure: every mismatch sample and every test-mode point
simulated.

![Test-mode estimate against the measured cut-off](testmode.png)

The plot is written by `scripts/plot_testmode.py` (`make datasheet`) from the tm runs of the same
sign-off run, with the estimate taken as f_osc x 1.9374.

Output load. The next stage is padded to 1 pF per side, with a tolerance of ±0.1 pF. At its ends,
0.9 and 1.1 pF, the cut-off error at tt, 3.3 V, 27 C reads -2.39 to -2.08% over the three bands,
and the test-mode error at every corner -0.80 to +0.27%.

Mismatch. The replica has four unit inverters on each side and a probe current of ten units. 30
fixed-seed samples of the tuning loop's block bench at tt (`make tuning-mismatch`, schematic) give
a sigma of the gm that the loop sets of 0.82% of its mean. The five ac samples at tt spread over
1.8 percentage points (-3.65 to -1.82%), at slow -19.13 to -17.26% and at fast +16.12 to +18.06%.

Crossings. Slow transistors with fast passives and the reverse, at 3.0 and 3.6 V and at -40 and
85 C, are recorded with every figure in "Crossings of transistor and passive corners" (`make
crossings` of d8f2090, schematic with the gyrator extracted, not part of CI). The cut-off reads
+17.94 to +18.04% with ss transistors and fast passives and -18.21 to -18.03% with ff transistors
and slow passives, and with the five mismatch samples +16.14 to +18.70% and -19.35 to -17.47%,
inside 20% by 0.65 percentage points at the worst (ff with slow passives, sample 1). Every run
there gave a figure. The test-mode error there is -0.91 to +0.32%, and the amplitude 237 to
316 mV.

![Frequency response of the three bands](response.png)

The plot is written by `scripts/plot_response.py` (`make datasheet`) from the ac runs of the same
sign-off run (schematic, gyrator extracted): the lines are tt, 27 C, 3.0 V, and the shading spans
every other ac run.

## Layout

The gyrator core is drawn (layout/gyrator.py; 3325 um² as `signoff run signoff/gyrator.toml`
reports it): its four units of 48 sg13_hv devices,
with the matched inverters interdigitated, dummies at the row ends, substrate and n-well ties and
every port labelled on metal. `signoff run signoff/gyrator.toml` checks DRC and LVS, extracts it
and simulates its resonance with the 8.5 MHz banks of x3 and n4. The other blocks are not drawn.

![Gyrator core layout](gyrator_layout.png)

The picture is written by layout/plot_gyrator.py from the GDS that the build draws.

## Behavioural model

model/aaf.va is the ladder as its six node equations, for system simulation (`make model`
compiles it with OpenVAF for ngspice). Its pins are those of the filter in normal mode (inp, inn,
outp, outn, vcm, bw1, bw0, vss), and the test mode is not modelled. Every unit is one term of
the form u = gm (vi + a3 vi^3 + a21 vi^2 vo + a12 vi vo^2 + a03 vo^3) + go vo, and each node has
a capacitance that every band sees plus the two banks. The common mode of every node is held at
vcm through gcm.

| parameter | meaning | where it comes from |
|---|---|---|
| gm, go | unit transconductance and output conductance, per side | block deck: one unit on the rail that the tuning loop sets |
| c_, ca_, cb_ (x1 to n6) | node capacitance per side, and the two banks | block deck: the capbank of each node in each band, the units' own capacitance, the extracted gyrators' ports, the isolation switches and n4's test-mode cells, and the wire estimates of aaf_core |
| cin | input capacitance per side | block deck: two units' inputs |
| a3, a21, a12, a03 | third-order terms | records only: a fit of one unit's output current against its input and output |
| vref, vth, gcm | common-mode level, logic threshold of bw, common-mode conductance | defaults, vcm of the block deck |

The model bench (`model` in signoff/aaf.toml, benches/model.py) runs the block deck, the model's
.ac and the whole filter's .ac at the same corner in every run, and compares their cut-offs.
In the CI run of d8f2090 the model's cut-off lies -0.81 to -0.38% from the transistors' over
every corner, supply, temperature and band, always low. The same bench at
the crossings of transistor and passive corners (`signoff sim crossings/aaf-crossings.toml model`
at both crossings, 3.0 and 3.6 V, -40 and 85 C, on the circuit of cc5b8ae) gave -0.58 to -0.24%.

With mismatch the block deck and the whole filter each draw their own offsets, the tuning loop's
replica among them, so the model then stands for another die. On the circuit of cc5b8ae (all-MIM
banks, trim bank at the reset code), five fixed-seed samples at tt, 3.3 V, 27 C gave -2.78 to
+0.90% (`signoff sim signoff/aaf.toml model --corner tt --samples 5`), and five at fast, 3.6 V,
85 C gave -2.32 to +0.76%, every sample with a figure. The locked model rows are judged without
mismatch.

Records that are too long for CI come from the model through `make model-records` and are kept in
"Records from the model": HD3 against amplitude in each band and the response with its group
delay. At the hd3 bench's point the model reads about 12 dB more HD3 than the transistors, so its
HD3 curve is pessimistic.

![HD3 against amplitude, from the model](hd3.png)

## Control logic

aaf_ctrl is synthesised to the kit's standard cells for the transistor-level benches and placed
and routed by the kit's stock OpenROAD flow (flow/). The logic's testbench (tests/logic) drives aaf_ctrl around a
behavioural model of the isolation switches, the negative-resistance cell, the kick and the
oscillator, and flags any state that could harm the filter, such as the cell on while the switches
are open. It checks every band code and the whole sequence with its cycle counts at 50 MHz, and
lowers test and rst_n at every stage with the clock running and stopped. The reset test powers up
six copies with the clock low, high or unknown and fails on any unknown output from the reset on.
Both run on the RTL and on the synthesised gate netlist, and in the CI run of d8f2090 they
counted no failure.

The stock flow (flow/README.md) times the block at 50 MHz with a 5% derate at the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners. In the same run it routed with no violation, with
a worst setup slack of 14.7 ns and a worst hold slack of 0.11 ns, after the flow's hold repair to a
0.1 ns margin.

| planted fault | what it does | caught by |
|---|---|---|
| tuneamp_inputs_swapped | the tuning amplifier's inputs swapped | row startup |
| capbank_plate_open | the n-side plate of x3's capacitor bank on a misspelt net in aaf_core, the capbank cell intact | row model_8p5 (the model reads +33.2 to +34.1% against the transistors, whose cut-off falls to about 6.16 MHz at tt) |
| sequencer_order | the negative-resistance cell enabled four cycles before the isolation switches close | row logic_bench |
| gyrator_missing_via | one via missing in one gyrator unit | LVS of signoff/gyrator.toml |

All four were caught in the CI run of d8f2090.

## Open items

These stand in `signoff/pending` with their reasons and attempts:

- fc_corner_margin: the corners and crossings leave about 2 points of the 20% for mismatch, where
  3 sigma is about 2.7 points; the five fixed-seed samples of every corner stay inside 20%, by
  0.87 points at the worst, and by 0.65 points at the crossings (above).

Not in the pending list, because no row judges it: the model's HD3 reads about 12 dB above the
transistors' (failure note "Model's HD3 reads about 12 dB above the transistors'").
