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

.PHONY: all venv sim test pytest signoff layout png operating buffer sheets board spread gmid mismatch crossings model-sweeps linearity datasheet clean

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

# Lg and Ld at 0.95, 1 and 1.05 of their values and both Q at 8 and 15, rf bench at the three corners
BOARD_JOBS ?= 4
board: layout
	$(BIN)/python -m rfmeas.board -j $(BOARD_JOBS)

# S21 with each ingredient of the corners moved alone at 27 C and 1.8 V, against the spread over the 27 points
SPREAD_JOBS ?= 2
spread: layout
	$(BIN)/python -m rfmeas.spread -j $(SPREAD_JOBS)

# Print the gm/ID tables that the devices were sized from
gmid: venv
	$(BIN)/python rfmeas/gmid.py

# S21 sigma over 300 seeds at typical, with each device group's share
mismatch: venv
	$(BIN)/python -m rfmeas.mismatch --samples 300 -j 4

# Judge every row at the crossings of process, resistor and MIM corners, both ends of supply and temperature
CROSSINGS := ss_passives_low,ff_passives_high,ff_passives_low,sf_passives_high,sf_passives_low,fs_passives_high,fs_passives_low
CROSSINGS_JOBS ?= 4
CROSSINGS_AT := --at vdd=1.62,1.98 --at temp=-40,85
crossings: layout
	@status=0; \
	echo "== crossings: rf, loop, wakeup, startup and supply, extracted"; \
	signoff sim benches/crossings.toml rf loop wakeup startup supply --corner $(CROSSINGS) --samples 0 $(CROSSINGS_AT) \
		-j $(CROSSINGS_JOBS) --out build/crossings/benches || status=1; \
	echo "== crossings: operating, schematic"; \
	signoff sim benches/crossings.toml operating --corner $(CROSSINGS) --schematic --samples 0 $(CROSSINGS_AT) \
		-j $(CROSSINGS_JOBS) --out build/crossings/operating || status=1; \
	exit $$status

# Model S21 and NF against R1 and temperature, plots in doc/plots
model-sweeps: venv
	$(BIN)/python -m model.sweeps

# Model IIP3 and P1dB at each corner against the two-tone transistors at typical
linearity: venv
	$(BIN)/python -m rfmeas.linearity -j 2

# NF cost of the drawn gate resistance of M1 and M3, rerun when the circuit or the board changes
GATE_RECORD := build/gate/gate.json
GATE_JOBS ?= 4
$(GATE_RECORD): $(wildcard ip/*.spice) benches/rf.sp benches/board.spice benches/parts/nominal.spice | venv
	$(BIN)/python -m rfmeas.gate --rg1 5.6 --rg3 5.8 -j $(GATE_JOBS)

# Datasheet plots, Touchstone copies and characteristics from the last sign-off run, the gate record and the design aids
datasheet: venv $(GATE_RECORD)
	$(MAKE) model-sweeps
	$(BIN)/python -m rfmeas.datasheet --simulate

# Print the buffer's own figures at typical
buffer:
	ngspice -b benches/buffer.sp

clean:
	rm -rf build
