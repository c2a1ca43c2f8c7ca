# Control logic: gate netlist and the SPICE form of its sequencer on the kit's standard cells

CTRL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CTRL_BUILD := $(CTRL_ROOT)/build/ctrl
CTRL_KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTRL_RTL := $(wildcard $(CTRL_ROOT)/rtl/*.sv)
SEQ_PORTS := clk rst_n bw1 bw0 test trim_run sel_a sel_b iso neg_en kick osc_en

.PHONY: ctrl
ctrl: $(CTRL_BUILD)/aaf_ctrl.v $(CTRL_BUILD)/aaf_seq.spice

# abc hangs where TMPDIR is long
$(CTRL_BUILD)/aaf_ctrl.v $(CTRL_BUILD)/aaf_ctrl.json $(CTRL_BUILD)/aaf_seq.json &: $(CTRL_RTL) $(CTRL_ROOT)/syn/aaf_ctrl.tcl
	mkdir -p $(CTRL_BUILD)
	cd $(CTRL_ROOT) && TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/yosys.log -c syn/aaf_ctrl.tcl

# The sequencer is the logic that acts in the transistor-level runs
$(CTRL_BUILD)/aaf_seq.spice: $(CTRL_BUILD)/aaf_seq.json $(CTRL_ROOT)/syn/gates_to_spice.py
	python3 $(CTRL_ROOT)/syn/gates_to_spice.py $< $(CTRL_KIT_SPICE) $@ \
	    --top aaf_seq --ports "$(SEQ_PORTS)"
