SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml
CORE_CONFIG := signoff/ldo_core.toml
PYTHON ?= python3
JOBS ?= 3

# SET-UP
# The kit comes with the machine. The layout script needs a Python with klayout.db, and PyPI's
# klayout wheel in a venv of the build folder stands in where none has it.
PDK_ROOT ?= $(if $(wildcard /opt/pdk/sky130A),/opt/pdk)
export PDK_ROOT
KLAYOUT_PYTHON := $(shell for python in $(PYTHON_EXE) python3 /opt/eda/bin/python3; do \
	$$python -c 'import klayout.db' 2>/dev/null && command -v $$python && break; done)
VENV_PYTHON := build/venv/bin/python
override PYTHON_EXE := $(or $(KLAYOUT_PYTHON),$(abspath $(VENV_PYTHON)))
export PYTHON_EXE

.PHONY: all signoff test tools python-packages clean gds layout-png sweep crossings mismatch ringdown noise model-record plots plot-psr plot-ringdown plot-model records-layouts test-scripts datasheet

all: signoff

# both sign-offs run even when the first fails
RUN_BOTH = status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1

signoff: tools python-packages gds
	$(RUN_BOTH); exit $$status

# what CI runs: the tests of the measurement code, both sign-offs on the built core, then the
# list of open items
test: tools gds test-scripts
	$(SIGNOFF) validate $(CONFIG)
	$(SIGNOFF) validate $(CORE_CONFIG)
	$(RUN_BOTH); \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

tools: $(if $(KLAYOUT_PYTHON),,$(VENV_PYTHON))
	@for tool in $(SIGNOFF) ngspice; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "missing tool: klayout.db in $(PYTHON_EXE)"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }

# the model bench and the tests import these
python-packages:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

clean:
	rm -rf build

$(VENV_PYTHON):
	python3 -m venv build/venv
	$(VENV_PYTHON) -m pip install --quiet klayout

# LAYOUT
CORE_NETLISTS := blocks/ldo_core.sp blocks/ldo_erramp.sp blocks/ldo_comp.sp blocks/ldo_divider.sp

gds: build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.py $(CORE_NETLISTS) | $(if $(KLAYOUT_PYTHON),,$(VENV_PYTHON))
	$(PYTHON_EXE) layout/ldo_core.py

# picture for the notes, committed
KLAYOUT ?= klayout

layout-png: build/gds/ldo_core.gds layout/plot_layout.py
	$(KLAYOUT) -zz -r layout/plot_layout.py

# RECORDS
# Long runs outside CI. Each writes its record into doc/records/ on the blocks as committed.
LAYOUTS := $(shell sed -n 's/^ *layout *= *"\([^"]*\)".*/\1/p' $(CONFIG))

sweep: records-layouts
	$(PYTHON) scripts/psrcap_sweep.py --jobs $(JOBS)
	$(MAKE) --no-print-directory plot-psr

crossings: records-layouts
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

mismatch: records-layouts
	$(PYTHON) scripts/mismatch.py --jobs $(JOBS)

ringdown: records-layouts
	$(PYTHON) scripts/ringdown.py --jobs $(JOBS)
	$(MAKE) --no-print-directory plot-ringdown

noise: records-layouts
	$(PYTHON) scripts/noise.py

model-record: records-layouts python-packages
	$(PYTHON) scripts/model_record.py --jobs $(JOBS)
	$(MAKE) --no-print-directory plot-model

test-scripts: python-packages
	$(PYTHON) -m pytest -q tests

# a drawn block is simulated from its GDS, so build it first
records-layouts:
	@if [ -n "$(LAYOUTS)" ]; then $(MAKE) --no-print-directory gds; fi

# PLOTS
# Debian's python3-matplotlib serves /usr/bin/python3 only, so pip is tried first for $(PYTHON).
PLOT_PYTHON = py=$(PYTHON); $$py -c 'import matplotlib' 2>/dev/null \
	|| $$py -m pip install --quiet matplotlib \
	|| { apt-get update -qq && apt-get install -y -qq python3-matplotlib && py=/usr/bin/python3; }

plots: plot-psr plot-ringdown plot-model

plot-psr:
	@$(PLOT_PYTHON); $$py scripts/plots.py psr --data build/sweep/psr_curves.json --out doc/psr_curves.png

plot-ringdown:
	@$(PLOT_PYTHON); $$py scripts/plots.py ringdown --data build/ringdown/ringdown.json --out doc/ringdown.png

plot-model:
	@$(PLOT_PYTHON); $$py scripts/plots.py psr --data build/model/model_curves.json --out doc/model_rejection.png

# DATASHEET
# Drawn from the last sign-off run, which this target does not start. Both steps run even when one fails.
RUN_DIR := build/signoff/ldo

datasheet:
	@$(PLOT_PYTHON); status=0; \
	$$py scripts/datasheet.py table --run $(RUN_DIR) --out doc/datasheet/characteristics.rst || status=1; \
	$$py scripts/datasheet.py plots --run $(RUN_DIR) --out doc/datasheet || status=1; \
	exit $$status
