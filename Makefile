PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := fdbuf fdbuf_double cmfb bias rtune tuneamp tuneservo
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
GENERATED := hp_network lpl_network lph_network tuning_string
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
PLOTS := response_corners hd3_spectrum

SYNTHESIS_BLOCKS := --unit build/generated/rtune_ac.log --buffer fdbuf=build/generated/fdbuf_open.data \
	--buffer fdbuf_double=build/generated/fdbuf_double_open.data

.PHONY: all netlists leaves generated filter check test pending signoff plots placement sweep supply-terms clean

all: netlists filter

netlists: $(NETLISTS) generated

# the leaves' netlists alone, which is all that the filter reads of the build besides the layout; the
# generated files are committed, and make netlists redoes them
leaves: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started together can cut a netlist short, so they run one at a time
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

.NOTPARALLEL: $(NETLISTS)

# the synthesis fits its buffer model to the open-loop deck, run with the start-up file of the benches,
# and the trim's centre curve comes from the error and noise model's own block runs at tt
generated: $(NETLISTS)
	@mkdir -p build/generated/init
	@printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/generated/init/.spiceinit
	rm -f build/generated/fdbuf_open.data build/generated/fdbuf_double_open.data build/generated/rtune_ac.log build/generated/tuning_codes.log
	cd build/generated && SPICE_USERINIT_DIR=$(CURDIR)/build/generated/init ngspice -b $(CURDIR)/benches/blocks/fdbuf_open.sp > fdbuf_open.log 2>&1 || { cat fdbuf_open.log; exit 1; }
	cd build/generated && SPICE_USERINIT_DIR=$(CURDIR)/build/generated/init ngspice -b $(CURDIR)/benches/blocks/fdbuf_double_open.sp > fdbuf_double_open.log 2>&1 || { cat fdbuf_double_open.log; exit 1; }
	cd build/generated && SPICE_USERINIT_DIR=$(CURDIR)/build/generated/init ngspice -b $(CURDIR)/benches/blocks/rtune_ac.sp > rtune_ac.log 2>&1 || { cat rtune_ac.log; exit 1; }
	$(PYTHON) model/synthesis.py $(SYNTHESIS_BLOCKS) --networks build/generated > build/generated/synthesis.txt || { cat build/generated/synthesis.txt; exit 1; }
	$(PYTHON) -m aarband.tapstring build/generated/tuning_string.spice
	cd build/generated && SPICE_USERINIT_DIR=$(CURDIR)/build/generated/init ngspice -b $(CURDIR)/benches/blocks/tuning_codes.sp > tuning_codes.log 2>&1 || { cat tuning_codes.log; exit 1; }
	$(PYTHON) -m aarband.rest_table build/generated/tuning_codes.log build/generated/rest_ratios.py
	SIGNOFF_DIR=$(CURDIR)/build/generated/curve $(PYTHON) benches/model_bench.py --curve build/generated/centre_curve.py > build/generated/curve.log 2>&1 || { cat build/generated/curve.log; exit 1; }

# the placement search walks the section grid with the noise in its objective, outside CI (about two
# minutes); its ranked table is kept in doc/notes/placement.txt
placement: generated
	$(PYTHON) model/synthesis.py $(SYNTHESIS_BLOCKS) --search > build/generated/placement.txt || { cat build/generated/placement.txt; exit 1; }
	{ echo "# written by make placement (model/synthesis.py --search) with the block runs of make generated; do not edit"; \
	  cat build/generated/placement.txt; } > doc/notes/placement.txt

# the model's sweep of the passives across trim steps at tt, ss and ff, outside CI (135 block sets and
# six runs of the filter, two ngspice at a time); its result is kept in doc/notes/step-sweep.txt
sweep: netlists build/extracted/lowpass_high_q.spice
	$(PYTHON) benches/sweep.py --output doc/notes/step-sweep.txt

# the supply term of the trimmed centre by cause at tt, ss and ff, 27 C, outside CI (nine block sets,
# shared with make sweep under build/sweep)
supply-terms: netlists build/extracted/lowpass_high_q.spice
	$(PYTHON) benches/supply_terms.py

filter: netlists
	$(PYTHON) benches/ac.py
	$(PYTHON) benches/plot.py build/run/ac_trimmed.data build/plots

check: netlists layout mim-unit test pending signoff

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the configurations run side by side, since the filter's planted faults leave cores idle, each to its
# own log; the logs are printed in turn with each run's time once both have ended, and a run that left
# no exit status counts as failed
signoff: netlists layout
	@mkdir -p build/check
	@rm -f build/check/*.log build/check/*.rc build/check/*.seconds
	@for config in $(RUNS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.rc; \
	    echo $$(( $$(date +%s) - start )) > build/check/$$name.seconds ) & \
	done; wait; \
	status=0; for config in $(RUNS); do \
	  name=$$(basename $$config .toml); cat build/check/$$name.log; \
	  rc=$$(cat build/check/$$name.rc 2>/dev/null || echo missing); [ "$$rc" = 0 ] || status=1; \
	  seconds=$$(cat build/check/$$name.seconds 2>/dev/null || echo 0); \
	  printf '%s took %d min %02d s\n' $$config $$((seconds / 60)) $$((seconds % 60)); \
	done; exit $$status

# ten ac runs and one hd3 run, two ngspice at a time
plots: netlists build/layout/lowpass_high_q.spice build/extracted/lowpass_high_q.spice
	$(PYTHON) benches/corner_plots.py
	cp $(PLOTS:%=build/plots/%.png) doc/plots/

build/extracted/lowpass_high_q.spice: build/layout/lowpass_high_q.gds
	signoff extract signoff/lowpass_high_q.toml lowpass_high_q

clean:
	rm -rf build

include benches/crossings.mk
include layout/Makefile.inc
