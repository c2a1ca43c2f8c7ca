* Tuning loop block check: bias, vcmref, replica, tuneamp and pass with the ladder's 14 units on vt
* Run from a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2, once scripts/netlist_cell.sh has built the six cells.

* process corner, set per run (slow: mos_ss res_wcs cap_wcs, fast: mos_ff res_bcs cap_bcs)
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../../build/cells/ota.spice
.include ../../build/cells/bias.spice
.include ../../build/cells/vcmref.spice
.include ../../build/cells/replica.spice
.include ../../build/cells/tuneamp.spice
.include ../../build/cells/pass.spice

.param vsup=3.3

* Supply. Its PWL is flat except during the start-up transient, because a failed
* operating point falls back to a transient one that would start from the PWL.
Vdd vdd 0 DC {vsup} PWL(0 {vsup} 1 {vsup})

* loop, with ammeters on each block's supply
Vsb vdd vddb 0
Vsa vdd vdda 0
Vsv vt vtv 0
Vsr vt vtr 0
Vsl vt vtl 0
Xbias vddb 0 nb pb bias
Xamp vdda 0 ep en aout pb tuneamp
Xpass vdd gate vt 0 pass
Xvcm vtv vcm 0 vcmref
Xrep vtr vcm nb ep en 0 replica

* ladder load: 13 units at rest and one measured unit
Xl1 vcm vcm vcm vcm vtl 0 ota
Xl2 vcm vcm vcm vcm vtl 0 ota
Xl3 vcm vcm vcm vcm vtl 0 ota
Xl4 vcm vcm vcm vcm vtl 0 ota
Xl5 vcm vcm vcm vcm vtl 0 ota
Xl6 vcm vcm vcm vcm vtl 0 ota
Xl7 vcm vcm vcm vcm vtl 0 ota
Xl8 vcm vcm vcm vcm vtl 0 ota
Xl9 vcm vcm vcm vcm vtl 0 ota
Xl10 vcm vcm vcm vcm vtl 0 ota
Xl11 vcm vcm vcm vcm vtl 0 ota
Xl12 vcm vcm vcm vcm vtl 0 ota
Xl13 vcm vcm vcm vcm vtl 0 ota
Xgm gip gin gop gon vtl 0 ota
Vgip gip vcm DC 0 AC 0
Vgin gin vcm DC 0 AC 0
Vgop gop vcm 0
Vgon gon vcm 0

* copy of R_ref for its value at this corner and temperature
Ifix 0 fa 40u
Vfix fb 0 1.0
XF1 fa f1 0 rppd w=1e-6 l=1.34e-6 m=1 b=0
XF2 f1 f2 0 rppd w=1e-6 l=1.34e-6 m=1 b=0
XF3 f2 f3 0 rppd w=1e-6 l=1.34e-6 m=1 b=0
XF4 f3 f4 0 rsil w=2e-6 l=1e-6 m=1 b=0
XF5 f4 f5 0 rppd w=1e-6 l=1.34e-6 m=1 b=0
XF6 f5 f6 0 rppd w=1e-6 l=1.34e-6 m=1 b=0
XF7 f6 f7 0 rppd w=1e-6 l=1.34e-6 m=1 b=0
XF8 f7 fb 0 rsil w=2e-6 l=1e-6 m=1 b=0

* Measurement fixture at the amplifier output, not part of the design. Lbrk and Cbrk
* break the loop for the L-C loop gain, and Vinj and Iinj are the two injections of
* Middlebrook's method, which keeps the pass gate's load on the amplifier. Each pair
* is shorted or idle outside its own analysis.
Vinj amid aout DC 0 AC 0
Iinj 0 amid DC 0 AC 0
Lbrk amid gate 1e-9
Cbrk gate cinj 1e-18
Vlc cinj 0 DC 0 AC 0

* The closed loop's operating point does not converge from zero at -40 C, and the
* transient fallback cannot settle through the L-C fixture, so three nodes get a start.
.nodeset v(aout)={vsup-1} v(vt)=2.0 v(xamp.x)=0.9

