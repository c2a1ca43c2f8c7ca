# Control logic: testbench and reset test on the RTL and the gate netlist

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

.PHONY: logic
logic: $(LOGIC_ROOT)/build/ctrl/aaf_ctrl.v
	@bash $(LOGIC_ROOT)/tests/logic/run.sh
