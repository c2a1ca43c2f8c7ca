* aaf trim tm: the oscillation at one trim code in each band, started by trim_run as in a trim

.include netlist/aaf_top.spice
.include benches/fixture.spice

* Codes of this run, written by the trim bench: the 8.0 MHz code as the fixture's code, the other
* two as the dc values of sources vtrimcode_7p5 and vtrimcode_8p5, which the control section reads.
.include trim_codes.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc aaf_top

* test stays low: trim_run releases the sequencer, which takes eight clock edges to its run state
* 2 ns edges into the logic pins' buffers, as in the tm bench
.param rst_level={vddd} trim_run_level={vddd} clk_level={vddd} clk_cycles=8 bw0_level={vddd} logic_edge=2n

* As in the tm bench: 8.0 MHz first, then 7.5 and 8.5 MHz with the band pins and the code moved
* while the oscillation runs, each counted over the last microsecond of its time, at the tm
* bench's tolerances.
.tran 5n 5.5u

.control
set num_threads=1
let logic_high = @vvddd[dc]

* The transient's operating point as the configuration sets it (the tm bench's cheaper point was
* not tried with this deck), and the tm bench's tolerances from the first step after it.
stop when time > 0
run
delete all
option abstol=1e-10 trtol=1
stop when time > 450n
resume
delete all
option reltol=1e-3 chgtol=3e-14

stop when time > 2.5u
resume
delete all
wrdata trim_tm_8p0.txt v(tout)

* 7.5 MHz: bw 0 and the band's code, a bit a source
alter vbw0 dc = 0
let code = @vtrimcode_7p5[dc]
let bit = 0
while bit < 7
  let level = logic_high * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
  alter vcode$&bit dc = $&level
  let bit = bit + 1
end
stop when time > 4u
resume
delete all
wrdata trim_tm_7p5.txt v(tout)

* 8.5 MHz: bw 2
alter vbw1 dc = $&logic_high
let code = @vtrimcode_8p5[dc]
let bit = 0
while bit < 7
  let level = logic_high * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
  alter vcode$&bit dc = $&level
  let bit = bit + 1
end
resume
wrdata trim_tm_8p5.txt v(tout)
.endc

.end
