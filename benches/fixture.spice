* aaf bench fixture: supplies, 500 ohm sources at the filter's common mode, kit buffers on the
* logic pins, 1 pF and 10 pF loads

.param sig_amp=0 sig_freq=2meg cload=1p cm_offset=0 cm_step=0 cm_delay=1u bw1_level=0 bw0_level=0
+ test_level=0 test_delay=20n rst_level=0 rst_delay=10n clk_level=0 clk_delay=50n clk_cycles=1
+ code=64 trim_run_level=0

* supplies, flat unless the start-up bench ramps them
vvdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vvddd vddd 0 dc {vddd} pwl(0 {vddd} 1 {vddd})

* input: the mixer ahead, 500 ohm a side. Its own common-mode loop takes vcm as its reference
* through a slow low-pass and holds its output cm_offset away from it, so vcm carries no DC load
* and nothing copies it ideally back into the filter's input.
rmixref vcm cmref 10k
cmixref cmref 0 20p
vcmoff cm0 cmref dc {cm_offset}
vcmstep cm cm0 dc 0 pwl(0 0 {cm_delay} 0 {cm_delay+1n} {cm_step})
vsigp sp cm dc 0 ac 0.5 sin(0 {sig_amp} {sig_freq})
vsign sn cm dc 0 ac -0.5 sin(0 {-sig_amp} {sig_freq})
rsp sp inp 500
rsn sn inn 500

* next stage: 1 pF a side (cload, 0.9 to 1.1 pF with the integrator's padding), tester: 10 pF
xloadp outp 0 cap_cmim w={sqrt(cload/1.5e-3)} l={sqrt(cload/1.5e-3)} m=1
xloadn outn 0 cap_cmim w={sqrt(cload/1.5e-3)} l={sqrt(cload/1.5e-3)} m=1
xloadt tout 0 cap_cmim w=81.6u l=81.6u m=1

* logic pins, each driven by a kit buffer on vddd as the receiver's own logic would drive it,
* loaded by the pin. The PWL sources give the buffers' inputs 1 ns edges; each pin gets the
* buffer's own edge and output resistance (sg13g2_buf_1 into the clock's nine flops rises from 10
* to 90% in 0.19 ns at fast, -40 C).
* Decks that alter vbw1 and vbw0 move the buffers' inputs. Normal mode holds rst_n low so the
* operating point is defined.
.param logic_edge=1n
vbw1 bw1_in 0 dc {bw1_level}
vbw0 bw0_in 0 dc {bw0_level}
vtest test_in 0 dc 0 pwl(0 0 {test_delay} 0 {test_delay+logic_edge} {test_level})
vclk clk_in 0 dc 0 pulse(0 {clk_level} {clk_delay} {logic_edge} {logic_edge} {25n-logic_edge} 50n {clk_cycles})
vrst rst_in 0 dc 0 pwl(0 0 {rst_delay} 0 {rst_delay+logic_edge} {rst_level})

xbufbw1 bw1 bw1_in vddd 0 sg13g2_buf_1
xbufbw0 bw0 bw0_in vddd 0 sg13g2_buf_1
xbuftest test test_in vddd 0 sg13g2_buf_1
xbufrst rst_n rst_in vddd 0 sg13g2_buf_1
xbufclk clk clk_in vddd 0 sg13g2_buf_1

* Outputs of the trim logic, which acts in no transistor-level run: trim_run idle and the code
* (default the reset code, mid-scale), each from a kit buffer as the logic's own cells drive them.
* The down-shifted oscillation is loaded by one kit gate input, as the trim logic's synchroniser.
vtrimrun trim_run_in 0 dc {trim_run_level}
xbuftrimrun trim_run trim_run_in vddd 0 sg13g2_buf_1
vcode6 code6_in 0 dc {vddd*(floor(code/64)-2*floor(code/128))}
vcode5 code5_in 0 dc {vddd*(floor(code/32)-2*floor(code/64))}
vcode4 code4_in 0 dc {vddd*(floor(code/16)-2*floor(code/32))}
vcode3 code3_in 0 dc {vddd*(floor(code/8)-2*floor(code/16))}
vcode2 code2_in 0 dc {vddd*(floor(code/4)-2*floor(code/8))}
vcode1 code1_in 0 dc {vddd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_in 0 dc {vddd*(code-2*floor(code/2))}
xbufcode6 code6 code6_in vddd 0 sg13g2_buf_1
xbufcode5 code5 code5_in vddd 0 sg13g2_buf_1
xbufcode4 code4 code4_in vddd 0 sg13g2_buf_1
xbufcode3 code3 code3_in vddd 0 sg13g2_buf_1
xbufcode2 code2 code2_in vddd 0 sg13g2_buf_1
xbufcode1 code1 code1_in vddd 0 sg13g2_buf_1
xbufcode0 code0 code0_in vddd 0 sg13g2_buf_1
xoscload osc_q osc vddd 0 sg13g2_buf_1
