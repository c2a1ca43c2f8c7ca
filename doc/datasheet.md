# aaf datasheet

aaf is a sixth-order Butterworth lowpass for the baseband of one I/Q channel of a broadcast-TV
receiver, in IHP SG13G2 with sg13_hv devices. Its cut-off is selected by bw[1:0] and is not trimmed.
A test mode turns part of the filter into an oscillator whose frequency, counted by the tester and
divided by a fixed ratio, gives the cut-off.

## How it works

Each inductor of the LC ladder is a floating gyrator of Nauta transconductor units, and the source
and load resistors are units with their outputs tied to their inputs. A unit holds six inverters on
the tuning rail vt: two carry the signal, and four set each output's common mode at the inverters'
trip point. Every unit has G = 0.4 mS. A replica of the signal inverters sits in a loop that moves vt
until its gm equals 1/R_ref, with R_ref made of short rppd segments and a little rsil. The contact
heads of the segments have a negative tempco against the body's positive one. The replica has four
unit inverters on each side and a probe current of ten units, so that the inverters' offset moves
the cut-off little (see "Mismatch" below).

The node capacitors are floating MIM pairs with swapped plates, plus sg13_hv PMOS gate capacitance in
strong inversion for about a quarter of each node. The oxide corner of the gate share moves against
the MIM corner, which narrows the untrimmed spread of the cut-off. Two banks of MIM, switched by NMOS
devices to ground, lower the cut-off from 8.5 to 8.0 and 7.5 MHz.

In test mode the control logic closes two switches that short nodes n2 and x5 differentially. The
middle inductor and its node capacitor then ring at about fc/1.937. A current-starved unit of reversed
polarity on n4 supplies negative conductance, a small current kick starts the oscillation, and a
buffer squares it onto tout.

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
| clk, rst_n | input | vddd | sequencer clock (up to 50 MHz, needed only to enter test mode) and reset |
| tout | output | vdd | test-mode oscillation, low in normal mode, 10 pF load |

The sequencer is cleared at once whenever rst_n or test is low, so lowering test returns the filter
to normal mode without a clock. With both high, it closes the isolation switches for 4 clock cycles,
then enables the negative-resistance cell with a 2-cycle kick, then enables tout.

## Test mode

The tester counts tout and divides by the fixed ratio f_osc/fc = 1/1.9374. The ratio was measured
once on the typical schematic at 8.0 MHz (tt, 3.3 V, 27 C; fc from the tm bench's .ac run and f_osc
counted on tout in the same run, gyrator extracted). The runs were copies of the tm bench's deck
from `signoff sim signoff/aaf.toml tm --corner tt --at temp=27 --at vdd=3.3 --at cload=1p --at
cm_offset=0 --samples 0` on dabe416's circuit, with the oscillation run to convergence: gear at
reltol 1e-5 gave 1.9378 and the trapezoidal rule at reltol 1e-4 gave 1.9370. It is kept in
`aafmeas/testmode.py`. The tm bench runs the oscillation with gear at reltol 1e-3, which reads the
frequency about 0.3% low, so the test-mode errors below sit about 0.3 points low against what a
tester would count.

## Characteristics

The figures come from the schematic with the gyrator core extracted: every analog block at
transistor level, the gyrators (L3 and L5) from their drawn layout with the parasitics that
extraction finds, the other blocks with estimated wire loads, and the control logic as its
synthesised netlist of the kit's standard cells at transistor level. None comes from the model,
which is not built yet.

Figures are the least and greatest over the grid of `signoff run signoff/aaf.toml` of dabe416
(the circuit and benches of this revision), run through `.ci/run` on a clean clone: tt, slow (ss, wcs passives) and fast (ff, bcs passives) at 3.0 and 3.6 V and at -40 and
85 C, tt also at 27 C, with the output load at 1 pF a side and the input common mode at vcm unless
the condition says otherwise. Mismatch runs use five fixed seeds at each corner's own supply and
temperature (tt 3.3 V and 27 C, slow 3.0 V and -40 C, fast 3.6 V and 85 C).

<!-- characteristics: begin -->

