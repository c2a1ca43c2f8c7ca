* aaf tune: the tuning loop alone, with the ladder's 14 units on its rail, and the gm that it sets

* supplies
vvdd vdd 0 dc {vdd}

* tuning loop, wired as in aaf_top
xbias vdd 0 nb pb bias
xvcm vt vcm 0 vcmref
xrep vt vcm nb ep en 0 replica
xamp vdd 0 ep en gate pb tuneamp
xpass vdd gate vt 0 pass

* the ladder's 14 units, all measured together so that their own mismatch averages out
vgip gip vcm dc 0 ac 0.5
vgin gin vcm dc 0 ac -0.5
vgop gop vcm 0
vgon gon vcm 0
xu1 gip gin gop gon vt 0 ota
xu2 gip gin gop gon vt 0 ota
xu3 gip gin gop gon vt 0 ota
xu4 gip gin gop gon vt 0 ota
xu5 gip gin gop gon vt 0 ota
xu6 gip gin gop gon vt 0 ota
xu7 gip gin gop gon vt 0 ota
xu8 gip gin gop gon vt 0 ota
xu9 gip gin gop gon vt 0 ota
xu10 gip gin gop gon vt 0 ota
xu11 gip gin gop gon vt 0 ota
xu12 gip gin gop gon vt 0 ota
xu13 gip gin gop gon vt 0 ota
xu14 gip gin gop gon vt 0 ota


.control
set num_threads=1
op
let vt_v = v(vt)
let err_mv = 1000*(v(ep)-v(en))
print vt_v err_mv
ac lin 1 10k 10k
let gm_us = 1e6*real(i(vgon)-i(vgop))/14
print gm_us
.endc
.end
