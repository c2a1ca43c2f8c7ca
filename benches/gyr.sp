* gyr: resonance of the drawn L3 gyrator with the x3 and n4 capacitor banks, 8.5 MHz band

.include build/cells/capbank.spice
.include build/cells/isosw.spice
.include build/cells/bias.spice
.include build/cells/vcmref.spice
.include build/cells/replica.spice
.include build/cells/tuneamp.spice
.include build/cells/pass.spice

vvdd vdd 0 {vdd}

* tuning loop and pass device, as aaf_tune and xpass in aaf_top
xbias vdd 0 nb pb bias
xvcm vt vcm 0 vcmref
xrep vt vcm nb ep en 0 replica
xamp vdd 0 ep en gate pb tuneamp
xpass vdd gate vt 0 pass

* L3, its a port on the n2 side and its b port on the n4 side
xl3 ap an bp bn xp xn vt 0 gyrator

* n2 shorted by the isolation switch, as in test mode
xiso ap an vdd 0 isosw

* Banks a and b off leave the 8.5 MHz band, and the trim banks are at the reset code (t6 on).
* The sizes follow xc3 and xc4 in aaf_core.
xc3 xp xn 0 0 vdd 0 0 0 0 0 0 0 capbank wbase=41.06u lbase=41.16u wa=24.59u wb=26.19u wt=6.293u wsw=1.31u
xc4 bp bn 0 0 vdd 0 0 0 0 0 0 0 capbank wbase=40.94u lbase=41.04u wa=24.59u wb=26.19u wt=6.293u wsw=1.31u

* differential probe current into the b port
iacp 0 bp dc 0 ac 0.5
iacn bn 0 dc 0 ac 0.5

* starting guess for the tuning loop's operating point
.nodeset v(vt)=2.0 v(gate)={vdd-1} v(xamp.x)=0.9

.control
set num_threads=1
op
let vt_v = v(vt)
echo "vt_v = $&vt_v"

* The resonance is where the admittance seen at the b port turns from inductive to
* capacitive. A run with no such crossing keeps fres at zero and fails the row.
ac lin 601 2meg 8meg
let y = 1/(v(bp)-v(bn))
let b = imag(y)
let fres = 0
meas ac fres when b=0 rise=1
let fres_mhz = fres/1e6
let fres_err_pct = 100*(fres/(8.5e6/1.9319) - 1)
echo "fres_mhz = $&fres_mhz"
echo "fres_err_pct = $&fres_err_pct"
.endc

.end
