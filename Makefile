# wimtrimfilter build

# The design is on IHP SG13G2 only; the machine's own PDK variable names another kit
PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF_FLAGS ?=
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
# the crossings configuration runs outside CI, by make crossings
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(CONFIGS))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

export PDK PDK_ROOT

.PHONY: all netlists layout layout-plot run test signoff pending clean crossings plots

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

all: netlists build/cfoa_core.spice layout

netlists: $(NETLISTS)

# schematic of the drawn core: cfoa_core with its two leaf cells
build/cfoa_core.spice: build/xschem/cfoa.spice build/xschem/offset_comp.spice spice/cfoa_core.spice
	cat $^ > $@

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# drawn core: Magic draws it from the netlists, then EXTBlock goes onto the rppd bodies
layout: build/layout/cfoa_core.gds

build/layout/cfoa_core.gds: layout/cfoa_core.tcl layout/fix_gds.py build/xschem/cfoa.spice build/xschem/offset_comp.spice spice/cfoa_core.spice
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cfoa_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	grep -q '^cfoa_core: wrote' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_KLAYOUT) layout/fix_gds.py $@

# picture of the drawn core for the documents
layout-plot: build/layout/cfoa_core.gds
	$(PYTHON_KLAYOUT) layout/plot_layout.py $< doc/cfoa_core_layout.png $(PDK_ROOT)

# extracted core, which the filter rows simulate
build/extracted/cfoa_core.spice: build/layout/cfoa_core.gds build/cfoa_core.spice
	signoff extract signoff/cfoa_core.toml cfoa_core

# every filter row at the corner crossings, judged by signoff, then the design
# decks that no row judges, printed only; outside CI
CROSSINGS_FLAGS ?= -j 3

crossings: all build/extracted/cfoa_core.spice
	@status=0; \
	signoff run signoff/crossings.toml --only spec $(CROSSINGS_FLAGS) || status=$$?; \
	$(PYTHON) design/crossings.py || status=$$?; \
	exit $$status

# trimmed filter at the typical corner, and the response plot of every code
run: netlists build/extracted/cfoa_core.spice
	$(PYTHON) -m benches.run --extracted build/extracted/cfoa_core.spice

# datasheet curves from one typical-corner run of each bench, outside CI.
# The noise and im3 rows sweep temperature, so every run is pinned to 27 C.
# A run that misses its row still exits non-zero, so the loop goes on and
# each plot script fails on its own if a file or figure that it needs is absent.
PLOT_BENCHES := noise im3 offset startup

plots: netlists build/extracted/cfoa_core.spice
	@for bench in $(PLOT_BENCHES); do \
	  echo "make plots: signoff sim $$bench, $$(date -u '+%Y-%m-%d %H:%M:%S') UTC"; \
	  start=$$(date +%s); \
	  signoff sim signoff/wimtrimfilter.toml $$bench --corner tt --at temp=27 -j 3 --out build/plots/$$bench \
	    || echo "make plots: signoff sim $$bench exited with $$?"; \
	  echo "make plots: $$bench took $$(( $$(date +%s) - start )) s"; \
	done
	$(PYTHON) -m plots.noise_density --run build/plots/noise --png doc/noise_density.png
	$(PYTHON) -m plots.im3_spectrum --run build/plots/im3 --png doc/im3_spectrum.png
	$(PYTHON) -m plots.offset_histogram --run build/plots/offset --png doc/offset_histogram.png
	$(PYTHON) -m plots.startup_settling --run build/plots/startup --png doc/startup_settling.png

# unit tests, then every configuration; a failed signoff run fails make
test: all
	$(PYTHON) -m pytest
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "make test: signoff run $$config"; \
	  signoff run $(SIGNOFF_FLAGS) $$config || status=$$?; \
	done; \
	echo "make test: signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# trim yield of the model over the kit's global process spread, and its first
# samples on the transistor filter, outside CI (about 140 minutes, then a few
# minutes). samples.csv waits only for the netlists, so yield-transistors reads
# the table of the last make yield and does not run the model again.
.PHONY: yield yield-transistors
YIELD_FLAGS ?= --samples 500 --first-seed 1 --jobs 4 --check 2
YIELD_TRANSISTOR_FLAGS ?= --samples 20 --first-seed 1 --jobs 4

yield: netlists build/extracted/cfoa_core.spice
	$(PYTHON) design/trim_yield.py $(YIELD_FLAGS)

build/yield/samples.csv: | netlists build/extracted/cfoa_core.spice
	$(PYTHON) design/trim_yield.py $(YIELD_FLAGS)

yield-transistors: build/yield/samples.csv netlists build/extracted/cfoa_core.spice
	$(PYTHON) design/trim_yield_transistors.py $(YIELD_TRANSISTOR_FLAGS)
