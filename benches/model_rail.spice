* aaf model bench: the rail vt as the tuning loop sets it

* The loop holds gm whatever the rail carries: with the ladder's fourteen units as its load, vt
* moved by 0.5 uV at tt, 3.3 V, 27 C, so the rail carries only the probes.

vvdd vdd 0 dc {vdd}

* tuning loop and pass device, as in aaf_top
xtune vdd 0 vt vcm nb pb gate aaf_tune
xpass vdd gate vt 0 pass

* The probes hold every node at a copy of vcm, so that vcmref carries no load.
ecm cm 0 vcm 0 1
