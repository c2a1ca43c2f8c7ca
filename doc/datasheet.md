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

Every node's bank also holds the trim bank, seven binary-weighted MIM branches a side switched to
vss, at mid-scale after reset. The base MIM is smaller by the trim bank's capacitance at that
code, so the untrimmed figures below are those of the filter at the reset code, and the self-trim
(below) moves all six nodes by the same factor.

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

## Self-trim

The untrimmed cut-off spreads about ±18% over the corners, because the rppd body of R_ref and the
MIM of the nodes both move about ±10% and move the cut-off the same way. The self-trim corrects
that spread in capacitance. Every node's bank holds a 7-bit binary-weighted trim bank of MIM,
switched to vss by sg13_hv NMOS like the band banks, and the logic searches its code from the
test-mode oscillator's frequency counted against clk. The units' current, the rail, the linearity
and the noise do not move with the code.

| quantity | value |
|---|---|
| code | 7 bits, one for each band, reset and mid-scale 64 |
| trim unit | 0.46/127 of the node's 7.5 MHz value a side, the same fraction on every node |
| range | each node 0.771 to 1.225 of its reset-code value at 7.5 MHz (x3's bank, tt), more in the other bands |
| step | 0.29 to 0.55% of the node at tt, ss and ff and at both crossings, monotonic at every code |
| count | clk cycles over 256 oscillator periods, after 32 periods of settling |
| target counts | 1322.6, 1239.9 and 1167.0 for 7.5, 8.0 and 8.5 MHz at 20 MHz, from the fixed ratio 1.9374 |
| rounding | a trial bit is kept while its count stays at or below the target plus half a code step (2.4 counts) |
| window | a count below T/1.25 fails, and a count stops and fails at T/0.75 |
| time | about 1.47 ms at 20 MHz (29,400 cycles), 66 to 74 us a trial (logic bench, RTL) |

The switches are scaled with their bit (0.022 um of width per fF, the band switches' product of
on-resistance and capacitance), so the off-state junction capacitance scales too and the code
stays monotonic. The steps were measured on x3's bank over all 128 codes at tt, ss and ff and at
the two crossings (benches/blocks/trimbank.sp, schematic, run outside CI on the bank of bf733e5,
which is the present bank less 5 fF of node-bus wire). The trim bench's own step rows gave 0.285
to 0.555% in the local sign-off run of 9ba3826. The smallest step is always the one
from 63 to 64, where the kit's MIM edge term and the off switches' junctions take about 5% of a
unit at x3.

### Sequence

1. Hold rst_n low while the supplies come up, then raise it. Every code is at mid-scale.
2. Run clk at 20 MHz from the crystal reference, within 0.1%, with test low.
3. Give cal a rising edge. trimmed falls, and the oscillator starts through the sequencer as in
   test mode, with the band decode following the band under trim.
4. Each band in turn (7.5, 8.0, then 8.5 MHz) is searched from the MSB, seven counts a band.
   The whole trim takes about 1.5 ms.
5. trimmed rises when all three codes are final. The oscillator stops and the filter returns to
   normal mode, where bw[1:0] selects its band's code.

A count outside its window, an oscillator that does not start, test raised or rst_n lowered ends
the trim with every code back at 64 and trimmed low, and the sequencer turns the
negative-resistance cell off before it opens the isolation switches. An oscillator that does not
start ends the trim 22.7 us after osc_en. cal during test mode is ignored, and test mode runs at
the present codes, so a tester can read the trimmed cut-off.

clk is the frequency reference and its error goes one for one into the trimmed cut-off. A clock
error inside the window can't be told from an error of the filter: with clk 20% fast the trim
ends with trimmed high and the cut-off 20% high. The logic bench checks this case, as well as
the ones where such an error takes a count out of its window.

### Trimmed cut-off

The trim bench (`trim` in signoff/aaf.toml, benches/trim.py) runs in CI at the worst untrimmed
point of each corner: tt and slow at 85 C and 3.0 V, fast at -40 C and 3.6 V. It runs the
transistors' test mode at the reset code, takes the frequency of every code that the logic visits
as f_osc times C(reset)/C(code) from x3's and n4's banks simulated bit by bit at that corner, lets
the RTL search the codes in Icarus against a 20 MHz clk, and then runs the transistors' .ac at each
band's final code. Its rows are fc_trim (tt and slow) and fc_trim_fast, within 3% in each band,
and trim_step_min and trim_step_max on the bank's steps.

In the local sign-off run of 9ba3826 (schematic, gyrator extracted):

| point | band | untrimmed | code | trimmed |
|---|---|---|---|---|
| tt, 85 C, 3.0 V | 7.5 / 8.0 / 8.5 MHz | -2.62 / -2.60 / -2.64% | 57 / 57 / 57 | -0.13 / +0.06 / +0.23% |
| slow, 85 C, 3.0 V | 7.5 / 8.0 / 8.5 MHz | -18.02 / -18.01 / -17.99% | 14 / 17 / 20 | +0.04 / +0.14 / +0.06% |
| fast, -40 C, 3.6 V | 7.5 / 8.0 / 8.5 MHz | +17.64 / +17.63 / +17.59% | 113 / 109 / 106 | +0.09 / +0.37 / +0.49% |

The steps of the bank there were 0.285 to 0.555% of the node (rows trim_step_min and
trim_step_max). The larger trimmed errors at fast follow the test-mode error there (-0.33 to
-0.63% at fast, -40 C, 3.6 V), because the search takes the oscillator for the cut-off (below).

`make trim` runs the transistors at every code that the logic visits, with no frequency taken from
the bank's sizes, and records the result in "Self-trim on the transistors" (doc/trim.md). Its
record, from `make trim` of 6bfbb34 run whole (schematic, gyrator extracted), trims every band at
the five worst points of the corners and crossings from untrimmed errors of -18.2 to +17.9% to
within -0.13 to +0.57%, and at mismatch samples 2, 4 and 5 of the slow point within -0.17 to
+0.94%, inside our goal of 1.5%. Samples 1 and 3 gave no figure: trim-mode transients stopped on
clock edges in the sequencer's first 450 ns (failure note "Test-mode run stops on a clock edge
with kit buffers on the logic pins"). Those stops were the convergence test failing at its floors
on the clock net held at ground; the trim-mode deck now settles currents to 100 pA after its
operating point, with which copies of three of the four stopped transients ran through their
first 450 ns, and takes the truncation-error factor at 1 there too, as the tm bench does. `make
trim` was not run whole again with that deck, and the pending list says so.

The error left after a trim is half a code step over the node scale (at most 0.36% in the 7.5 MHz
band at the lowest scale), one count in about 1,200 (0.08%), the clock's 0.1%, and the test-mode
ratio's own error at the corner, because the search takes the oscillator for the cut-off. The tm
bench's oscillation reads about 0.3% low at its step size (see "Test mode" above), so a trim in
these benches leaves the cut-off about 0.3% higher than the same trim on silicon would.

![Cut-off against the trim code](trim.png)

## Characteristics

The figures come from the schematic with the gyrator core extracted: every analog block at
transistor level, the gyrators (L3 and L5) from their drawn layout with the parasitics that
extraction finds, the other blocks with estimated wire loads, and the control logic's sequencer
as its synthesised netlist of the kit's standard cells at transistor level, its pins and the trim
logic's outputs (held at the reset code outside the trim bench) driven by sg13g2_buf_1 cells as
the receiver's own logic would drive them. The model rows compare the
model's cut-off with those transistors, and the logic rows come from the logic's testbench and
its stock flow. signoff writes "schematic" as the view of every row because some cells run from
their schematics.

Every figure is from `signoff run signoff/aaf.toml` of 9ba3826, run whole on an 8-core machine
(SIGNOFF PASS), over the grid of tt, slow (ss, wcs passives) and fast (ff, bcs passives) at 3.0 and
3.6 V and at -40 and 85 C, tt also at 27 C, with the output load at 1 pF a side and the input
common mode at vcm unless the row says otherwise. The startup row counts from the start of a
10 us ramp of both supplies from zero. Mismatch runs use five fixed seeds at each
corner's own supply and temperature (tt 3.3 V and 27 C, slow 3.0 V and -40 C, fast 3.6 V and
85 C).

