* aaf model bench: the rail vt as the tuning loop sets it, with the ladder's units as its load

vvdd vdd 0 dc {vdd}

* tuning loop and pass device, as in aaf_top
xtune vdd 0 vt vcm nb pb gate aaf_tune
xpass vdd gate vt 0 pass

* The ladder's fourteen units as the loop's load, each with its outputs on its inputs so that it
* draws its own current at its trip point
xload1 l1p l1n l1p l1n vt 0 ota
xload2 l2p l2n l2p l2n vt 0 ota
xload3 l3p l3n l3p l3n vt 0 ota
xload4 l4p l4n l4p l4n vt 0 ota
xload5 l5p l5n l5p l5n vt 0 ota
xload6 l6p l6n l6p l6n vt 0 ota
xload7 l7p l7n l7p l7n vt 0 ota
xload8 l8p l8n l8p l8n vt 0 ota
xload9 l9p l9n l9p l9n vt 0 ota
xload10 l10p l10n l10p l10n vt 0 ota
xload11 l11p l11n l11p l11n vt 0 ota
xload12 l12p l12n l12p l12n vt 0 ota
xload13 l13p l13n l13p l13n vt 0 ota
xload14 l14p l14n l14p l14n vt 0 ota

* The probes hold every node at a copy of vcm, so that vcmref carries no load.
ecm cm 0 vcm 0 1
