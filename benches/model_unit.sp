* aaf model: the unit's differential output current against its input and output, for the third-order terms

.include netlist/aaf_tune.spice
.include benches/model_rail.spice

* Input and output swing together at two slow, unrelated frequencies, so that the record covers
* the plane of the two differential voltages. At these rates the charging currents are a few
* 1e-4 of the output current and, being out of phase, fall out of the static fit.
xgm gip gin gop gon vt 0 ota
vgip gip cm dc 0 sin(0 0.2 20k)
vgin gin cm dc 0 sin(0 -0.2 20k)
vgop gop cm dc 0 sin(0 0.2 32.36k)
vgon gon cm dc 0 sin(0 -0.2 32.36k)

.control
set num_threads=1
set wr_singlescale
option numdgt=8
tran 50n 500u
wrdata model_unit.txt v(gip,gin) v(gop,gon) i(vgop) i(vgon)
.endc

.end
