HOST_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python

CORNER ?= tt
VDD ?=
TEMP ?=
GMODE ?= 1
TRIM ?= 4

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv tables sim trim test check layout model clean

all: check

# PYTHON ENVIRONMENT
$(VENV)/.installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.installed

# DESIGN AIDS
tables: venv
	$(PYTHON) tables/gmid.py

sim: venv
	$(PYTHON) -m notalo.sim --corner $(CORNER) --gmode $(GMODE) --trim $(TRIM) \
		$(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

trim: venv
	$(PYTHON) -m notalo.sim --corner $(CORNER) --search \
		$(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

# CHECKS
test: venv
	$(PYTHON) -m pytest tests -q

check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# NOT BUILT YET
layout:
	@echo "make layout: the drawn core (gdstk script, Magic DRC, netgen LVS, extraction) is not built yet" >&2
	@exit 1

model:
	@echo "make model: the Verilog-A model and its fit are not built yet" >&2
	@exit 1

clean:
	rm -rf build/sim build/signoff build/tables
