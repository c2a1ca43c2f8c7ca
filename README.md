# aaf: baseband anti-aliasing filter for a broadcast-TV receiver

aaf is the anti-aliasing filter of one I/Q channel of a broadcast-TV receiver on IHP SG13G2. It is
a sixth-order Gm-C Butterworth lowpass, a simulation of the doubly terminated LC ladder Rs, L1, C2,
L3, C4, L5, C6, RL, built from one transconductor unit: Nauta's six-inverter cell in sg13_hv devices.
The cut-off is 7.5, 8.0 or 8.5 MHz, selected by the pins bw[1:0], and it is untrimmed. A replica loop
holds every unit's transconductance at 1/R of an on-chip rppd and rsil resistor by moving the
inverters' shared supply rail vt, so the cut-off follows the RC product of that resistor and the
node capacitors. A quarter of each node capacitor is PMOS gate capacitance, whose oxide corner moves
against the MIM's, which keeps the untrimmed spread inside 20%.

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

Figures from the schematic (every analog block at transistor level, the control logic as its
synthesised standard-cell netlist at transistor level), from `signoff sim` runs of this revision.
The whole-grid figures are in the CI log of `signoff run signoff/aaf.toml`.

RESULTS_TABLE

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
