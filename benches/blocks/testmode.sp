* testmode block check: L3 and C4 resonator with isolation switches, negr and testbuf
* the four corner lines below are set per run, for example ss with cap_wcs at -40 C with vtune 2.125 and vsupply 3.0,
* or ff with cap_bcs at 85 C with vtune 2.018 and vsupply 3.6

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vtune=2.071 vsupply=3.3

.include ../../build/cells/ota.spice
.include ../../build/cells/isosw.spice
.include ../../build/cells/negr.spice
.include ../../build/cells/testbuf.spice

* supplies, with ammeters on the test-mode cells
* vt stands in for the tuning loop at the value that gives gm = 0.4 mS at this corner
vt vt 0 {vtune}
vdd vdd 0 {vsupply}
vnegr vt vtnegr 0
vbufvt vt vtbuf 0
vbufdd vdd vddbuf 0

* bias reference, as the bias block's 20 uA diode
iref vdd nb 20u
xmref nb nb 0 0 sg13_hv_nmos w=10u l=2u ng=2 m=1

* L3 gyrator between n2 and n4 through x3
xa n2p n2n x3n x3p vt 0 ota
xb x3p x3n n2p n2n vt 0 ota
xc n4p n4n x3p x3n vt 0 ota
xd x3p x3n n4n n4p vt 0 ota

* L5 units that touch n4 and x5
xe n4p n4n x5n x5p vt 0 ota
xf x5p x5n n4p n4n vt 0 ota

* node capacitors at the 8.5 MHz values; the units' own capacitance comes on top, so the
* frequency lands below fc/1.9319 and moves with the cap corner, and f_lin is the reference
xc2p n2p 0 cap_cmim w=84u l=84u m=1
xc2n n2n 0 cap_cmim w=84u l=84u m=1
xc3p x3p 0 cap_cmim w=98.16u l=98.16u m=1
xc3n x3n 0 cap_cmim w=98.16u l=98.16u m=1
xc4p n4p 0 cap_cmim w=98.16u l=98.16u m=1
xc4n n4n 0 cap_cmim w=98.16u l=98.16u m=1
xc5p x5p 0 cap_cmim w=84u l=84u m=1
xc5n x5n 0 cap_cmim w=84u l=84u m=1

* test-mode cells
xs2 n2p n2n g 0 isosw
xs5 x5p x5n g 0 isosw
xneg n4p n4n en enb kick nb vtnegr 0 negr
xbuf n4p n4n en vtbuf vddbuf tout 0 testbuf
xct tout 0 cap_cmim w=81.6u l=81.6u m=1

* controls: isolation and enable held on, kick for 100 ns at 0.3 us
vg g 0 {vsupply}
ven en 0 {vsupply}
venb enb 0 0
vkick kick 0 pulse(0 {vsupply} 0.3u 1n 1n 100n 1)

* differential probe current for the small-signal resonance
iacp 0 n4p dc 0 ac 0.5
iacn n4n 0 dc 0 ac 0.5

.options method=gear reltol=1e-4
.csparam vs={vsupply}

.control
set num_threads=1
let tkick = 0.3e-6
let tstop = 5e-6
let vmid = 0.5*vs
let vlow = 0.1*vs
let vhigh = 0.9*vs
let vsup = vs

* small-signal resonance with the negative resistance on
op
ac lin 401 3.5meg 5.5meg
let y = 1/(v(n4p)-v(n4n))
let b = imag(y)
let gside = real(y)
meas ac f_lin when b=0
meas ac g_net find gside at=f_lin
let f_lin_mhz = f_lin/1e6
let g_net_us = 1e6*g_net
echo "f_lin_mhz = $&f_lin_mhz"
echo "g_net_us = $&g_net_us"
set flin = $&f_lin_mhz
set gnet = $&g_net_us

* the same with both cells off, for the loss the negr must beat
alter ven dc=0
alter venb dc=$&vsup
ac lin 401 3.5meg 5.5meg
let y = 1/(v(n4p)-v(n4n))
let b = imag(y)
let gside = real(y)
meas ac f_off when b=0
meas ac g_loss find gside at=f_off
let f_off_mhz = f_off/1e6
let g_loss_us = 1e6*g_loss
echo "f_off_mhz = $&f_off_mhz"
let g_negr_us = $gnet - g_loss_us
echo "g_loss_us = $&g_loss_us"
echo "g_negr_us = $&g_negr_us"

