# aaf: build the netlists, run the typical benches, sign off

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
BENCHES := ac drift noise hd3 tm startup stab cmstep
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

.PHONY: all deps netlists cells typical test pytest signoff crossings clean

all: typical

netlists: cells ctrl

cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $*

# gyrator holds four ota units, so it is netlisted again when the unit changes
build/cells/gyrator.spice: cells/ota.sch

-include mk/ctrl.mk

# Python packages that the measurement code and its tests import
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# each bench once at tt, 3.3 V, 27 C, then the table of what they print
typical: deps netlists
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt, 3.3 V, 27 C"; \
	  signoff sim signoff/aaf.toml $$bench --corner tt --at temp=27 --at vdd=3.3 --samples 0 > build/typical_$$bench.log 2>&1 \
	    || { tail -n 20 build/typical_$$bench.log; exit 1; }; \
	  grep -h "^$$bench tt" build/typical_$$bench.log; \
	done
	@cat build/signoff/aaf.sim.*/spec/table.md | awk 'NR == 1 || NR == 2 || !/^\| Row|^\|---/'

# slow transistors with fast passives and the reverse, recorded in doc/crossings.md
crossings: deps netlists
	@for corner in ss_fast_passives ff_slow_passives; do \
	  for bench in ac startup stab; do \
	    signoff sim crossings/aaf-crossings.toml $$bench --corner $$corner --samples 0; \
	  done; \
	done

pytest: deps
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
