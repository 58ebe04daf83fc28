# vane-quad

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/vane_quad.toml
TYPICAL := tt_0p70v_25c
CORNERS := tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIM := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG)
REVIEW_BENCHES := ringsweep ringnoise quadnom quadsens buffer buffersens standby bias fold pfd pump divreset divspeed

# the kit's OpenROAD flow, for the ASAP7 Liberty; signoff takes the same default
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all typical test signoff review plots tuning-plot ringsweep-corners lint synth logic logic-hot beh beh-table flow layout-plot model model-corners phase-noise loop-sweep wire2x wire2x-flow spur-corners quad200 crossings $(REVIEW_BENCHES) clean

all: typical

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# typical-corner benches and the results table
typical: $(VENV)/done
	$(SIM) ring loop --corner $(TYPICAL) | tee build/typical.txt
	$(PYTHON) -m measure.results build/typical.txt build/results.md

# datasheet plots from the last ringsweep runs at every corner and loop run (make ringsweep-corners, make)
plots: tuning-plot
	$(PYTHON) -m measure.plots lock build/signoff/vane_quad.sim.ring+loop/spec/loop/$(TYPICAL) doc/plots/lock.png

tuning-plot: $(VENV)/done
	$(PYTHON) -m measure.plots tuning doc/plots/tuning.png \
		$(foreach corner,$(CORNERS),$(corner)=build/ringsweep_$(corner)/spec/ringsweep/$(corner)/command.log)

# ring tuning curves at every corner for the datasheet (16 to 27 CPU-minutes a corner)
ringsweep-corners: $(VENV)/done
	for corner in $(CORNERS); do \
		$(SIM) ringsweep --corner $$corner --out build/ringsweep_$$corner | tee build/ringsweep_$$corner.txt || exit 1; \
	done

# model bench at the typical corner, and at every corner with the trim target's derivation
model: $(VENV)/done
	$(SIM) model --corner $(TYPICAL) | tee build/model.txt

model-corners: $(VENV)/done
	for corner in tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c; do \
		$(SIM) model --corner $$corner | tee build/model_$$corner.txt || exit 1; \
		cp build/signoff/vane_quad.sim.model/spec/model/$$corner/command.log build/model_$$corner.log; \
	done
	$(PYTHON) -m model.trim build/model_tt_0p70v_25c.log build/model_ss_0p665v_125c.log build/model_ff_0p735v_m40c.log

# doc/plots/phase_noise.png from the last model bench run at the typical corner
phase-noise: $(VENV)/done
	$(PYTHON) -m measure.plots phase-noise build/signoff/vane_quad.sim.model/spec/model/$(TYPICAL)/phase_noise.csv \
		doc/plots/phase_noise.png

# the loop budget's gain sweep with each corner's passives
loop-sweep: $(VENV)/done
	$(PYTHON) -m model.loop | tee build/loop_sweep.txt

test: $(VENV)/done lint synth
	$(PYTHON) -m pytest -q tests

# logic: Verilator lint, synthesis onto the typical ASAP7 Liberty, and the logic bench
lint:
	mkdir -p build/logic
	tclsh benches/lib/logic.tcl lint build/logic

synth:
	tclsh benches/lib/logic.tcl synth build/logic/synth

logic: $(VENV)/done
	$(SIM) logic --corner $(TYPICAL) | tee build/logic.txt

# the behavioural view's bench in Icarus, on the loop table of the ring at tt and 25 C
beh:
	mkdir -p build
	tclsh benches/beh.tcl build/beh | tee build/beh.txt

# regenerate the behavioural view's loop table from the band table of the ring at tt and 25 C
beh-table: $(VENV)/done
	$(PYTHON) rtl/beh/loop_table.py --bands tests/cases/bands_tt_0p70v_25c.json --corner tt_0p70v_25c \
		--output rtl/beh/loop_tt_0p70v_25c.hex

# the logic's OpenROAD flow at the typical corner, then the routed layout's picture
FLOW_RUN := build/signoff/vane_quad.sim.flow/spec/flow/$(TYPICAL)/orfs
flow: $(VENV)/done
	$(SIM) flow --corner $(TYPICAL) | tee build/flow.txt
	$(MAKE) layout-plot

# doc/plots/layout.png from the last flow run's GDS (klayout)
layout-plot:
	$${PYTHON_EXE:-python3} flow/layout_plot.py $(FLOW_RUN)/results/asap7/vq_logic/base/6_final.gds doc/plots/layout.png

