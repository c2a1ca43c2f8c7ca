* downshift block check: tout at 4.4 MHz down to vddd into one kit gate input
* the corner lines below are set per run: ss with cap_wcs at -40 C, vsupply 3.0 and vlogic 1.08,
* or ff with cap_bcs at 85 C, vsupply 3.6 and vlogic 1.32

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=3.3 vlogic=1.2 edge=5n

.include ../../build/cells/downshift.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vsupply}
vddd vddd 0 {vlogic}

* tout as the test buffer drives it into 10 pF
.param period={1/4.4meg}
vtout tout 0 pulse(0 {vsupply} 20n {edge} {edge} {period/2-edge} {period})
xdown tout osc vddd 0 downshift
xsync osc_q osc vddd 0 sg13g2_buf_1

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 0.1n 3u
* one period after 2 us, edges taken at half of each swing
let mid = @vdd[dc]/2
let half = @vddd[dc]/2
let low = 0.1*@vddd[dc]
let high = 0.9*@vddd[dc]
meas tran in_rise when v(tout)=mid rise=10
meas tran in_fall when v(tout)=mid fall=10
meas tran out_rise when v(osc)=half rise=10
meas tran out_fall when v(osc)=half fall=10
meas tran out_next when v(osc)=half rise=11
meas tran rise10 when v(osc)=low rise=10
meas tran rise90 when v(osc)=high rise=10
meas tran fall90 when v(osc)=high fall=10
meas tran fall10 when v(osc)=low fall=10
meas tran first when v(osc)=half rise=1
meas tran osc_max max v(osc) from=1u to=3u
meas tran osc_min min v(osc) from=1u to=3u
let periods = (out_next - first)/10
let f_out_mhz = 1/periods/1e6
let duty_pct = 100*(out_fall - out_rise)/periods
let delay_rise_ns = (out_rise - in_rise)*1e9
let delay_fall_ns = (out_fall - in_fall)*1e9
let rise_ns = (rise90 - rise10)*1e9
let fall_ns = (fall10 - fall90)*1e9
echo "f_out_mhz = $&f_out_mhz"
echo "duty_pct = $&duty_pct"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "osc_max_v = $&osc_max"
echo "osc_min_v = $&osc_min"
.endc

.end
