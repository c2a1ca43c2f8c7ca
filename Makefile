# aaf: build the netlists, run the typical benches, sign off

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
BENCHES := ac drift noise hd3 tm startup stab cmstep
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

.PHONY: all deps netlists cells typical test pytest signoff crossings tuning-mismatch clean

all: typical

netlists: cells ctrl model

cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $*

# behavioural model, compiled for ngspice
.PHONY: model
model: build/model/aaf.osdi

build/model/aaf.osdi: model/aaf.va
	mkdir -p build/model
	openvaf $< -o $@

# gyrator holds four ota units, so it is netlisted again when the unit changes
build/cells/gyrator.spice: cells/ota.sch

-include $(sort $(wildcard mk/*.mk))

# gyrator core layout, drawn from the kit's PCells, and its picture
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: layout
layout: build/layout/gyrator.gds doc/gyrator_layout.png

build/layout/gyrator.gds: layout/gyrator.py
	$(KLAYOUT_RUN) layout/gyrator.py

doc/gyrator_layout.png: build/layout/gyrator.gds layout/plot_gyrator.py
	$(KLAYOUT_RUN) layout/plot_gyrator.py

signoff: build/layout/gyrator.gds

# Python packages that the measurement code and its tests import
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest matplotlib

# each bench once at tt, 3.3 V, 27 C, side by side on the machine's cores, then the table of
# what they print
CORES ?= $(shell nproc 2>/dev/null || echo 1)
TYPICAL_RUNS := $(BENCHES:%=typical-%)
.PHONY: $(TYPICAL_RUNS)

typical: deps netlists
	@rm -rf build/typical
	@$(MAKE) --no-print-directory --output-sync=target -j $(CORES) $(TYPICAL_RUNS)
	@cat $(BENCHES:%=build/typical/%/spec/table.md) | awk 'NR == 1 || NR == 2 || !/^\| Row|^\|---/'

# one point each, so every run is one ngspice thread
$(TYPICAL_RUNS): typical-%:
	@mkdir -p build/typical
	@echo "== $* at tt, 3.3 V, 27 C"
	@signoff sim signoff/aaf.toml $* --corner tt --at temp=27 --at vdd=3.3 --at cload=1p --at cm_offset=0 --samples 0 --out build/typical/$* \
	    > build/typical/$*.log 2>&1 || { tail -n 20 build/typical/$*.log; exit 1; }
	@grep -h "^$* tt" build/typical/$*.log

# Slow transistors with fast passives and the reverse, at both supplies and temperatures, each
# block's shortest bench and the ac bench's mismatch samples. Recorded in doc/crossings.md.
CROSSINGS := ss_fast_passives ff_slow_passives
CROSSING_POINTS := --at temp=-40,85 --at vdd=3.0,3.6 --at cload=1p --at cm_offset=0
CROSSING_BENCHES := ac tm startup stab cmstep

# The two crossings run side by side, each with four runs at once, so that no more ngspice runs
# than the machine's eight cores run together.
CROSSING_RUNS := $(CROSSINGS:%=crossing-%)
CROSSING_JOBS := -j 4

crossings: deps netlists build/layout/gyrator.gds
	@rm -rf build/crossings
	@$(MAKE) --no-print-directory -j2 $(CROSSING_RUNS)
	@cat $(CROSSINGS:%=build/crossings/%.txt)
	$(PYTHON) scripts/crossings_report.py build/crossings doc/crossings.md \
	    '`make crossings`'" of $$(git rev-parse --short HEAD)"

$(CROSSING_RUNS): crossing-%:
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $*"; \
	  signoff sim crossings/aaf-crossings.toml $$bench --corner $* $(CROSSING_POINTS) --samples 0 $(CROSSING_JOBS) \
	    --out build/crossings/$$bench-$* > build/crossings/$$bench-$*.log 2>&1; \
	  grep -h "^$$bench \|^row " build/crossings/$$bench-$*.log; \
	done > build/crossings/$*.txt; \
	echo "== ac with mismatch at $*" >> build/crossings/$*.txt; \
	signoff sim crossings/aaf-crossings.toml ac --corner $* $(CROSSING_POINTS) --samples 5 $(CROSSING_JOBS) \
	  --out build/crossings/ac-mismatch-$* > build/crossings/ac-mismatch-$*.log 2>&1; \
	grep -h "^ac \|^row " build/crossings/ac-mismatch-$*.log >> build/crossings/$*.txt

# spread of the gm that the tuning loop sets, 30 fixed-seed samples at tt, recorded in the datasheet
tuning-mismatch: netlists
	signoff sim benches/blocks/tuning.toml tune --corner tt --samples 30 --out build/tuning-mismatch

# Records from the model, too long for CI: HD3 against amplitude and the response with its group
# delay at tt, 3.3 V, 27 C, written into doc/model_records.md and doc/hd3.png
RECORDS_POINT := tt_cload_1p_cm_offset_0.0_temp_27.0_vdd_3.3
.PHONY: model-records
model-records: deps netlists build/layout/gyrator.gds
	rm -rf build/model-records
	signoff sim benches/blocks/records.toml records --corner tt --at temp=27 --at vdd=3.3 --at cload=1p \
	    --at cm_offset=0 --samples 0 --out build/model-records
	$(PYTHON) scripts/model_records.py build/model-records/spec/records/$(RECORDS_POINT) \
	    "make model-records of $$(git rev-parse --short HEAD)"

# Tables and plots of the datasheet and README from a finished sign-off run:
# make datasheet RUN="CI run of 1a2b3c4" [SIGNOFF_RUN=build/signoff/aaf]
SIGNOFF_RUN ?= build/signoff/aaf
DATASHEET_VIEWS := $(foreach row,model_7p5 model_8p0 model_8p5,--view $(row)=model) \
    --view logic_bench="RTL and gate netlist" \
    $(foreach row,logic_setup logic_hold logic_route,--view $(row)="routed, stock flow")
.PHONY: datasheet
datasheet: deps
	@test -n "$(RUN)" || { echo 'make datasheet needs RUN="name of the run"' >&2; exit 1; }
	$(PYTHON) scripts/characteristics.py $(SIGNOFF_RUN) "$(RUN)" $(DATASHEET_VIEWS)
	$(PYTHON) scripts/plot_response.py $(SIGNOFF_RUN)/spec "$(RUN)" --view "schematic, gyrator extracted"
	$(PYTHON) scripts/plot_testmode.py $(SIGNOFF_RUN)/spec "$(RUN)" --view "schematic, gyrator extracted"

pytest: deps
	$(PYTHON) -m pytest -q tests

# LU.b and wide-metal spacing on the drawn gyrator. This and tests/test_rules.py
# run under $(PYTHON), which must import klayout.db.
.PHONY: rules
rules: build/layout/gyrator.gds
	$(PYTHON) layout/rules.py build/layout/gyrator.gds --top gyrator

signoff: netlists
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff
test: rules

clean:
	rm -rf build
