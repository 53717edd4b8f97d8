HOST_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python

CORNER ?= tt
VDD ?=
TEMP ?=
GMODE ?= 1
TRIM ?= 4
EXTRACTED ?=

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv tables sim trim test check layout layout-png model clean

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
		$(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) $(if $(EXTRACTED),--extracted)

trim: venv
	$(PYTHON) -m notalo.sim --corner $(CORNER) --search \
		$(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) $(if $(EXTRACTED),--extracted)

# CHECKS
# The tests compare the committed wire loads with the extraction that make layout has just written
test: venv layout
	$(PYTHON) -m pytest tests -q

check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# CROSSINGS, OUTSIDE CI
JOBS ?= 2

.PHONY: crossings
crossings: venv
	$(PYTHON) -m notalo.crossings --jobs $(JOBS) $(if $(EXTRACTED),--extracted)

# CALIBRATION LOGIC
# The logic's self-checking bench in Icarus, the same run as the cal_logic bench of sign-off
.PHONY: rtl-test
rtl-test: venv
	@mkdir -p build/cal_logic
	$(PYTHON) benches/cal_logic.py > build/cal_logic/figures.txt || { cat build/cal_logic/figures.txt; exit 1; }
	@cat build/cal_logic/figures.txt
	@grep -qx 'failures = 0' build/cal_logic/figures.txt && grep -qx 'unknown_outputs = 0' build/cal_logic/figures.txt

# The kit's stock OpenROAD flow in build/flow on one thread, about three minutes
.PHONY: flow
flow: venv
	$(PYTHON) benches/flow.py

# The logic under d_cosim in ngspice with the comparator's outputs from sources
.PHONY: cal-cosim
cal-cosim:
	@mkdir -p build/cosim
	iverilog -g2012 -s notalo_cal -o build/cosim/notalo_cal.vvp rtl/notalo_cal.sv rtl/tb/sky130_fd_sc_hd__dlclkp_1.v
	cd build/cosim && ngspice -b ../../benches/cal_cosim.sp | grep -E '^(detector_on_ns|cal_done_ns|sweep_ns|bank[0-2]|cal_fail) += '

# DRAWN CORE
# DRC is Magic's full deck in batch; LVS and the RC extraction are signoff's. The wiring table is printed,
# and a budget it misses never fails the target
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: venv
	@mkdir -p build/layout
	$(PYTHON) layout/notalo_core.py > build/layout/draw.log
	$(MAGIC) layout/drc.tcl < /dev/null > build/layout/drc.log 2>&1
	signoff extract signoff/notalo_core.toml notalo_core > build/layout/lvs.log 2>&1; echo $$? > build/layout/lvs.status
	@drc=$$(sed -n 's/^DRC errors: //p' build/layout/drc.log); \
	echo "DRC errors, Magic full rules: $${drc:-not counted (build/layout/drc.log)}"; \
	if [ "$$(cat build/layout/lvs.status)" = 0 ]; then echo "LVS: match, extracted netlist in build/extracted/notalo_core.spice"; \
	else echo "LVS: $$(tail -n 1 build/layout/lvs.log)"; fi; \
	echo "area: $$(sed -n 's/^notalo_core: [0-9]* devices, //p' build/layout/draw.log)"; \
	echo "== wiring table, RC extraction against the budgets"; \
	$(PYTHON) -m notalo.wiring --gds build/layout/notalo_core.gds || echo "wiring: the table is incomplete"; \
	echo "== wire loads regenerated from the RC extraction"; \
	$(PYTHON) -m notalo.wires --out build/layout/notalo_wires.spice > build/layout/wires.log \
		&& { cmp -s build/layout/notalo_wires.spice cells/notalo_wires.spice \
			&& echo "notalo_wires: as committed" \
			|| echo "notalo_wires: differs from cells/notalo_wires.spice, which the tests fail"; } \
		|| echo "notalo_wires: not regenerated (build/layout/wires.log)"; \
	test -n "$$drc" && test "$$(cat build/layout/lvs.status)" = 0 || exit 1; \
	if [ "$$drc" != 0 ]; then \
		grep -q '^notalo_core:drc ' signoff/pending || exit 1; \
		echo "DRC: listed as open in signoff/pending (notalo_core:drc)"; \
	fi

layout-png: layout
	klayout -zz -r layout/notalo_core_png.py -rd gds=build/layout/notalo_core.gds -rd png=doc/notalo_core.png

# MODEL
# Block runs on the extracted core at CORNER, the fit, and the model against the transistors
model: venv layout
	$(PYTHON) -m notalo.model --corner $(CORNER)

# RECORDS
# Linearity and trim search of the model at each corner, kept in doc/records because they are too long for CI
CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: records
records: venv layout
	$(PYTHON) -m notalo.records --corners $(CORNERS) --jobs $(JOBS) --out doc/records

# DATASHEET
# The default run is made here when it is missing. Another RUN must already hold its values.
RUN ?= build/signoff/notalo
RECORDS ?= doc/records

.PHONY: datasheet
datasheet: venv layout
	@if [ ! -f $(RUN)/spec/values.csv ]; then \
		if [ "$(RUN)" = build/signoff/notalo ]; then signoff run signoff/notalo.toml || exit 1; \
		else echo "make datasheet: no $(RUN)/spec/values.csv" >&2; exit 1; fi; \
	fi
	$(PYTHON) -m notalo.datasheet --run $(RUN) --records $(RECORDS) \
		--layout build/layout/notalo_core.gds --out doc/datasheet.md

clean:
	rm -rf build/sim build/signoff build/tables
