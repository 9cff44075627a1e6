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

.PHONY: all tables budget sim logic test pytest signoff pending clean layout extract

all: sim

tables:                 ## gm/ID and inverter-delay tables under build/tables
	$(PYTHON) -m sulpipe.tables --out build/tables
	touch build/tables/.done

budget: build/tables/.done  ## the error budget and the sizes it implies
	$(PYTHON) -m sulpipe.budget --tables build/tables

build/tables/.done:
	$(MAKE) --no-print-directory tables

sim:                    ## the ramp bench: make sim CORNER=ss TEMP=-40
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(SIM_CORNER) --at temp=$(TEMP)

layout:                 ## the stage-1 core's GDS: build/gds/sulpipe_mdac1.gds
	$(PYTHON) layout/mdac1.py

extract: layout         ## its extraction (C only): build/extracted/sulpipe_mdac1.spice
	$(SIGNOFF) extract signoff/mdac1.toml

logic:                  ## the RTL testbench (Icarus)
	bash tb/run_logic.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff:                ## the whole sign-off run; only SIGNOFF PASS is signed off
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending: open items =="; cat signoff/pending

test: pytest logic      ## pytest, the RTL bench, the sign-off run, then the open items
	$(SIGNOFF) run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
