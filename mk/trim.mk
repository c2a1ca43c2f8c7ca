# Self-trim with the transistors at every visited code, recorded in doc/trim.md

TRIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
TRIM_CONFIG := benches/blocks/trim.toml
TRIM_CORNERS := tt slow fast ss_fast_passives ff_slow_passives
# A shorter record can name its own runs, for example make trim TRIM_RUNS="trim-tt trim-slow".
TRIM_RUNS := $(TRIM_CORNERS:%=trim-%) trim-slow-mismatch

# Worst untrimmed point of each corner and crossing. The slow point also runs the ac bench's five
# fixed-seed mismatch samples.
TRIM_AT_tt := --at temp=85 --at vdd=3.0
TRIM_AT_slow := --at temp=85 --at vdd=3.0
TRIM_AT_fast := --at temp=-40 --at vdd=3.6
TRIM_AT_ss_fast_passives := --at temp=85 --at vdd=3.6
TRIM_AT_ff_slow_passives := --at temp=85 --at vdd=3.0
TRIM_FIXED := --at cload=1p --at cm_offset=0

# Every run of every point shares the slots, so no more than TRIM_JOBS ngspice runs are at once.
TRIM_JOBS ?= 8
TRIM_ENV = TRIM_SLOTS=$(TRIM_JOBS) TRIM_SLOT_DIR=$(TRIM_ROOT)/build/trim/slots

.PHONY: trim $(TRIM_RUNS)

trim: deps netlists build/layout/gyrator.gds
	@rm -rf build/trim
	@mkdir -p build/trim
	@$(MAKE) --no-print-directory -j $(words $(TRIM_RUNS)) $(TRIM_RUNS)
	$(PYTHON) scripts/trim_report.py build/trim doc/trim.md "\`make trim\` of $$(git rev-parse --short HEAD)"

# A failed run is recorded with its status, and the record is still written.
$(TRIM_CORNERS:%=trim-%): trim-%:
	@echo "== trim at $*"
	@$(TRIM_ENV) signoff sim $(TRIM_CONFIG) trim_record --corner $* $(TRIM_AT_$*) $(TRIM_FIXED) \
	    --samples 0 --out build/trim/$* > build/trim/$*.log 2>&1; echo $$? > build/trim/$*.status

trim-slow-mismatch:
	@echo "== trim at slow, five mismatch samples"
	@$(TRIM_ENV) signoff sim $(TRIM_CONFIG) trim_record --corner slow $(TRIM_AT_slow) $(TRIM_FIXED) \
	    --samples 5 -j 5 --out build/trim/slow-mismatch > build/trim/slow-mismatch.log 2>&1; \
	    echo $$? > build/trim/slow-mismatch.status
