# Clock tree root over its fanout limit with the trim logic

With the self-trim the block went from 9 to 66 flops. The first run of the stock flow on it
(`FLOW_HOME=/opt/orfs/flow flow/run.sh`, 100 um core, CTS_BUF_DISTANCE of 100 um) routed with no
violation and positive slack at both corners, but the finish report listed the clock root buffer
clkbuf_0_clk driving 16 pins against Liberty's fanout limit of 8.

Cause: the clock tree step clustered the 66 sinks into 16 groups of four or five and built an H-tree
of four levels whose segments are about 18 um long. With 100 um between buffers no branch point got
a buffer, so the root drove all 16 leaf buffers. None of the three figures that the script prints
reads the fanout check.

Fix: CTS_BUF_DISTANCE of 20 um, which puts a buffer at every level of the tree (31 clock buffers).
The finish report then lists no fanout, slew or capacitance violation, and the route and the slacks
stay clean.
