# Control logic through the stock OpenROAD flow

FLOW_HOME ?= /opt/orfs/flow

.PHONY: flow
flow:
	FLOW_HOME=$(FLOW_HOME) flow/run.sh
