* aaf_core: sixth-order Butterworth ladder, Rs L1 C2 L3 C4 L5 C6 RL, as Nauta units
* Per side, grounded equivalent, at 8.5 MHz with G = 0.4 mS: x1 3.88 pF, n2 10.59, x3 14.47,
* n4 14.47, x5 10.59, n6 3.88 (n6 includes the 1 pF output load). Capbank sizes are the node
* value less the units' own capacitance (unit output 172 fF, input 71 fF, resistor unit 150 fF
* per side at tt, from the ota capacitance run) and the wire loads, all of it MIM. A quarter of
* each node used to be sg13_hv PMOS gate capacitance, which lost the operating point at fast
* mismatch samples (failure note on the gate-share removal).

.subckt aaf_core inp inn outp outn n4p n4n sa sb t6 t5 t4 t3 t2 t1 t0 iso vt vdd vss

* input, 2G for 0 dB passband gain
xin1 inn inp x1p x1n vt vss ota
xin2 inn inp x1p x1n vt vss ota

* source resistor Rs
xrs x1p x1n x1p x1n vt vss ota

* L1 to C2 coupling
xn2x1 n2p n2n x1p x1n vt vss ota
xx1n2 x1n x1p n2p n2n vt vss ota

* L3 between n2 and n4, L5 between n4 and n6
xl3 n2p n2n n4p n4n x3p x3n vt vss gyrator
xl5 n4p n4n outp outn x5p x5n vt vss gyrator

* load resistor RL
xrl outp outn outp outn vt vss ota

* wire loads of the units drawn nowhere, about 40 um of Metal2 from each unit's drains;
* the gyrators carry their own from extraction
xwx1p x1p vss cparasitic C=24f
xwx1n x1n vss cparasitic C=24f
xwn2p n2p vss cparasitic C=6f
xwn2n n2n vss cparasitic C=6f
xwoutp outp vss cparasitic C=6f
xwoutn outn vss cparasitic C=6f

* test-mode isolation: n2 and x5 shorted leave L3 with C4 as the resonator
xiso2 n2p n2n iso vss isosw
xiso5 x5p x5n iso vss isosw

* node capacitors: the base pair sets the 8.5 MHz band, bank a brings the node to 8.5/8.0 of
* that and banks a and b to 8.5/7.5. Every side is 0.35% over the node values above, which puts
* the typical cut-off about 2.2% low, midway between the two crossings of transistor and passive
* corners (record "Crossings of transistor and passive corners").
* Trim bank: wt is the side of one unit, 0.46/127 of the node's 7.5 MHz value a side (4.105e-3
* of its 8.5 MHz value), so that every node spans 0.776 to 1.22 of its reset-code value at 7.5 MHz
* and all six scale alike with the code. wsw is 0.022 um of switch per fF of unit, the band
* switches' R times C. The base is smaller by the bank at the reset code as simulated at tt, 27 C
* (bit 6 on, the lower bits off through their switches' junctions: 1.4 to 1.6% over 64 units),
* and by a further 0.12% of the node: with the bank alone taken off, the typical cut-off read
* 0.10 to 0.14 points lower than without the trim bank (ac bench, tt, 27 C, 3.3 V).
* x1 (L1): 3.88 pF less the five units on it and 24 fF of wire; unit 15.93 fF
xc1 x1p x1n sa sb t6 t5 t4 t3 t2 t1 t0 vss capbank wbase=18.49u lbase=18.59u wa=12.64u wb=13.55u wt=3.259u wsw=0.35u
* n2 (C2): 10.59 pF less its two units, L3's port, the isolation switch and 6 fF of wire; unit 43.47 fF
xc2 n2p n2n sa sb t6 t5 t4 t3 t2 t1 t0 vss capbank wbase=34.71u lbase=34.81u wa=20.97u wb=22.38u wt=5.383u wsw=0.96u
* x3 (L3): 14.47 pF less the gyrator's own internal-node capacitance; unit 59.40 fF
xc3 x3p x3n sa sb t6 t5 t4 t3 t2 t1 t0 vss capbank wbase=41.06u lbase=41.16u wa=24.59u wb=26.19u wt=6.293u wsw=1.31u
* n4 (C4): 14.47 pF less the ports of L3 and L5 and the test-mode cells; unit 59.40 fF
xc4 n4p n4n sa sb t6 t5 t4 t3 t2 t1 t0 vss capbank wbase=40.94u lbase=41.04u wa=24.59u wb=26.19u wt=6.293u wsw=1.31u
* x5 (L5): 10.59 pF less the gyrator's internal node and the isolation switch; unit 43.47 fF
xc5 x5p x5n sa sb t6 t5 t4 t3 t2 t1 t0 vss capbank wbase=34.71u lbase=34.81u wa=20.97u wb=22.38u wt=5.383u wsw=0.96u
* n6 (C6): 3.88 pF less the 1 pF load, the RL unit, L5's port and 6 fF of wire; unit 15.93 fF
xc6 outp outn sa sb t6 t5 t4 t3 t2 t1 t0 vss capbank wbase=15.29u lbase=15.29u wa=12.64u wb=13.55u wt=3.259u wsw=0.35u

.ends aaf_core
