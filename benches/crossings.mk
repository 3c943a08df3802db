PYTHON ?= python3

.PHONY: crossings

# outside CI, two benches at a time on one ngspice thread each
crossings: netlists build/layout/lowpass_high_q.spice
	$(PYTHON) benches/crossings.py
