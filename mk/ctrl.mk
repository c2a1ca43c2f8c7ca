# Control logic: gate netlist and its SPICE form on the kit's standard cells

CTRL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CTRL_BUILD := $(CTRL_ROOT)/build/ctrl
CTRL_KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTRL_PORTS := clk rst_n bw1 bw0 test sel_a sel_b iso neg_en kick osc_en

.PHONY: ctrl
ctrl: $(CTRL_BUILD)/aaf_ctrl.v $(CTRL_BUILD)/aaf_ctrl.spice

# abc hangs where TMPDIR is long
$(CTRL_BUILD)/aaf_ctrl.v $(CTRL_BUILD)/aaf_ctrl.json &: $(CTRL_ROOT)/rtl/aaf_ctrl.sv $(CTRL_ROOT)/syn/aaf_ctrl.tcl
	mkdir -p $(CTRL_BUILD)
	cd $(CTRL_ROOT) && TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/yosys.log -c syn/aaf_ctrl.tcl

$(CTRL_BUILD)/aaf_ctrl.spice: $(CTRL_BUILD)/aaf_ctrl.json $(CTRL_ROOT)/syn/gates_to_spice.py
	python3 $(CTRL_ROOT)/syn/gates_to_spice.py $< $(CTRL_KIT_SPICE) $@ \
	    --top aaf_ctrl --ports "$(CTRL_PORTS)"
