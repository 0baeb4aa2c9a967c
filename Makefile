# dactrimopamp build and checks

# kit from the environment
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2)
endif
endif
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/dactrimopamp.toml
VVP := build/rtl/trim_search_cosim.vvp
RTL := rtl/trim_search_cosim.sv rtl/trim_search.sv
JOBS ?= $(shell nproc)

.PHONY: all setup netlists schematics rtl logic layout extracted rule-check calibration test unit-tests pending review late-ibias nodesets offset-mc residual-mc plots margins crossings cell-benches flow wire-cap clean

all: setup netlists rtl layout extracted

setup:
	@bash scripts/setup.sh

# netlists from xschem
netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# schematic pictures
schematics:
	@bash scripts/draw_schematics.sh

# drawn blocks
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUTS := input_stage summing_stage

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	$(KLAYOUT) -r $<

# search logic for d_cosim
rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# Icarus testbench and reset test
logic:
	python3 benches/logic/run_logic.py build/logic

# The calibration runs the two samples of --seed 2, since signoff sim runs no
# fewer than two, and sample 20001 ends on a code well away from mid-scale.
calibration: all
	signoff sim $(CONFIG) calibration --corner tt --samples 2 --seed 2 -j 2 --out build/calibration

# design-review runs at typical
review: all
	signoff sim $(CONFIG) dac_review --corner tt --samples 0
	$(MAKE) --no-print-directory late-ibias

late-ibias: all
	signoff sim $(CONFIG) calibration --corner tt --samples 0 --at ibias_delay=20u

# operating-point guesses
nodesets: all
	signoff sim $(CONFIG) nodesets --corner tt,slow,fast -j 3 --out build/nodesets
	python3 scripts/write_nodesets.py $(foreach c,tt slow fast,build/nodesets/spec/nodesets/$(c)/nodes.txt) \
	  benches/nodesets.inc

# untrimmed offset and trim span
offset-mc: all
	signoff sim $(CONFIG) offset --corner tt,slow,fast --samples 200 -j $(JOBS) --out build/offset-mc
	python3 scripts/offset_summary.py build/offset-mc/spec/offset 200

# model residual over drawn parts
residual-mc: all
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 20 -j $(JOBS) --out build/residual-mc
	python3 model/residual_mc.py build/residual-mc/spec/model build/residual-mc/residuals.csv

# The plots read the sign-off run of make test and sample 20001 of make
# calibration, so both must have run first.
plots:
	/usr/bin/python3 scripts/plots.py build/signoff/dactrimopamp/spec \
	  build/calibration/spec/calibration/tt_sample_20001 doc/plots

# The device probes of the Vds - Vdsat margins need the schematics, since
# extracted devices are renumbered.
margins: all
	signoff sim $(CONFIG) margins --corner fast,slow --samples 0 --schematic

# project unit tests
unit-tests:
	python3 -m unittest discover -s tests -p 'test_*.py'

# every configuration, then pending
test: all unit-tests rule-check
	@set -e; for c in $(CONFIGS); do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c -j $(JOBS); \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# cell-level decks
cell-benches: all
	@set -e; for d in benches/cells/*.sp; do \
	  n=$$(basename $$d .sp); mkdir -p build/cells/$$n; \
	  sed 's|\$$ROOT|$(CURDIR)|g' $$d > build/cells/$$n/$$n.sp; \
	  sed 's|\$$ROOT|$(CURDIR)|g' spice/trim_search.spice > build/cells/$$n/trim_search.spice; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cells/$$n/; \
	  echo "== $$n"; (cd build/cells/$$n && ngspice -b $$n.sp > $$n.log 2>&1) || { tail -20 build/cells/$$n/$$n.log; exit 1; }; \
	  grep -E '^[a-z_0-9]+ *= ' build/cells/$$n/$$n.log || true; \
	done

# stock OpenROAD flow
flow:
	env -u SIGNOFF_DIR bash flow/run.sh

clean:
	rm -rf build

# merged extraction of drawn blocks
extracted: layout netlists
	@set -e; for c in $(LAYOUTS); do \
	  signoff extract signoff/$$c.toml $$c; \
	  python3 layout/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice; \
	done

# LU.b and wide-line spaces
rule-check: layout
	python3 layout/rule_check.py $(LAYOUTS:%=build/layout/%.gds)

# track capacitance for the floor plan's wire loads
wire-cap:
	python3 layout/wire_cap.py

# specification crossings outside CI
CROSSINGS := slow_hot,fast_cold,fast_hot_low,ss_bcs,ff_wcs
crossings: all
	signoff sim signoff/crossings/crossings.toml swing margins comparator stability trim --corner $(CROSSINGS) --samples 0 --schematic -j $(JOBS) --out build/crossings