* start-up from the kick, amplitude just after it and over the last microsecond
alter ven dc=$&vsup
alter venb dc=0
tran 1n $&tstop 0 1n
let vd = v(n4p)-v(n4n)
meas tran v_hi max vd from=4e-6 to=5e-6
meas tran v_lo min vd from=4e-6 to=5e-6
meas tran k_hi max vd from=0.4e-6 to=0.7e-6
meas tran k_lo min vd from=0.4e-6 to=0.7e-6
let osc_amp_mv = 500*(v_hi-v_lo)
let kick_amp_mv = 500*(k_hi-k_lo)
let level = 0.05
meas tran t50 when vd=$&level rise=1
let level = 0.9e-3*osc_amp_mv
meas tran t90 when vd=$&level rise=1
let start_50mv_ns = 1e9*(t50-tkick)
let start_90pct_ns = 1e9*(t90-tkick)
echo "kick_amp_mv = $&kick_amp_mv"
echo "start_50mv_ns = $&start_50mv_ns"
echo "start_90pct_ns = $&start_90pct_ns"
echo "osc_amp_mv = $&osc_amp_mv"

* tout over periods 9 to 13, where a tester would count, and the resonator once settled
meas tran tout_t1 when v(tout)=$&vmid rise=9
meas tran tout_t2 when v(tout)=$&vmid rise=13
meas tran tout_f1 when v(tout)=$&vmid fall=1 td=$&tout_t1
meas tran t_rise trig v(tout) val=$&vlow rise=10 targ v(tout) val=$&vhigh rise=10
meas tran t_fall trig v(tout) val=$&vhigh fall=10 targ v(tout) val=$&vlow fall=10
meas tran tout_hi max v(tout) from=4e-6 to=5e-6
meas tran tout_lo min v(tout) from=4e-6 to=5e-6
meas tran i_vdd avg i(vbufdd) from=4e-6 to=5e-6
meas tran i_negr avg i(vnegr) from=4e-6 to=5e-6
meas tran i_bufvt avg i(vbufvt) from=4e-6 to=5e-6
meas tran vd_t1 when vd=0 rise=1 td=3.8e-6
meas tran vd_t2 when vd=0 rise=4 td=3.8e-6
let tout_freq_mhz = 4e-6/(tout_t2-tout_t1)
let f_steady_mhz = 3e-6/(vd_t2-vd_t1)
let f_shift_pct = 100*(tout_freq_mhz/$flin - 1)
let f_steady_shift_pct = 100*(f_steady_mhz/$flin - 1)
let f_nominal_err_pct = 100*(tout_freq_mhz/4.3998-1)
let tout_duty_pct = 100*(tout_f1-tout_t1)/(tout_t2-tout_t1)*4
let tout_rise_ns = 1e9*t_rise
let tout_fall_ns = 1e9*t_fall
let tout_swing_v = tout_hi-tout_lo
let i_buf_vdd_ua = 1e6*i_vdd
let i_buf_vt_ua = 1e6*i_bufvt
let i_negr_ua = 1e6*i_negr
echo "tout_freq_mhz = $&tout_freq_mhz"
echo "f_shift_pct = $&f_shift_pct"
echo "f_steady_shift_pct = $&f_steady_shift_pct"
echo "f_nominal_err_pct = $&f_nominal_err_pct"
echo "tout_duty_pct = $&tout_duty_pct"
echo "tout_rise_ns = $&tout_rise_ns"
echo "tout_fall_ns = $&tout_fall_ns"
echo "tout_swing_v = $&tout_swing_v"
echo "i_negr_ua = $&i_negr_ua"
echo "i_buf_vt_ua = $&i_buf_vt_ua"
echo "i_buf_vdd_ua = $&i_buf_vdd_ua"
wrdata testmode_tran.txt vd v(tout)

* off state with the same kick, where nothing may draw current and tout stays low
alter ven dc=0
alter venb dc=$&vsup
tran 1n 1u 0 1n
meas tran off_negr avg i(vnegr) from=0.5e-6 to=1e-6
meas tran off_bufvt avg i(vbufvt) from=0.5e-6 to=1e-6
meas tran off_bufdd avg i(vbufdd) from=0.5e-6 to=1e-6
meas tran off_tout max v(tout) from=0.1e-6 to=1e-6
let off_current_na = 1e9*(abs(off_negr)+abs(off_bufvt)+abs(off_bufdd))
echo "off_current_na = $&off_current_na"
echo "off_tout_v = $&off_tout"
.endc
.end
