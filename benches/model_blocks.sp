* aaf model parameters: unit, gyrators, capacitor banks and node loads on the loop's own rail

.include netlist/aaf_tune.spice
.include benches/model_rail.spice

* Node capacitor banks in each band, sized as in aaf_core. The bench's script writes their probes
* and instances into the run folder.
.include model_capbanks.spice

* transconductance: differential input, outputs held
vgip gip cm dc 0 ac 0.5
egin gin cm gip cm -1
xgm gip gin gop gon vt 0 ota
vgop gop cm 0
vgon gon cm 0

* output admittance: inputs held, differential drive on the outputs
vop oop cm dc 0 ac 0.5
eon oon cm oop cm -1
xgo cm cm oop oon vt 0 ota

* drawn gyrator, one port driven at a time with the other two held
vga gap cm dc 0 ac 0.5
ega gan cm gap cm -1
xga gap gan cm cm cm cm vt 0 gyrator
vgb gbp cm dc 0 ac 0.5
egb gbn cm gbp cm -1
xgb cm cm gbp gbn cm cm vt 0 gyrator
vgx gxp cm dc 0 ac 0.5
egx gxn cm gxp cm -1
xgx cm cm cm cm gxp gxn vt 0 gyrator

* isolation switch, open as in normal mode
vis isp cm dc 0 ac 0.5
eis isn cm isp cm -1
xis isp isn 0 0 isosw

* n4's test-mode cells, off: negative-resistance cell and tout buffer
vtm tmp cm dc 0 ac 0.5
etm tmn cm tmp cm -1
xneg tmp tmn 0 vdd 0 nb vt 0 negr
xbuf tmp tmn 0 vt vdd tout 0 testbuf
ctout tout 0 10p


.control
set num_threads=1
set wr_singlescale
option numdgt=8

* The transient operating point runs for 3 us in 10 ns steps here, in place of the
* configuration's 4 us and 5 ns. These blocks hold no logic; at reltol 1e-4 the parameters agreed
* with those of a 10 us point within 1e-5 at tt and at the slow and fast corners' -40 C, 3.0 V and
* 85 C, 3.6 V points. At reltol 1e-3, as in the ac bench, they matched the CI run of 2eb3018 to
* six digits at the model bench's four tt points. The ac run's own point is kept and printed.
option reltol=1e-3
optran 0 0 0 10n 3u 0
option keepopinfo

* Admittances at 8 MHz. A driven probe's i() is the current into the block, negated.
ac lin 1 8meg 8meg
wrdata model_y.txt i(vgip) i(vgop) i(vgon) i(vop) i(vga) i(vgb) i(vgx) i(vis) i(vtm)
wrdata model_banks.txt i(vcb_x1_8p5) i(vcb_n2_8p5) i(vcb_x3_8p5) i(vcb_n4_8p5) i(vcb_x5_8p5) i(vcb_n6_8p5) i(vcb_x1_8p0) i(vcb_n2_8p0) i(vcb_x3_8p0) i(vcb_n4_8p0) i(vcb_x5_8p0) i(vcb_n6_8p0) i(vcb_x1_7p5) i(vcb_n2_7p5) i(vcb_x3_7p5) i(vcb_n4_7p5) i(vcb_x5_7p5) i(vcb_n6_7p5)
setplot previous
print v(vt) v(vcm)
.endc

.end
