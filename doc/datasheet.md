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
middle inductor and its node capacitor then ring at about fc/1.943. A current-starved unit of reversed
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

The tester counts tout and divides by the fixed ratio f_osc/fc = 1/1.9430. The ratio was measured
once on the typical schematic at 8.0 MHz (tt, 3.3 V, 27 C; fc from the tm bench's .ac run and f_osc
counted on tout in the same run) and is kept in `aafmeas/testmode.py`.

## Characteristics

All figures come from the schematic: every analog block at transistor level with estimated wire
loads, and the control logic as its synthesised netlist of the kit's standard cells at transistor
level. None comes from an extracted layout or from the model, which are not built yet. Each figure
names the run that made it.

Figures are the least and greatest over the run's grid: tt, slow (ss, wcs passives) and fast (ff,
bcs passives) at 3.0 and 3.6 V and at -40 and 85 C, tt also at 27 C, as `signoff run
signoff/aaf.toml` of this revision printed them.

| parameter | condition | min | max | limit |
|---|---|---|---|---|
| cut-off error, 7.5 MHz | tt, all supplies and temperatures | -0.42% | -0.04% | within 6% |
| cut-off error, 8.0 MHz | tt | -0.37% | +0.01% | within 6% |
| cut-off error, 8.5 MHz | tt | -0.39% | +0.02% | within 6% |
| cut-off error, every band | every corner | -13.8% | +16.4% | within 20% |
| cut-off drift, -40 to 85 C | tt, 3.0 and 3.6 V | 0.23% | 0.28% | at most 5% |
| attenuation at twice the cut-off | every corner and band | 35.7 dB | 36.4 dB | at least 30 dB |
| HD3, 200 mVpp differential, 2 MHz, 8.5 MHz band | every corner | -59.4 dBc | -52.7 dBc | at most -40 dBc |
| HD3 with mismatch, 5 fixed seeds | tt, slow, fast | -59.5 dBc | -52.2 dBc | at most -40 dBc |
| output noise, 10 Hz to 8 MHz | 27 and 85 C, every corner | 125 uVrms | 153 uVrms | at most 400 uVrms |
| power, vdd and vddd | tt | 9.0 mW | 17.5 mW | at most 23 mW |
| tuning rail settled to 1% after a 10 us supply ramp | every corner | 10.1 us | 10.9 us | at most 50 us |
| tuning-loop phase margin | every corner | 83.5 deg | 86.9 deg | at least 45 deg |
| common-mode settling to 1 mV, slowest state node | every corner | 159 ns | 426 ns | at most 500 ns |
| test-mode error (f_osc x 1.9430 against fc) | every corner but fast, -40 C, 3.0 V | +0.03% | +0.42% | within 3% |
| test-mode amplitude, differential peak | every corner but fast, -40 C, 3.0 V | 257 mV | 315 mV | at least 50 mV |

The test-mode figures cover 11 of the 12 points. At fast, -40 C, 3.0 V ngspice stops with
"timestep too small" as the sequencer switches, so that point has no figure and stands on the
pending list (failure note "Test-mode run stops at fast and -40 C").

![Frequency response of the three bands](response.png)

The plot is written by `scripts/plot_response.py` from the ac run at tt, 3.0 V, 27 C of the same sign-off run.

## Not yet covered

The Verilog-A model and its comparison with the transistors, the logic's own testbench and its
OpenROAD flow, the drawn and extracted gyrator, the four planted faults and runs at both ends of an
output-load tolerance are not built yet. They stand in `signoff/pending` with their reasons. The
crossings of transistor and passive corners (`make crossings`) have not been run yet.
