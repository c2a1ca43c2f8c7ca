# aaf: build the netlists, run the typical benches, sign off

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
BENCHES := ac drift noise hd3 tm startup stab cmstep
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

.PHONY: all netlists cells typical test pytest signoff clean

all: typical

netlists: cells ctrl

cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $*

# gyrator holds four ota units, so it is netlisted again when the unit changes
build/cells/gyrator.spice: cells/ota.sch

-include mk/ctrl.mk

typical: netlists
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim signoff/aaf.toml $$bench --corner tt || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
