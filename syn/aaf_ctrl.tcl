# Synthesis of aaf_ctrl onto the sg13g2 standard cells (yosys -c syn/aaf_ctrl.tcl, from the project root)
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl
set sources [lsort [glob rtl/*.sv]]

# read_slang flattens the hierarchy, so the sequencer, which is the logic that acts in the
# transistor-level runs, is synthesised once more on its own for its SPICE netlist.
foreach top {aaf_seq aaf_ctrl} {
  design -reset
  read_slang {*}$sources --top $top
  read_liberty -lib $liberty
  hierarchy -check -top $top
  synth -top $top -flatten

  # no latches
  select -assert-none t:\$dlatch* t:\$_DLATCH*

  dfflibmap -liberty $liberty
  abc -liberty $liberty
  opt_clean -purge

  # constants through tie cells
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  opt_clean -purge

  # only kit cells may be left
  select -assert-none t:\$*
  check -assert
  tee -o $out/$top.stat stat -liberty $liberty

  write_verilog -noattr -noexpr $out/$top.v
  write_json $out/$top.json
}