ngspice finds every operating point by a transient from rest at full supply. The whole-filter
benches take theirs at reltol 1e-3 in 10 ns steps for 3 us, and their transients then run at the
configuration's reltol of 1e-4; the tm and trim benches' transients settle currents to 100 pA
after the operating point, with the truncation-error factor at 1 (failure note "Test-mode run
stops on a clock edge with kit buffers on the logic pins"). These cheaper operating points,
compared on an earlier circuit (the CI run of 23c21c9 against that of 2eb3018, which took every
point at 1e-4 in 5 ns steps for 4 us), moved every cut-off row by 0.00013 points at most, hd3 by
0.0044 dB, noise by 0.0003 uVrms, the model rows by 0.00013 points, the test-mode rows by 0.012
points (0.023 at the load's ends) and the amplitude by 0.65 mV, and the slow point's 8.0 MHz
trim by one code, from 17 to 18 (+0.14 to -0.31%); that run took 1692 s in place of 2650 s.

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

The tightest margins of this run, with the limit: cut-off at every corner 1.98 points (-18.02%,
slow, 85 C, 3.0 V), with mismatch 1.09 points (-18.91%, slow sample 1), at tt 3.38 points
(-2.62%, 85 C, 3.0 V) and with tt mismatch 2.51 points (-3.49%, sample 1); attenuation 5.6 dB;
HD3 19.9 dB (-59.9 dBc) and with mismatch 19.0 dB; test-mode error 2.37 points (-0.63%);
amplitude 191 mV above its limit; noise 247 uVrms; power 2.1 mW (20.9 mW at tt, 85 C, 3.6 V);
settling of the rail 40 us; phase margin 14.7 deg (59.7 deg at fast, -40 C, 3.6 V, where the
loop crosses unity at 10.5 MHz with a gain margin of 6.6 dB, the least of the run); common-mode
settling 411 ns; drift 4.65 points; the model 2.34 points (-0.66%); trimmed cut-off 2.51 points
(+0.49%, fast, 8.5 MHz); hold slack 0.12 ns. With the five fixed-seed mismatch samples at fast,
-40 C, 3.6 V (`signoff sim signoff/aaf.toml stab --samples 5` of 9ba3826, schematic with the
gyrator extracted) the phase margin reads 58.9 to 60.8 deg and the gain margin 6.3 to 7.1 dB.

The untrimmed cut-off's spread is the resistor's and the MIM's corners together: -18.0% to +17.6%
over the corners, and -18.2% to +17.9% at the crossings (below). The nodes are sized to put the
typical about 2.3% low, which balances the two crossings; the slow corner and the crossing of ff
transistors with slow passives then leave about 2 points for mismatch, where 3 sigma of the
cut-off is about 2.5 to 2.7 points. The five fixed-seed samples of each corner stay inside 20%, by
1.09 points at the worst, and at the crossings by 0.76 points. This stands in the
pending list as fc_corner_margin. The self-trim takes every band within 0.5% at the three trim
bench points of this run.

Every run of this sign-off gave a figure: every mismatch sample and every test-mode point
simulated.

![Test-mode estimate against the measured cut-off](testmode.png)

The plot is written by `scripts/plot_testmode.py` (`make datasheet`) from the tm runs of the same
sign-off run, with the estimate taken as f_osc x 1.9374.

Output load. The next stage is padded to 1 pF per side, with a tolerance of ±0.1 pF. At its ends,
0.9 and 1.1 pF, the cut-off error at tt, 3.3 V, 27 C reads -2.42 to -2.12% over the three bands,
and the test-mode error at every corner -0.59 to +0.37%.

Mismatch. The replica has four unit inverters on each side and a probe current of ten units. 30
fixed-seed samples of the tuning loop's block bench at tt (`make tuning-mismatch` of 9ba3826,
schematic) give a sigma of the gm that the loop sets of 0.82% of its mean. The five ac samples at tt spread over
1.4 percentage points (-3.49 to -2.08%), at slow down to -18.91% and at fast up to +17.71%.

Crossings. Slow transistors with fast passives and the reverse, at 3.0 and 3.6 V and at -40 and
85 C, are recorded with every figure in "Crossings of transistor and passive corners" (`make
crossings` of 9ba3826, schematic with the gyrator extracted, not part of CI). The cut-off reads
+17.79 to +17.94% with ss transistors and fast passives and -18.22 to -18.00% with ff transistors
and slow passives, and with the five mismatch samples +16.42 to +18.31% and -19.24 to -17.67%,
inside 20% by 0.76 percentage points at the worst (ff with slow passives, -40 C, 3.6 V, sample 1).
Every run there gave a figure. The test-mode error there is -0.76 to +0.42%, the amplitude
236 to 314 mV, the tuning loop's phase margin 64.2 to 78.0 deg and its gain margin 5.5 to
15.9 dB (the least at ff with slow passives, -40 C, 3.6 V).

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
In the local sign-off run of 9ba3826 the model's cut-off lies -0.66 to -0.19% from the transistors' over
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

aaf_ctrl holds the sequencer (aaf_seq) and the self-trim (aaf_trim). It is placed and routed by
the kit's stock OpenROAD flow (flow/). The sequencer is the logic that acts in the transistor-level
runs, so its synthesised netlist of the kit's standard cells is part of every whole-filter bench.
The trim lasts about a millisecond, far beyond any transistor run, so in those benches its outputs
(the code and the oscillator's release) are driven like the other logic pins, from kit buffers at
the reset code, and the trim itself runs in Icarus.

The logic's testbench (tests/logic) drives aaf_ctrl around a behavioural model of the isolation
switches, the negative-resistance cell, the kick and an oscillator whose frequency follows the
code as the trim bank sets it. It flags any state that could harm the filter, such as the cell on
while the switches are open, and checks every band code and the whole sequence with its cycle
counts at 50 MHz, lowering test and rst_n at every stage with the clock running and stopped. For
the trim it checks the codes reached and trimmed in five trims where the bands see untrimmed
errors of -22, -10, 0, +10 and +22% in differing orders (every band within 0.4% of its target,
0.24% at the worst), clk 20% fast and 20% slow, each band's count window about 2.5% beyond both
ends, an oscillator that never starts, rst_n low and test raised during a trim, cal during test
mode and a change of bw after a trim. The reset test powers up copies with the clock low, high or
unknown, test low or high and rst_n low, and fails on any unknown output, code and trimmed among
them. Both run on the RTL and on the synthesised gate netlist, and in the local sign-off run of 9ba3826 they counted no
failure.

The stock flow (flow/README.md) times the block at 50 MHz with a 5% derate at the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners. The block holds 66 flops in the same 100 um
core as before, and its clock tree is buffered every 20 um to keep the root within its fanout
limit (failure note "Clock tree root over its fanout limit with the trim logic"). In the same run it routed with no
violation, with a worst setup slack of 13.4 ns and a worst hold slack of 0.12 ns, after the
flow's hold repair to a 0.1 ns margin.

| planted fault | what it does | caught by |
|---|---|---|
| tuneamp_inputs_swapped | the tuning amplifier's inputs swapped | row startup |
| capbank_plate_open | the n pin of x3's capacitor bank on a misspelt net in aaf_core, the capbank cell intact | row model_8p5 (the transistors' cut-off falls from about 8.3 to 7.1 MHz at tt, because bit 6 of the trim bank still grounds the loose net, and the model reads about +16% against them) |
| sequencer_order | the negative-resistance cell enabled four cycles before the isolation switches close | row logic_bench |
| trim_search_sign | the trim's search keeps a trial bit on the wrong side of its count limit | row logic_bench |
| gyrator_missing_via | one via missing in one gyrator unit | LVS of signoff/gyrator.toml |

All five were caught in the local sign-off run of 9ba3826 and `signoff run signoff/gyrator.toml` of the same commit.

## Open items

These stand in `signoff/pending` with their reasons and attempts:

- fc_corner_margin: untrimmed, the corners and crossings leave about 2 points of the 20% for
  mismatch, where 3 sigma is about 2.7 points; the five fixed-seed samples of every corner stay
  inside 20%, by 1.09 points at the worst (local sign-off run of 9ba3826), and by 0.76 points at the
  crossings (`make crossings` of 9ba3826). The self-trim takes the cut-off within 3%, and the
  untrimmed rows are judged at the reset code.
- trim_record: `make trim` of 6bfbb34 ran whole, and two of its five mismatch samples gave no
  figure (above); it was not run whole again with the present trim-mode deck.
- power_down: the power-down mode is not built yet, nor the power-down part of design review case
  20.
- ci_time: the whole of CI is meant to run within 30 minutes on 8 cores; the clean-clone CI run
  of 44b9083 took 2581 s, and that of c6be8f8, the same circuit, 3354 s.
- capbank_drawn and resistor_cell: the capacitor bank and the resistor cell of R_B and R_ref are
  not drawn yet, nor are design review cases 25 and 27 covered; both run from their schematics.

Not in the pending list, because no row judges it: the model's HD3 reads about 12 dB above the
transistors' (failure note "Model's HD3 reads about 12 dB above the transistors'").
