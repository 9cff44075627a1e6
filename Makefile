# sulpipe: 7-bit 10 MS/s pipelined ADC hard IP on SKY130.
# Every figure comes from ngspice through `signoff` (models, corners, seeds).

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/sulpipe.toml
CORNER   ?= tt
TEMP     ?= 27
export PYTHONPATH := $(CURDIR)/python

# A process name picks the locked corner of that process (its supply and its
# res/cap corners); TEMP then sets the temperature of the run.
corner_of_tt := tt
corner_of_ss := slow_cold
corner_of_ff := fast_hot
SIM_CORNER = $(or $(corner_of_$(CORNER)),$(CORNER))
# TEMP given on make's command line would reach every tool's environment, where iverilog (the d_cosim
# compile of the converter benches, the model's runner) takes TEMP for its temporary folder.
unexport TEMP

MODEL_RUN = build/model/$(SIM_CORNER)_$(TEMP)

.PHONY: all deps tables budget sim model sndr flow logic test pytest signoff pending clean layout extract crossings

all: sim

tables:                 ## gm/ID and inverter-delay tables under build/tables
	$(PYTHON) -m sulpipe.tables --out build/tables
	touch build/tables/.done

budget: build/tables/.done  ## the error budget and the sizes it implies
	$(PYTHON) -m sulpipe.budget --tables build/tables

build/tables/.done:
	$(MAKE) --no-print-directory tables

deps:                   ## the Python packages that the layout, the post scripts and the plots import
	@$(PYTHON) -c "import gdstk, numpy" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk numpy

sim: layout             ## the ramp bench, every drawn leaf extracted and merged: make sim CORNER=ss TEMP=-40
	@echo "make sim: signoff sim $(CONFIG) ramp at $(SIM_CORNER), $(TEMP) C: the 128-sample ramp with the model's fit and"
	@echo "          the model on the same ramp, and the short ramp at VDDD 1.6 V with its fit, on 2 cores (about"
	@echo "          12 minutes at tt); decks, logs and figures under"
	@echo "          build/signoff/sulpipe.sim.ramp/spec/ramp/"
	@$(SIGNOFF) sim $(CONFIG) ramp --corner $(SIM_CORNER) --at temp=$(TEMP) -j 2 & pid=$$!; \
	  $(PYTHON) -m sulpipe.progress build/signoff/sulpipe.sim.ramp $$pid; wait $$pid

model: layout           ## fits the model at CORNER, TEMP: the fit decks of benches/fit -> $(MODEL_RUN)
	@echo "make model: signoff sim $(CONFIG) model at $(SIM_CORNER), $(TEMP) C, fit only (about 3 minutes on one core):"
	@echo "            each stage's residue, step response and noise, the comparator thresholds;"
	@echo "            parameters in $(MODEL_RUN)/spec/model/*/model_params.txt, logs beside them"
	@echo "            (a fit-only run prints no sndr_db or dev_lsb, so signoff reports the model rows as not"
	@echo "            measured; the fit stands or falls by its parameter file: make sndr, or the model bench)"
	@rm -rf $(MODEL_RUN)
	@$(SIGNOFF) sim $(CONFIG) model --corner $(SIM_CORNER) --at temp=$(TEMP) --at fit_only=1 -j 1 --out $(MODEL_RUN) & pid=$$!; \
	  $(PYTHON) -m sulpipe.progress $(MODEL_RUN) $$pid --every 30; wait $$pid || true
	@ls $(MODEL_RUN)/spec/model/*/model_params.txt || { echo "make model: the fit failed: see $(MODEL_RUN)/spec/model/*/command.log"; exit 1; }

sndr:                   ## the model's SNDR at CORNER, TEMP from make model's fit, recorded in doc/model_sndr.csv
	@echo "make sndr: the model (Icarus) on the 2048-point coherent sine with the parameters of make model"
	$(PYTHON) -m sulpipe.sndr --run $(MODEL_RUN) --corner $(SIM_CORNER) --temp $(TEMP) --csv doc/model_sndr.csv

# The drawn leaves: one gdstk script each under layout/ (BLOCK.py draws sulpipe_BLOCK), sharing
# layout/prims.py; `make layout-BLOCK` draws one of them. Every build that writes a leaf's GDS also
# extracts it (C only, Magic through `signoff extract`: build/extracted/) and writes the finger-merged
# netlist that the converter benches simulate (python/sulpipe/merge.py: build/merged/), so that no run
# simulates a stale netlist (design review R6-7).
LAYOUTS := mdac1 mdac2 mdac3 cmp ladder bias

layout: $(addprefix layout-,$(LAYOUTS))  ## every drawn leaf's GDS, extraction and merged netlist

layout-%: deps
	$(PYTHON) layout/$*.py
	$(SIGNOFF) extract signoff/$*.toml
	$(PYTHON) -m sulpipe.merge build/extracted/sulpipe_$*.spice build/merged/sulpipe_$*.spice

extract: layout         ## every drawn leaf extracted (C only) and merged: build/extracted/, build/merged/

flow:                   ## the logic's stock OpenROAD flow on sky130hd, timed at its slow and fast corners
	@echo "make flow: flow/run.sh: OpenROAD-flow-scripts on rtl/sulpipe_digital.sv into build/flow (about 70 s on"
	@echo "           2 cores), then OpenSTA one corner a session; logs build/flow/flow.log, build/flow/sta_*.log"
	bash flow/run.sh

logic:                  ## the RTL testbenches (Icarus): sulpipe_digital, and the model around it
	bash tb/run_logic.sh

pytest:
	$(PYTHON) -m pytest -q tests

# Each drawn leaf's own configuration (DRC, LVS, extraction and its rows on that block alone).
BLOCKS := $(LAYOUTS)

signoff: layout         ## every sign-off run; only SIGNOFF PASS is signed off
	@echo "make signoff: signoff run signoff/BLOCK.toml for $(BLOCKS) (each drawn leaf: a few minutes each), then"
	@echo "              signoff run $(CONFIG) (every bench at every corner, the model and flow benches and the faults:"
	@echo "              about 50 minutes on 8 cores: 47 and 53 on clean clones of dd82541 and cd9918a); signoff prints each check as it ends;"
	@echo "              reports in build/signoff/"
	for b in $(BLOCKS); do $(SIGNOFF) run signoff/$$b.toml || exit 1; done
	$(SIGNOFF) run $(CONFIG)

crossings: layout       ## each block's shortest bench at the corner crossings -> doc/crossings.md (outside CI)
	@echo "make crossings: one signoff sim a crossing of ota, cm_loop, residue, cmp_speed, clkgen and support (about 15 minutes"
	@echo "                on 4 cores); it prints each command as it starts; runs under build/crossings/"
	$(PYTHON) -m sulpipe.crossings --jobs 4

pending:
	@echo "== signoff/pending: open items =="; cat signoff/pending

test: pytest logic layout  ## pytest, the RTL benches, the layouts, every sign-off run, then the open items
	@echo "make test: signoff run signoff/BLOCK.toml for $(BLOCKS), then signoff run $(CONFIG) (about 50 minutes on"
	@echo "           8 cores in all: 47 and 53 on clean clones of dd82541 and cd9918a); signoff prints each check as it ends;"
	@echo "           reports in build/signoff/"
	s=0; for b in $(BLOCKS); do $(SIGNOFF) run signoff/$$b.toml || s=1; done; \
	$(SIGNOFF) run $(CONFIG) || s=1; \
	$(MAKE) --no-print-directory pending; \
	[ $$s -eq 0 ]

clean:
	rm -rf build
