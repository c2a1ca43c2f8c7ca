# Cut-off against the trim code at typical and at the slow and fast corners' worst untrimmed
# points, plotted into doc/trim.png. Not part of CI.

TRIM_CURVE_POINTS := tt:27:3.3 slow:85:3.0 fast:85:3.6

.PHONY: trim-curve
trim-curve: deps netlists build/layout/gyrator.gds
	rm -rf build/trim-curve
	@for point in $(TRIM_CURVE_POINTS); do \
	  set -- $$(echo $$point | tr : ' '); \
	  signoff sim benches/blocks/trimcurve.toml trimcurve --corner $$1 --at temp=$$2 --at vdd=$$3 \
	    --at cload=1p --at cm_offset=0 --samples 0 -j 1 --out build/trim-curve/$$1 \
	    > build/trim-curve-$$1.log 2>&1 & \
	done; wait
	$(PYTHON) scripts/plot_trim.py build/trim-curve "make trim-curve of $$(git rev-parse --short HEAD)"
