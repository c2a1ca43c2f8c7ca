* aaf cmstep: common-mode settling after a 100 mV input step and a current step into every state node

.include netlist/aaf_top.spice
.include benches/fixture.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc aaf_top


.param cm_step=0.1 cm_delay=1u bw1_level={vddd}

* The output sits far down the ladder and sees little of an input step, so each state node
* also gets 40 uA into both sides, which moves its common mode by 20 mV or more.
.param node_step=40u
ix1p 0 xdut.xbody.xcore.x1p pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})
ix1n 0 xdut.xbody.xcore.x1n pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})
in2p 0 xdut.xbody.xcore.n2p pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})
in2n 0 xdut.xbody.xcore.n2n pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})
ix3p 0 xdut.xbody.xcore.x3p pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})
ix3n 0 xdut.xbody.xcore.x3n pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})
in4p 0 xdut.xbody.n4p pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})
in4n 0 xdut.xbody.n4n pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})
ix5p 0 xdut.xbody.xcore.x5p pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})
ix5n 0 xdut.xbody.xcore.x5n pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})
in6p 0 outp pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})
in6n 0 outn pwl(0 0 {cm_delay} 0 {cm_delay+1n} {node_step})

.tran 1n 2.5u

.control
set num_threads=1

* The operating point at reltol 1e-3 and 10 ns steps for 3 us, as in the ac bench, where the
* reasons and the comparison stand; the transient stops after its first step, and runs on at the
* configuration's reltol of 1e-4.
option reltol=1e-3
optran 0 0 0 10n 3u 0
stop when time > 0
run
delete all
option reltol=1e-4
resume
wrdata cmstep_nodes.txt (v(xdut.xbody.xcore.x1p)+v(xdut.xbody.xcore.x1n))/2 (v(xdut.xbody.xcore.n2p)+v(xdut.xbody.xcore.n2n))/2 (v(xdut.xbody.xcore.x3p)+v(xdut.xbody.xcore.x3n))/2 (v(xdut.xbody.n4p)+v(xdut.xbody.n4n))/2 (v(xdut.xbody.xcore.x5p)+v(xdut.xbody.xcore.x5n))/2 (v(outp)+v(outn))/2
.endc

.end