# the logic bench on the band table of the ring at 125 C, outside signoff
logic-hot: $(VENV)/done
	mkdir -p build/logic/hot
	SIGNOFF_DIR=$(CURDIR)/build/logic/hot PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
		tclsh benches/logic.tcl tests/cases/bands_tt_0p70v_125c.json | tee build/logic-hot.txt

# quad bench over many seeds outside CI, in chunks JOBS at a time, at tt and at the
# corner with the worst 20-seed figures (ff, where a seed also loses ck90)
QUAD200_CORNERS ?= tt_0p70v_25c ff_0p735v_m40c
QUAD200_SEEDS ?= 200
QUAD200_CHUNK ?= 25
QUAD200_PLOT ?= doc/plots/quad200.png
JOBS ?= 8
quad200: $(VENV)/done $(QUAD200_CORNERS:%=build/quad200/%.done)
	$(PYTHON) -m measure.quad report $(foreach corner,$(QUAD200_CORNERS),--group $(corner)=build/quad200/$(corner)) \
		--title "Quadrature at 3.75 GHz over $(QUAD200_SEEDS) mismatch seeds (quad bench, schematic)" \
		--run "make quad200: signoff sim $(CONFIG) quad --corner CORNER with QUAD_SEEDS in chunks of $(QUAD200_CHUNK), seeds 1 to $(QUAD200_SEEDS), $(JOBS) at once" \
		--output build/quad200.md --plot $(QUAD200_PLOT)

# one corner's seeds, so that a corner can run while another is set up
build/quad200/%.done: $(VENV)/done
	rm -rf build/quad200/$* && mkdir -p build/quad200/$*
	for first in $$(seq 1 $(QUAD200_CHUNK) $(QUAD200_SEEDS)); do \
		last=$$((first + $(QUAD200_CHUNK) - 1)); [ $$last -le $(QUAD200_SEEDS) ] || last=$(QUAD200_SEEDS); \
		echo "$* $$first $$(seq -s, $$first $$last)"; \
	done | xargs -P $(JOBS) -L 1 sh -c 'echo "quad200: $$0 seeds $$2"; \
		QUAD_SEEDS=$$2 PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) quad --corner $$0 \
		--out build/quad200/$$0/chunk$$1 > build/quad200/$$0/chunk$$1.txt 2>&1; \
		echo "quad200: $$0 seeds from $$1, signoff sim exit status $$?"'
	touch $@

# each block's shortest bench at the crossings of the corners, outside CI;
# longest first, so that make -j3 keeps its three runs busy
CROSSINGS_BENCHES := quadnom pump ring pfd divspeed bias standby biasmc fold
CROSSINGS_CASES := slow_cold fast_hot_low ss_low_passives ff_high_passives
CROSSING_slow_cold := --corner ss_0p665v_125c --at temp=-40
CROSSING_fast_hot_low := --corner ff_0p735v_m40c --at temp=125 --at vdd=0.665
CROSSING_ss_low_passives := --corner ss_0p665v_125c --at rspread=0.85 --at cspread=0.90
CROSSING_ff_high_passives := --corner ff_0p735v_m40c --at rspread=1.15 --at cspread=1.10
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach case,$(CROSSINGS_CASES),$(bench).$(case)))

# run with make -j3 crossings for three runs at once; every run keeps its own folder
crossings: $(CROSSINGS_RUNS:%=build/crossings/%.txt)
	@failed=0; for run in $(CROSSINGS_RUNS); do \
		status=$$(sed -n 's/^signoff sim exit status //p' build/crossings/$$run.txt); \
		echo "crossings: $$run exit status $${status:-missing}, $$(grep '^cpu ' build/crossings/$$run.txt)"; \
		[ "$$status" = 0 ] || failed=1; \
	done; exit $$failed

# A run that fails keeps its log and status, so that every case is still run and reported.
build/crossings/%.txt: $(VENV)/done
	mkdir -p build/crossings
	@echo "crossings: $(word 1,$(subst ., ,$*)) $(CROSSING_$(word 2,$(subst ., ,$*)))"
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH /usr/bin/time -f "cpu user %U s, sys %S s, wall %e s" -o build/crossings/$*.time \
		signoff sim $(CONFIG) $(word 1,$(subst ., ,$*)) $(CROSSING_$(word 2,$(subst ., ,$*))) -j 1 --out build/crossings/$* \
		2>&1 | tee build/crossings/$*.txt; \
		echo "signoff sim exit status $${PIPESTATUS[0]}" | tee -a build/crossings/$*.txt
	grep -v '^Command exited' build/crossings/$*.time | tee -a build/crossings/$*.txt

