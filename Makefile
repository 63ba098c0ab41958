# Build of the APE: netlists from xschem, the search logic for co-simulation, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

CELLS := ape_regbank ape_mult ape_tia ape_ref ape_trimdac ape_cmp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PROGRAMS := $(patsubst benches/programs/%.prog,build/programs/%.inc,$(wildcard benches/programs/*.prog)) \
  build/programs/random_program.inc
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all netlists programs logic layout reduced pictures plots test check signoff top sar sar_flow crossings clean

all: netlists programs logic layout reduced

netlists: $(NETLISTS)

# LEAF NETLISTS
# xschem exits 1 without ~/.xschem, and a missing symbol only leaves a comment, so both are checked here
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# BENCH PROGRAMS

programs: $(PROGRAMS)

build/programs/%.inc: benches/programs/%.prog scripts/apeprog.py
	@mkdir -p build/programs
	$(PYTHON) scripts/apeprog.py $< $@ build/programs/$*.json

# The model bench drives the drawn blocks alone, through the levels that the core's gating makes
build/programs/model.inc: benches/programs/model.prog scripts/apeprog.py
	@mkdir -p build/programs
	$(PYTHON) scripts/apeprog.py --block $< $@ build/programs/model.json

build/programs/%.inc: tests/cases/%.prog scripts/apeprog.py
	@mkdir -p build/programs
	$(PYTHON) scripts/apeprog.py $< $@ build/programs/$*.json

# The random program is committed with its generator; the seed fixes it
tests/cases/random_program.prog: scripts/make_program.py
	$(PYTHON) scripts/make_program.py $@ --seed 7 --count 16

# SEARCH LOGIC
# The wrapper goes first so that its timescale also covers the search module
LOGIC_SOURCES := rtl/ape_sar_cosim.sv rtl/ape_sar.sv

logic: build/logic/ape_sar.vvp

build/logic/ape_sar.vvp: $(LOGIC_SOURCES)
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -s ape_sar_cosim -o $@ $(LOGIC_SOURCES)

# The search logic through the kit's stock OpenROAD flow on one thread, into build/sar_flow
sar_flow:
	$(PYTHON) scripts/sar_flow.py

# LAYOUT
# KLayout finds the kit's PCells (library SG13_dev) through KLAYOUT_PATH
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := ape_mult ape_regbank
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	GDS=$(CURDIR)/$@ $(KLAYOUT) -r $<

# The element's benches take each drawn block's extraction with shorted dummies dropped and identical parallel
# transistors merged, exactly as LVS compares them, since every transistor costs a model evaluation at each step
REDUCED := $(DRAWN:%=build/reduced/%.spice)

reduced: $(REDUCED)

build/reduced/%.spice: build/gds/%.gds build/xschem/%.spice scripts/reduce_extracted.py
	@mkdir -p build/reduced
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/reduce_extracted.py build/extracted/$*.spice $@

# Pictures of the layouts for the documents, committed in doc/
pictures: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/png.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -r layout/png.py

# Plots for the datasheet, committed in doc/plots, from the run folders of the last `make signoff`
plots: programs
	$(PYTHON) scripts/plot_datasheet.py build/signoff/ape --out doc/plots

# TESTS

test: all
	$(PYTHON) -m pytest -q tests

# Only SIGNOFF PASS is signed off; OPEN exits 0 with every failure on signoff/pending
# The drawn blocks' configurations run beside the element's, and their logs follow its verdict. Every
# configuration runs even when another fails.
BLOCK_CONFIGS := $(filter-out signoff/ape.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build/logs; status=0; blocks=""; \
	for config in $(BLOCK_CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; rm -f $$log.status; \
	  { signoff run $$config > $$log 2>&1; echo $$? > $$log.status; } & blocks="$$blocks $$!"; \
	done; \
	signoff run signoff/ape.toml || status=1; \
	wait $$blocks; \
	for config in $(BLOCK_CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  echo; cat $$log; [ "$$(cat $$log.status 2>/dev/null)" = 0 ] || { echo "make: signoff run $$config failed"; status=1; }; \
	done; exit $$status

check: test signoff

top: all
	signoff sim signoff/ape.toml top --corner tt

# The search logic's own benches in Icarus, a few seconds together
sar:
	signoff sim signoff/ape.toml sar_bench
	signoff sim signoff/ape.toml sar_reset

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, run once outside CI (make -j4
# crossings); a failed run is kept in its log and counted in the summary, never dropped

CROSSING_CORNERS := ss_cold_typical_passives ff_hot_low_supply ff_cold_wcs ss_hot_bcs
CROSSING_BENCHES := settle multiply trim_dac startup trim tia_loop
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)@$(corner).log))

crossings: $(CROSSING_RUNS)
	@grep -h -e '^[a-z_]* [a-z_]*: ' $(CROSSING_RUNS) | sort
	@failed=$$(grep -L -e '^[a-z_]* [a-z_]*: [a-z_]*=' $(CROSSING_RUNS)); \
	  if [ -n "$$failed" ]; then echo "runs that printed no figures:"; echo "$$failed"; fi

build/crossings/%.log: all
	@mkdir -p build/crossings
	-signoff sim crossings/crossings.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) \
	  --out build/crossings/$* > $@ 2>&1

clean:
	rm -rf build
