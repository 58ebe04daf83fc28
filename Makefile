# vane-quad

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/vane_quad.toml
TYPICAL := tt_0p70v_25c
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIM := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG)
REVIEW_BENCHES := ringsweep quadnom standby bias fold pfd pump divreset divspeed

.PHONY: all typical test signoff review plots model model-corners phase-noise loop-sweep $(REVIEW_BENCHES) clean

all: typical

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# typical-corner benches and the results table
typical: $(VENV)/done
	$(SIM) ring loop --corner $(TYPICAL) | tee build/typical.txt
	$(PYTHON) -m measure.results build/typical.txt build/results.md

# datasheet plots from the last ringsweep and loop runs (make ringsweep, make)
plots: $(VENV)/done
	$(PYTHON) -m measure.plots build/signoff/vane_quad.sim.ringsweep/spec/ringsweep/$(TYPICAL)/command.log \
		build/signoff/vane_quad.sim.ring+loop/spec/loop/$(TYPICAL) doc/plots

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

test: $(VENV)/done
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/done
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

# design-review benches at the typical corner, one at a time
review: $(REVIEW_BENCHES)

$(REVIEW_BENCHES): $(VENV)/done
	$(SIM) $@ --corner $(TYPICAL) | tee build/$@.txt

clean:
	rm -rf build
