MAGIC_BATCH := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := fdbuf cmfb rtune lowpass_high_q

.PHONY: layout layout-plot layout-always

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/lowpass_high_q.spice

# the script saves every cell as .mag, and always runs: a copied build folder can look newer
# than a patched script
build/layout/lowpass_high_q.mag: $(wildcard layout/*.tcl) layout-always
	@mkdir -p build/layout
	@rm -f build/layout/*.mag
	$(MAGIC_BATCH) layout/lowpass_high_q.tcl > build/layout/magic.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

build/layout/%.gds: build/layout/lowpass_high_q.mag layout/gds.tcl
	LAYOUT_CELL=$* $(MAGIC_BATCH) layout/gds.tcl > build/layout/$*.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# schematic of the section with its network in one file; the leaves come from their own cells
build/layout/lowpass_high_q.spice: spice/lowpass_high_q.spice spice/lph_network.spice
	@mkdir -p build/layout
	{ echo "* lowpass_high_q with its network"; cat spice/lph_network.spice; \
	  grep -v '^\.include' spice/lowpass_high_q.spice; } > $@

layout-plot: build/layout/lowpass_high_q.gds
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/lowpass_high_q.gds doc/plots/lowpass_high_q_layout.png 800

# one C1 unit extracted alone; it is redone every time, so that a stale netlist never reaches the figure
.PHONY: mim-unit
mim-unit: build/layout/mim_unit.txt

build/layout/mim_unit.txt: layout-always
	@mkdir -p build/layout/mim_unit
	@rm -f $@ build/layout/mim_unit/mim_unit.spice
	$(MAGIC_BATCH) layout/mim_unit.tcl > build/layout/mim_unit/magic.log 2>&1 </dev/null
	$(PYTHON) benches/blocks/mim_unit.py build/layout/mim_unit/mim_unit.spice --output $@
