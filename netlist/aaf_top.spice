* aaf_top: the filter with its tuning loop, test-mode oscillator and control logic

.include aaf_core.spice
.include aaf_tune.spice
.include ../build/ctrl/aaf_seq.spice

* Everything the loop drives: pass device, ladder, sequencer, level shifters, test mode. The trim
* logic acts in no transistor-level run, because a trim lasts about a millisecond, so its outputs
* (trim_run and the selected band's code) and the down-shifted oscillation (osc) are pins here.
.subckt aaf_body vdd vss vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout
+ trim_run code6 code5 code4 code3 code2 code1 code0 osc vt nb gate
xpass vdd gate vt vss pass

xctrl clk rst_n bw1 bw0 test trim_run sel_a sel_b iso neg_en kick osc_en vddd vss aaf_seq

xls_a sel_a sa sab vddd vdd vss lvlshift
xls_b sel_b sb sbb vddd vdd vss lvlshift
xls_iso iso iso_h iso_hb vddd vdd vss lvlshift
xls_neg neg_en neg_h neg_hb vddd vdd vss lvlshift
xls_kick kick kick_h kick_hb vddd vdd vss lvlshift
xls_osc osc_en osc_h osc_hb vddd vdd vss lvlshift

* trim code to the capacitor banks' switches, held at the reset code outside a trim
xls_t6 code6 t6 t6b vddd vdd vss lvlshift
xls_t5 code5 t5 t5b vddd vdd vss lvlshift
xls_t4 code4 t4 t4b vddd vdd vss lvlshift
xls_t3 code3 t3 t3b vddd vdd vss lvlshift
xls_t2 code2 t2 t2b vddd vdd vss lvlshift
xls_t1 code1 t1 t1b vddd vdd vss lvlshift
xls_t0 code0 t0 t0b vddd vdd vss lvlshift

xcore inp inn outp outn n4p n4n sa sb t6 t5 t4 t3 t2 t1 t0 iso_h vt vdd vss aaf_core

xneg n4p n4n neg_h neg_hb kick_h nb vt vss negr
xbuf n4p n4n osc_h vt vdd tout vss testbuf

* tout back into the logic's domain, for the trim's count
xdown tout osc vddd vss downshift
.ends aaf_body

.subckt aaf_top vdd vss vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout
+ trim_run code6 code5 code4 code3 code2 code1 code0 osc
xtune vdd vss vt vcm nb pb gate aaf_tune
xbody vdd vss vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout
+ trim_run code6 code5 code4 code3 code2 code1 code0 osc vt nb gate aaf_body
.ends aaf_top
