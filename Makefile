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

.PHONY: all deps tables budget sim logic test pytest signoff pending clean layout extract crossings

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

sim: layout             ## the ramp bench, stage 1 extracted: make sim CORNER=ss TEMP=-40
	@echo "make sim: signoff sim $(CONFIG) ramp at $(SIM_CORNER), $(TEMP) C: the 128-sample ramp (about 9 minutes"
	@echo "          alone) and the two short ramps of the supply-pairing rows (about 4 minutes each), on 3 cores;"
	@echo "          decks, logs and figures under build/signoff/sulpipe.sim.ramp/spec/ramp/"
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(SIM_CORNER) --at temp=$(TEMP) -j 3

layout: deps            ## the stage-1 core's GDS: build/gds/sulpipe_mdac1.gds
	$(PYTHON) layout/mdac1.py

extract: layout         ## its extraction (C only): build/extracted/sulpipe_mdac1.spice
	$(SIGNOFF) extract signoff/mdac1.toml

logic:                  ## the RTL testbench (Icarus)
	bash tb/run_logic.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout         ## both sign-off runs; only SIGNOFF PASS is signed off
	$(SIGNOFF) run signoff/mdac1.toml
	$(SIGNOFF) run $(CONFIG)

crossings: layout       ## each block's shortest bench at the corner crossings -> doc/crossings.md (outside CI)
	$(PYTHON) -m sulpipe.crossings --jobs 4

pending:
	@echo "== signoff/pending: open items =="; cat signoff/pending

test: pytest logic layout  ## pytest, the RTL bench, the layout, both sign-off runs, then the open items
	$(SIGNOFF) run signoff/mdac1.toml; s1=$$?; \
	$(SIGNOFF) run $(CONFIG); s2=$$?; \
	$(MAKE) --no-print-directory pending; \
	[ $$s1 -eq 0 ] && [ $$s2 -eq 0 ]

clean:
	rm -rf build
