# dactrimopamp build and checks

PDK_ROOT ?= /opt/pdk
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

# schematics
# xschem wants a writable ~/.xschem, so it gets a home of its own under build/.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# pictures of every schematic in doc/schematics
schematics:
	@bash scripts/draw_schematics.sh

# drawn blocks: GDS in build/layout, and the picture in doc/layout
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

# trim_search's testbench and reset test in Icarus, as sign-off runs them
logic:
	python3 benches/logic/run_logic.py build/logic

# main job: calibration transients at typical on the two mismatch samples of
# the draw --seed 2 (signoff sim runs two samples at least); sample 20001 ends
# on a code well away from mid-scale
calibration: all
	signoff sim $(CONFIG) calibration --corner tt --samples 2 --seed 2 -j 2 --out build/calibration

# design-review runs, once at typical: one DAC step against gm1 and the unit
# current, and the calibration with ibias 20 us after en
review: all
	signoff sim $(CONFIG) dac_review --corner tt --samples 0
	$(MAKE) --no-print-directory late-ibias

late-ibias: all
	signoff sim $(CONFIG) calibration --corner tt --samples 0 --at ibias_delay=20u

# initial guesses for the operating points of the benches, from tt, slow and fast
nodesets: all
	signoff sim $(CONFIG) nodesets --corner tt,slow,fast -j 3 --out build/nodesets
	python3 scripts/write_nodesets.py $(foreach c,tt slow fast,build/nodesets/spec/nodesets/$(c)/nodes.txt) \
	  benches/nodesets.inc

# 200 mismatch samples of untrimmed offset and trim span at each corner
offset-mc: all
	signoff sim $(CONFIG) offset --corner tt,slow,fast --samples 200 -j $(JOBS) --out build/offset-mc
	python3 scripts/offset_summary.py build/offset-mc/spec/offset 200

# the model's residual offset over many drawn parts at tt, slow and fast, beside
# the transistor search of the model bench's 20 samples
residual-mc: all
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 20 -j $(JOBS) --out build/residual-mc
	python3 model/residual_mc.py build/residual-mc/spec/model build/residual-mc/residuals.csv

# the datasheet's plots in doc/plots, from the sign-off run of make test
# (stability, openloop and model) and the sample 20001 of make calibration
plots:
	/usr/bin/python3 scripts/plots.py build/signoff/dactrimopamp/spec \
	  build/calibration/spec/calibration/tt_sample_20001 doc/plots

# Vds - Vdsat of the signal path at fast and slow; the device probes need the
# schematics, since extracted devices are renumbered
margins: all
	signoff sim $(CONFIG) margins --corner fast,slow --samples 0 --schematic

# the project's own measurements and checks
unit-tests:
	python3 -m unittest discover -s tests -p 'test_*.py'

# every configuration, then what is still open
test: all unit-tests rule-check
	@set -e; for c in $(CONFIGS); do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c -j $(JOBS); \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# cell-level decks, outside sign-off
cell-benches: all
	@set -e; for d in benches/cells/*.sp; do \
	  n=$$(basename $$d .sp); mkdir -p build/cells/$$n; \
	  sed 's|\$$ROOT|$(CURDIR)|g' $$d > build/cells/$$n/$$n.sp; \
	  sed 's|\$$ROOT|$(CURDIR)|g' spice/trim_search.spice > build/cells/$$n/trim_search.spice; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cells/$$n/; \
	  echo "== $$n"; (cd build/cells/$$n && ngspice -b $$n.sp > $$n.log 2>&1) || { tail -20 build/cells/$$n/$$n.log; exit 1; }; \
	  grep -E '^[a-z_0-9]+ *= ' build/cells/$$n/$$n.log || true; \
	done

# the stock OpenROAD flow of trim_search, into build/flow
flow:
	env -u SIGNOFF_DIR bash flow/run.sh

clean:
	rm -rf build

# the project's own check of kit rules LU.b and the wide-line spaces, on the drawn blocks
# Magic's extraction with each device's parallel fingers merged, which the
# benches of the whole IP simulate (layout/merge_fingers.py says why)
extracted: layout netlists
	@set -e; for c in $(LAYOUTS); do \
	  signoff extract signoff/$$c.toml $$c; \
	  python3 layout/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice; \
	done

rule-check: layout
	python3 layout/rule_check.py $(LAYOUTS:%=build/layout/%.gds)

# capacitance per um of minimum Metal2 and Metal3 tracks, for the floor plan's wire loads
wire-cap:
	python3 layout/wire_cap.py

# the specification's crossings, once outside CI (signoff/crossings/crossings.toml)
CROSSINGS := slow_hot,fast_cold,fast_hot_low,ss_bcs,ff_wcs
crossings: all
	signoff sim signoff/crossings/crossings.toml swing margins comparator stability trim --corner $(CROSSINGS) --samples 0 --schematic -j $(JOBS) --out build/crossings
