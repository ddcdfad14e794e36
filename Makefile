# Talrin

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1p20V_27C
CORNERS := tt_1p20V_27C ss_1p08V_0C ss_1p08V_100C ff_1p08V_100C ff_1p32V_0C

.PHONY: all requirements sim characterise budget crossings layout rules logic flow plots test pytest signoff runtime pending dac clean

all: test

# install the Python packages that the benches and tests import
requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole circuit, drawn core extracted, at the typical corner: frequency, swing, gain and power
sim: requirements layout
	$(SIGNOFF) sim signoff/talrin.toml osc tune --corner $(TYPICAL) --samples 0 --out build/sim/typical

# blocks at DC, the bias, the extracted ring's ceiling, the ring and its spread at every corner
# a missed row makes signoff sim exit 1, so every corner runs and the exit is reported at the end
characterise: requirements layout
	@status=0; for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/talrin.toml dc mirror ceiling ring spread --corner $$corner --out build/characterise/$$corner || { echo "signoff sim failed or missed a row at $$corner"; status=1; }; \
		$(PYTHON) -m talrin.runtime build/characterise/$$corner || status=1; \
	done; exit $$status

# gain at 400 MHz and drift after trim from DC runs and the ring alone, at every corner and at 0, 27 and 100 C
budget: requirements
	$(PYTHON) -m talrin.budget build/budget

# shortest bench of each block at the crossings that the corners leave out
crossings: requirements layout
	$(PYTHON) -m talrin.crossings build/crossings

# drawn core, its GDS, the schematic for LVS and the layout picture (PNG= for none), then Magic's
# extraction with its parallel fingers merged, the netlist that the sign-off simulates
PNG ?= doc/talrin_core_layout.png
layout:
	$(PYTHON_EXE) layout/talrin_core.py --png '$(PNG)'
	$(SIGNOFF) extract layout/extract.toml talrin_core
	$(PYTHON) layout/merge_parallel.py build/extracted/talrin_core.spice build/extracted/talrin_core_merged.spice

# the kit's latch-up tie distance and wide-metal spacing, measured on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/gds/talrin_core.gds

# divider and counter in Icarus: self-checking testbench and reset test
logic:
	$(PYTHON) -m talrin.logic_bench

# counter logic through the stock OpenROAD flow to a routed design, timed at the slow and fast corners
flow:
	$(PYTHON) -m talrin.flow_bench

# datasheet plots from the last sign-off run
plots: requirements
	$(PYTHON) doc/plots.py build/signoff/talrin $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

# unit tests, the drawn core's own rules, sign-off of every configuration, then what stays open
test: pytest rules signoff runtime pending

pytest: requirements
	$(PYTHON) -m pytest -v tests

signoff: requirements layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# ngspice time of every bench and corner, for the README's run table
runtime:
	$(PYTHON) -m talrin.runtime build/signoff/talrin

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# regenerate the DAC netlist from its generator
dac:
	$(PYTHON) cells/gen_dac.py

clean:
	rm -rf build
