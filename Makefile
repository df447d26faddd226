# daubeta build and sign-off

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := .venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)
export PIP_CACHE_DIR ?= $(abspath build/pip-cache)
export MPLCONFIGDIR ?= $(abspath build/matplotlib)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf loop wakeup startup power powerdown

.PHONY: all venv sim test pytest signoff layout png operating buffer sheets gmid mismatch crossings model-sweeps linearity datasheet clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

venv: $(VENV)/ready

# Run every bench at the typical corner and print the results table
sim: venv
	@for bench in $(BENCHES); do \
		echo "== $$bench, typical"; \
		signoff sim signoff/daubeta.toml $$bench --corner typical || exit 1; \
		cat build/signoff/daubeta.sim.$$bench/spec/table.md; \
	done

pytest: venv
	$(BIN)/python -m pytest -v tests

# Run the whole sign-off on every configuration
signoff: venv
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest layout signoff

# Draw the core and the OTA; GDS stays in build/
DRAWN := daubeta_core daubeta_ota
layout: venv
	@mkdir -p build/gds
	@for cell in $(DRAWN); do \
		echo "== layout $$cell"; \
		$(BIN)/python layout/$${cell#daubeta_}.py build/gds/$$cell.gds || exit 1; \
	done

# Redraw the layout pictures in doc/
png: layout
	$(PYTHON_EXE) layout/png.py build/gds doc

# Print the operating point of every stacked device at one corner
CORNER ?= typical
operating: venv
	signoff sim signoff/daubeta.toml operating --corner $(CORNER) --schematic

# Move res_high_po and res_generic_po apart, each corner, rf bench
SHEETS := nominal high_po_high high_po_low
sheets: venv
	@for corner in typical slow_cold fast_hot; do \
		for sheets in $(SHEETS); do \
			echo "== rf, $$corner, sheets $$sheets"; \
			signoff sim signoff/daubeta.toml rf --corner $$corner -D sheets=benches/sheets/$$sheets.spice | grep "^rf $$corner:" || exit 1; \
		done; \
	done

# Print the gm/ID tables that the devices were sized from
gmid: venv
	$(BIN)/python rfmeas/gmid.py

# S21 sigma over 300 seeds at typical, with each device group's share
mismatch: venv
	$(BIN)/python -m rfmeas.mismatch --samples 300 -j 4

# Every bench's figures at the crossings of process, resistor and MIM corners
crossings: venv
	$(BIN)/python -m rfmeas.crossings -j 4

# Model S21 and NF against R1 and temperature, plots in doc/plots
model-sweeps: venv
	$(BIN)/python -m model.sweeps

# Model IIP3 and P1dB at each corner against the two-tone transistors at typical
linearity: venv
	$(BIN)/python -m rfmeas.linearity -j 2

# Datasheet plots, Touchstone copies and characteristics from the last sign-off run and the design aids
datasheet: venv
	$(MAKE) model-sweeps
	$(BIN)/python -m rfmeas.datasheet --simulate

# Print the buffer's own figures at typical
buffer:
	ngspice -b benches/buffer.sp

clean:
	rm -rf build
