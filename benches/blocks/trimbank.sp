* trimbank block check: x3's capacitor bank at each of the 128 trim codes, in the 8.5 and 7.5 MHz bands
* the corner lines below are set per run: ss with cap_wcs at -40 C and vsupply 3.0, or ff with
* cap_bcs at 85 C and vsupply 3.6

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=3.3

* The off switches' plates have no DC path but their junctions, so they get the sign-off
* configuration's 1 nS to ground, as in the whole filter.
.option rshunt=1e9 reltol=1e-4

.include ../../build/cells/capbank.spice

vdd vdd 0 {vsupply}
vsa sa 0 0
vsb sb 0 0
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* differential probe at the ladder's common mode, sizes as xc3 in aaf_core
vcm cm 0 0.9
vp p cm dc 0 ac 0.5
en n cm p cm -1
xc3 p n sa sb t6 t5 t4 t3 t2 t1 t0 0 capbank wbase=41.06u lbase=41.16u wa=24.59u wb=26.19u wt=6.293u wsw=1.31u

.control
set num_threads=1
let high = @vdd[dc]
let omega = 2*pi*8e6
setplot const
let c8p5 = vector(128)
let c7p5 = vector(128)

* capacitance a side at 8 MHz for every code, 8.5 MHz band (banks off) then 7.5 MHz (both on)
let band = 0
while band < 2
  alter vsa dc = $&band*$&high
  alter vsb dc = $&band*$&high
  let code = 0
  while code < 128
    let level = high*(floor(code/64) - 2*floor(code/128))
    alter vt6 dc = $&level
    let level = high*(floor(code/32) - 2*floor(code/64))
    alter vt5 dc = $&level
    let level = high*(floor(code/16) - 2*floor(code/32))
    alter vt4 dc = $&level
    let level = high*(floor(code/8) - 2*floor(code/16))
    alter vt3 dc = $&level
    let level = high*(floor(code/4) - 2*floor(code/8))
    alter vt2 dc = $&level
    let level = high*(floor(code/2) - 2*floor(code/4))
    alter vt1 dc = $&level
    let level = high*(code - 2*floor(code/2))
    alter vt0 dc = $&level
    ac lin 1 8meg 8meg
    if band = 0
      let const.c8p5[code] = 2*imag(-i(vp))/omega
    else
      let const.c7p5[code] = 2*imag(-i(vp))/omega
    end
    destroy
    let code = code + 1
  end
  let band = band + 1
end

* Each step is given in % of the whole node. The rest of the node is the gyrator's x port,
* 523 fF a side in the model bench at tt, held at that value at every corner because it is no MIM.
setplot const
let rest = 0.523e-12
let step8p5 = c8p5[1,127] - c8p5[0,126]
let step7p5 = c7p5[1,127] - c7p5[0,126]
let pct8p5 = 100*step8p5/(c8p5[0,126] + rest)
let pct7p5 = 100*step7p5/(c7p5[0,126] + rest)
let min_step_ff_8p5 = vecmin(step8p5)*1e15
let max_step_ff_8p5 = vecmax(step8p5)*1e15
let min_step_ff_7p5 = vecmin(step7p5)*1e15
let max_step_ff_7p5 = vecmax(step7p5)*1e15
let min_step_pct_8p5 = vecmin(pct8p5)
let max_step_pct_8p5 = vecmax(pct8p5)
let min_step_pct_7p5 = vecmin(pct7p5)
let max_step_pct_7p5 = vecmax(pct7p5)
let span_low_7p5 = (c7p5[0] + rest)/(c7p5[64] + rest)
let span_high_7p5 = (c7p5[127] + rest)/(c7p5[64] + rest)
let span_low_8p5 = (c8p5[0] + rest)/(c8p5[64] + rest)
let span_high_8p5 = (c8p5[127] + rest)/(c8p5[64] + rest)
let reset_pf_8p5 = c8p5[64]*1e12
echo "reset_pf_8p5 = $&reset_pf_8p5"
echo "min_step_ff_8p5 = $&min_step_ff_8p5"
echo "max_step_ff_8p5 = $&max_step_ff_8p5"
echo "min_step_ff_7p5 = $&min_step_ff_7p5"
echo "max_step_ff_7p5 = $&max_step_ff_7p5"
echo "min_step_pct_8p5 = $&min_step_pct_8p5"
echo "max_step_pct_8p5 = $&max_step_pct_8p5"
echo "min_step_pct_7p5 = $&min_step_pct_7p5"
echo "max_step_pct_7p5 = $&max_step_pct_7p5"
echo "span_8p5 = $&span_low_8p5 to $&span_high_8p5"
echo "span_7p5 = $&span_low_7p5 to $&span_high_7p5"
.endc

.end