.control
set num_threads=1
option reltol=1e-4 method=gear
set rlist = ( )

foreach vs 3.0 3.3 3.6
 alterparam vsup=$vs
 reset
 foreach tc -40 27 85
  set temp=$tc
  echo "point: vdd $vs V, $tc C"

* operating point
  op
  let vt_v = v(vt)
  let vcm_v = v(vcm)
  let err_mv = 1000*(v(ep)-v(en))
  let idd_ma = -1000*i(vdd)
  let iloop_ua = 1e6*(i(vsb)+i(vsa)+i(vsv))
  let irep_ua = 1e6*i(vsr)
  let ilad_ma = 1000*i(vsl)
  let rref_ohm = (v(fa)-v(fb))/40e-6
  print vt_v vcm_v err_mv idd_ma iloop_ua irep_ua ilad_ma rref_ohm
  set vt_op = "$&vt_v"
  set rref = "$&rref_ohm"
  set rlist = ( $rlist $rref )

* differential gm of the measured unit against 1/R_ref
  alter @vgip[acmag]=0.5
  alter @vgin[acmag]=0.5
  alter @vgin[acphase]=180
  ac lin 1 1k 1k
  let gm_us = 1e6*real(i(vgon)-i(vgop))
  let gm_err_pct = 100*(gm_us*1e-6*$rref - 1)
  print gm_us gm_err_pct
  alter @vgip[acmag]=0
  alter @vgin[acmag]=0

* loop gain, L-C break
  alter lbrk 1e9
  alter cbrk 1
  alter @vlc[acmag]=1
  ac dec 20 10 1g
  let tlc = -v(aout)/v(gate)
  let tmag = mag(tlc)
  let tph = 180/pi*cph(tlc)
  let gdc_lc_db = db(tmag[0])
  let fc_lc = 0
  let phc = -999
  meas ac fc_lc when tmag=1 fall=1
  meas ac phc find tph at=fc_lc
  let pm_lc_deg = 180+phc
* a loop with positive feedback at DC (inputs swapped) reads -999
  if abs(tph[0]) > 90
    let pm_lc_deg = -999
  end
  let fc_lc_mhz = fc_lc/1e6
  print gdc_lc_db fc_lc_mhz pm_lc_deg
  alter @vlc[acmag]=0
  alter lbrk 1e-9
  alter cbrk 1e-18

* loop gain, Middlebrook double injection
  alter @vinj[acmag]=1
  ac dec 20 10 1g
  let tv = -v(aout)/v(amid)
  set vplot = "$curplot"
  alter @vinj[acmag]=0
  alter @iinj[acmag]=1
  ac dec 20 10 1g
  let ti = i(vinj)/(1-i(vinj))
  let tmb = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
  let tmag = mag(tmb)
  let tph = 180/pi*cph(tmb)
  let fc_mb = 0
  let phm = -999
  meas ac fc_mb when tmag=1 fall=1
  meas ac phm find tph at=fc_mb
  let pm_mb_deg = 180+phm
  if abs(tph[0]) > 90
    let pm_mb_deg = -999
  end
  let fc_mb_mhz = fc_mb/1e6
  print fc_mb_mhz pm_mb_deg
  alter @iinj[acmag]=0

* start-up: 10 us supply ramp, time to stay within 1% of the operating point
  alter @vdd[pwl] = [ 0 0 10u $vs 1 $vs ]
  tran 20n 80u
  let band = abs(v(vt)-$vt_op) - 0.01*$vt_op
  let tset = 1
  meas tran tset when band=0 cross=last
  let settle_us = 1e6*tset
  let vt_end = v(vt)[length(v(vt))-1]
  print settle_us vt_end
  alter @vdd[pwl] = [ 0 $vs 1 $vs ]
  destroy all
 end
end

* R_ref tempco from -40 to 85 C
let rref_tc_ppm = 1e6*($rlist[3]-$rlist[1])/$rlist[2]/125
print rref_tc_ppm
.endc
.end