signoff: $(VENV)/done
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

# reference spur at every corner for the datasheet; the row holds at ss alone
spur-corners: $(VENV)/done
	for corner in ss_0p665v_125c tt_0p70v_25c ff_0p735v_m40c; do \
		$(SIM) spur --corner $$corner --out build/spur_$$corner | tee build/spur_$$corner.txt || exit 1; \
	done

# design-review benches at the typical corner, one at a time
review: $(REVIEW_BENCHES)

$(REVIEW_BENCHES): $(VENV)/done
	$(SIM) $@ --corner $(TYPICAL) | tee build/$@.txt

# every bench behind a row with the wire loads doubled, against a sign-off run at 0.15 fF
WIRE2X_BENCHES := ring model loop loopgain standby divspeed biasmc logic quad spur
WIRE2X_BASE ?= build/signoff/vane_quad/spec/values.csv
WIRE2X_BASE_RUN ?= the sign-off run in build/signoff/vane_quad
WIRE2X_JOBS ?= 2
wire2x: $(VENV)/done $(WIRE2X_BENCHES:%=build/wire2x/%.done)
	$(PYTHON) -m measure.wire2x $(WIRE2X_BASE) build/wire2x build/wire2x.md --rst doc/wire2x.rst \
		--base-run "$(WIRE2X_BASE_RUN)" --doubled-run "make wire2x (signoff sim BENCH --at cwire=0.3e-15)" \
		--benches $(WIRE2X_BENCHES)

# a bench's run ends in a status file, so that a row missed with doubled wires is kept and reported
build/wire2x/%.done: $(VENV)/done
	mkdir -p build/wire2x
	$(SIM) $* --at cwire=0.3e-15 -j $(WIRE2X_JOBS) --out build/wire2x/$* > build/wire2x/$*.txt 2>&1; \
		echo "signoff sim exit status $$?" >> build/wire2x/$*.txt
	test -f build/wire2x/$*/spec/values.csv
	touch $@

# flow rows with the routed block's wire capacitance doubled, outside signoff: the slack is
# timed first on the flow's own SPEF, which must give the flow's final slack, then on a doubled copy
WIRE2X_FLOW_RUN := $(CURDIR)/build/wire2x/flow/spec/flow/$(TYPICAL)/orfs
WIRE2X_FLOW_SPEF := $(WIRE2X_FLOW_RUN)/results/asap7/vq_logic/base/6_final.spef
WIRE2X_ORFS := env -u MAKEFLAGS -u MAKELEVEL make --no-print-directory -C $(FLOW_HOME) \
	DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(WIRE2X_FLOW_RUN) RUN_SCRIPT=$(CURDIR)/flow/wire2x.tcl run
wire2x-flow: build/wire2x/flow.done
	$(PYTHON) -m measure.spef $(WIRE2X_FLOW_SPEF) build/wire2x/flow_x2.spef --factor 2
	WIRE2X_SPEF=$(WIRE2X_FLOW_SPEF) WIRE2X_REFERENCE=$(WIRE2X_FLOW_RUN)/reports/asap7/vq_logic/base/6_corners.rpt \
		$(WIRE2X_ORFS) RUN_LOG_NAME_STEM=wire2x_unscaled | tee build/wire2x/flow_unscaled.txt
	WIRE2X_SPEF=$(CURDIR)/build/wire2x/flow_x2.spef \
		$(WIRE2X_ORFS) RUN_LOG_NAME_STEM=wire2x_doubled | tee build/wire2x/flow_doubled.txt

# the flow bench at the specification's load; a failed row is kept, a missing result stops the target
build/wire2x/flow.done: $(VENV)/done
	mkdir -p build/wire2x
	$(SIM) flow --corner $(TYPICAL) --out build/wire2x/flow > build/wire2x/flow.txt 2>&1; \
		echo "signoff sim exit status $$?" >> build/wire2x/flow.txt
	test -f build/wire2x/flow/spec/values.csv
	touch $@

clean:
	rm -rf build
