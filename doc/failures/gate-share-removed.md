# Gate share removed from the node capacitors

A quarter of each node's capacitance was sg13_hv PMOS gate capacitance, whose oxide corner was
meant to move against the MIM's. Fast mismatch samples 2 and 3 lost their operating point with it,
and the note on the operating point from zero shows that they ran through when those devices were
linear capacitors. No setting of ngspice found every point with them.

Fix: the capbank cell lost its two PMOS devices and its vdd pin; each node is all MIM, with the
units' own input and output capacitance counted, as the node comments in aaf_core give.

What it cost, on the schematic with the gyrator extracted (`signoff sim signoff/aaf.toml ac` at
each point, and `crossings/aaf-crossings.toml` for the crossings), with the typical at -1.57%:

| point | 7.5 MHz | 8.5 MHz |
|---|---|---|
| fast, 85 C, 3.6 V | +18.52% | +18.50% |
| slow, 85 C, 3.0 V | -17.40% | -17.37% |
| ss transistors, fast passives, -40 C, 3.0 V | +18.80% | +18.75% |
| ff transistors, slow passives, 85 C, 3.6 V | -17.58% | -17.58% |

With the gate share, the corners' extremes were +14.8% (fast) and -15.0% (slow), and the
crossings' +17.3% and -16.5% (datasheet of the CI run of d43dafd, crossings record of dabe416).
The oxide moves ±4% at ss and ff, in the same direction as the MIM at the fast crossing (ss:
thicker oxide, less capacitance), so removing it widened the aligned corners by about 3.5 points
and the crossings by 1 to 1.5; it gained nothing at the crossings. The resistor's spread (rppd
±10% on its body, about five sixths of R_ref, its contact heads with no sheet corner) and the
MIM's ±10% are what is left, and neither moves against the other.

The node capacitors then grew by 0.35% a side, which moves every cut-off down by 0.69% and puts
the typical at -2.25%, -2.23% and -2.23% (tt, 27 C, 3.3 V), midway between the two crossings. Five
fixed-seed mismatch samples at fast, 85 C, 3.6 V now all simulate: +16.12% to +18.06% with σ 0.87
to 0.91% (ac), and HD3 -63.4 to -62.6 dBc (hd3). The margin left at each corner and crossing is in
the record "Crossings of transistor and passive corners" and in the datasheet.

The operating point at fast, -40 C, 3.0 V was then lost with the 10 ns steps of the transient from
zero, with trouble at the band-select net sa. With sa from an ideal source, or with 5 ns or 2 ns
steps, it was found, and a transient from zero with both supplies ramped in 100 ns (a power-up)
settles; the configuration's steps are now 5 ns.
