* aaf trimcurve: cut-off against the trim code, 8.0 MHz selected

.include netlist/aaf_top.spice
.include benches/fixture.spice

xdut vdd 0 vddd inp inn outp outn vcm bw1 bw0 test clk rst_n tout trim_run code6 code5 code4 code3 code2 code1 code0 osc aaf_top

.control
set num_threads=1
let logic_high = @vvddd[dc]
alter vbw1 dc = 0
alter vbw0 dc = $&logic_high

* every sixteenth code and the top one, each with its own operating point
foreach code 0 16 32 48 64 80 96 112 127
  let value = $code
  let bit6 = logic_high * (floor(value / 64) - 2 * floor(value / 128))
  let bit5 = logic_high * (floor(value / 32) - 2 * floor(value / 64))
  let bit4 = logic_high * (floor(value / 16) - 2 * floor(value / 32))
  let bit3 = logic_high * (floor(value / 8) - 2 * floor(value / 16))
  let bit2 = logic_high * (floor(value / 4) - 2 * floor(value / 8))
  let bit1 = logic_high * (floor(value / 2) - 2 * floor(value / 4))
  let bit0 = logic_high * (value - 2 * floor(value / 2))
  alter vcode6 dc = $&bit6
  alter vcode5 dc = $&bit5
  alter vcode4 dc = $&bit4
  alter vcode3 dc = $&bit3
  alter vcode2 dc = $&bit2
  alter vcode1 dc = $&bit1
  alter vcode0 dc = $&bit0
  ac dec 100 100k 40meg
  wrdata trimcurve_{$code}.txt vdb(outp,outn)
  setplot const
end
.endc

.end
