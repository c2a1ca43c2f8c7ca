# Synthesis of aaf_ctrl onto the sg13g2 standard cells (yosys -c syn/aaf_ctrl.tcl, from the project root)
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl

read_slang rtl/aaf_ctrl.sv
read_liberty -lib $liberty
hierarchy -check -top aaf_ctrl
synth -top aaf_ctrl -flatten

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
tee -o $out/aaf_ctrl.stat stat -liberty $liberty

write_verilog -noattr -noexpr $out/aaf_ctrl.v
write_json $out/aaf_ctrl.json
