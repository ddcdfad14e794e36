# Talrin

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1p20V_27C

.PHONY: all requirements sim characterise test pytest signoff runtime pending dac clean

all: test

# install the Python packages that the benches and tests import
requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole circuit at the typical corner: frequency, swing, gain and power
sim: requirements
	$(SIGNOFF) sim signoff/talrin.toml osc tune --corner $(TYPICAL) --samples 0 --out build/sim/typical

# input stage and ring alone at every corner, which no row runs
CORNERS := tt_1p20V_27C ss_1p08V_0C ss_1p32V_0C ff_1p08V_100C
characterise: requirements
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/talrin.toml vi ring --corner $$corner --out build/characterise/$$corner || exit 1; \
		$(PYTHON) -m talrin.runtime build/characterise/$$corner || exit 1; \
	done

# unit tests, sign-off of every configuration, then what stays open
test: pytest signoff runtime pending

pytest: requirements
	$(PYTHON) -m pytest -v tests

signoff: requirements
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
