# Level shifter failed at low logic supply

A first cut of the 1.2 V to vdd level shifter with 4 um pull-downs stopped switching at ss, -40 C and
vdd 3.6 V once vddd fell to 0.85 V, leaving little margin to the 1.08 V corner.

Fix: 6 um pull-downs (two fingers) and a deliberately weak 1 um by 3 um PMOS latch. The shifter then
switches down to vddd 0.9 V at that corner, and within 10 ns at every corner with 1 pF loads.