| parameter | condition | min | max | limit |
|---|---|---|---|---|
| cut-off error, every band | tt, all supplies and temperatures | -1.92% | -1.46% | within 6% |
| cut-off error, every band | every corner | -15.0% | +14.8% | within 20% |
| cut-off error with mismatch | tt, five samples | -3.22% | -1.43% | within 6% |
| cut-off error with mismatch | every corner, 13 of 15 samples | -16.6% | +14.8% | within 20% |
| cut-off error, input common mode 100 mV above and below vcm | every corner | -15.0% | +14.8% | within 20% |
| cut-off error, load 0.9 and 1.1 pF a side | every corner | -15.1% | +14.9% | within 20% |
| cut-off drift, -40 to 85 C | tt, 3.0 and 3.6 V | 0.35% | 0.37% | at most 5% |
| attenuation at twice the cut-off | every corner and band | 35.7 dB | 36.3 dB | at least 30 dB |
| HD3, 200 mVpp differential, 2 MHz, 8.5 MHz band | every corner | -68.4 dBc | -58.3 dBc | at most -40 dBc (stretch -46) |
| HD3 with mismatch | tt, slow, fast, 13 of 15 samples | -72.7 dBc | -56.8 dBc | at most -40 dBc |
| output noise, 10 Hz to 8 MHz | 27 and 85 C, every corner | 124 uVrms | 153 uVrms | at most 400 uVrms |
| power, vdd and vddd | tt | 10.8 mW | 20.7 mW | at most 23 mW |
| tuning rail settled to 1% after a 10 us supply ramp | every corner | 6.9 us | 9.7 us | at most 50 us |
| tuning-loop phase margin | every corner | 64.0 deg | 79.4 deg | at least 45 deg |
| common-mode settling to 1 mV, slowest state node | every corner | 56 ns | 88 ns | at most 500 ns |
| test-mode error (f_osc x 1.9374 against fc) | 11 of the 12 corner points | -0.48% | +0.19% | within 3% |
| test-mode error, load 0.9 and 1.1 pF a side | every corner | -0.62% | +0.24% | within 3% |
| test-mode amplitude, differential peak | 11 of the 12 corner points | 240 mV | 300 mV | at least 50 mV |

<!-- characteristics: end -->

The tightest margins of this run, with the limit: cut-off at every corner 5.0 points (-15.0%,
slow, -40 C, 3.6 V), with mismatch 3.4 points (-16.6%, slow sample 4), at tt 4.1 points (-1.92%,
-40 C, 3.6 V) and with tt mismatch 2.8 points (-3.22%, sample 3); attenuation 5.7 dB; HD3 18.3 dB
(-58.3 dBc) and with mismatch 16.8 dB; test-mode error 2.5 points (-0.48%); amplitude 190 mV;
noise 247 uVrms; power 2.3 mW (20.7 mW at tt, 85 C, 3.6 V); settling of the rail 40 us; phase
margin 19 deg (64.0 deg at fast, -40 C, 3.0 V); common-mode settling 412 ns; drift 4.6 points.
At the crossings the cut-off with mismatch comes within 1.9 points of its limit, the test-mode
error within 2.2 points (-0.80%) and the amplitude 181 mV above its limit (below).

Three groups of runs give no figure, and their rows stand in the pending list. At fast, -40 C,
3.0 V ngspice stops 2.32 us into the test-mode transient (failure note "Test-mode run stops at
fast and -40 C"). Mismatch samples 2 and 3 at the fast corner lose their operating point in the
ac and HD3 benches (failure note "Operating point from zero lost at the fast corner"). Both are
numerical stops, with NaN on every node, and not a circuit that fails to work.

Output load. The next stage is padded to 1 pF per side, with a tolerance of ±0.1 pF. At its ends
the cut-off moves by -0.13% and +0.14% at tt, 3.3 V, 27 C, and the test-mode error stays within
the figures above.

Mismatch. The replica has four unit inverters on each side and a probe current of ten units. 30
fixed-seed samples of the tuning loop's block bench at tt (`make tuning-mismatch`, schematic) give
a sigma of the gm that the loop sets of 0.82% of its mean. The five ac samples at tt spread over
1.8 percentage points.

Crossings. Slow transistors with fast passives and the reverse, at 3.0 and 3.6 V and at -40 and
85 C, are recorded with every figure in "Crossings of transistor and passive corners" (`make
crossings` of dabe416, schematic with the gyrator extracted, not part of CI). The cut-off reads +16.5 to +17.3% with ss transistors and fast
passives and -16.2 to -16.5% with ff transistors and slow passives, and with the five mismatch
samples +14.4 to +17.4% and -16.1 to -18.1%, inside 20% by 1.9 percentage points at the worst.
One sample at ff with slow passives and 85 C has no figure, for the reason above. The test-mode
error there is -0.80 to +0.31%, and the amplitude 231 to 312 mV.

![Frequency response of the three bands](response.png)

The plot is written by `scripts/plot_response.py` from the ac run at tt, 3.0 V, 27 C of the same sign-off run (schematic, gyrator extracted).

## Layout

The gyrator core is drawn (layout/gyrator.py; 3325 um² as `signoff run signoff/gyrator.toml`
reports it): its four units of 48 sg13_hv devices,
with the matched inverters interdigitated, dummies at the row ends, substrate and n-well ties and
every port labelled on metal. `signoff run signoff/gyrator.toml` checks DRC and LVS, extracts it
and simulates its resonance with the 8.5 MHz banks of x3 and n4. The other blocks are not drawn.

![Gyrator core layout](gyrator_layout.png)

The picture is written by layout/plot_gyrator.py from the GDS that the build draws.

## Not yet covered

The Verilog-A model and its comparison with the transistors, the logic's own testbench and its
OpenROAD flow, and the planted faults for the gate-share capacitors and the sequencer order are not
built yet. They stand in `signoff/pending` with their reasons, with the runs above that give no
figure.
