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
heads of the segments have a negative tempco, so R_ref drifts by about -2.4 ppm/K at typical (block check of the tuning loop).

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
| inp, inn | input | analog | differential input at vcm, from a 500 ohm source a side |
| outp, outn | output | analog | differential output at vcm, 1 pF per side (the next stage is padded to 1 pF), no DC load |
| vcm | output | analog | the inverters' trip point, common-mode reference for the stage ahead, no DC load |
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

CHARACTERISTICS_TABLE

![Frequency response of the three bands](response.png)

## Not yet covered

PENDING_SUMMARY
