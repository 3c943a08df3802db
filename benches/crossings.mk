PYTHON ?= python3

.PHONY: crossings

# outside CI, two benches at a time on one ngspice thread each
crossings: netlists
	$(PYTHON) benches/crossings.py
