* aaf_tune: the loop that sets the rail vt, for the ladder and the model bench's blocks

.subckt aaf_tune vdd vss vt vcm nb pb gate
xbias vdd vss nb pb bias
xvcm vt vcm vss vcmref
xrep vt vcm nb ep en vss replica
xamp vdd vss ep en gate pb tuneamp
.ends aaf_tune
