SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml
CORE_CONFIG := signoff/ldo_core.toml
PYTHON ?= python3
JOBS ?= 3

# SET-UP
# One Python runs every step, and it needs numpy, pytest, matplotlib and klayout.db. Where PYTHON
# lacks one, a venv in the build folder on the system python3 reuses what that has and adds the
# rest from PyPI, because Debian's own python3 refuses pip. The venv's bin folder then goes first
# on PATH, since the model bench runs as plain python3 under signoff.
PDK_ROOT ?= $(if $(wildcard /opt/pdk/sky130A),/opt/pdk)
export PDK_ROOT
IMPORTS := import numpy, pytest, matplotlib, klayout.db
MODULES := numpy:numpy pytest:pytest matplotlib:matplotlib klayout.db:klayout
VENV := build/venv
PYTHON_READY := $(shell $(PYTHON) -c '$(IMPORTS)' 2>/dev/null && python3 -c 'import numpy' 2>/dev/null && echo yes)

ifeq ($(PYTHON_READY),yes)
SETUP :=
else
SYSTEM_PYTHON := $(shell command -v python3)
override PYTHON := $(abspath $(VENV)/bin/python)
SETUP := $(VENV)/ready
export PATH := $(abspath $(VENV)/bin):$(PATH)
endif
override PYTHON_EXE := $(PYTHON)
export PYTHON_EXE

.PHONY: all signoff test divider tools python-packages clean gds layout-png sweep crossings mismatch ringdown noise model-record yield contributions path-loop fastload-path immunity trim-record plots plot-psr plot-ringdown plot-model plot-immunity records-layouts test-scripts datasheet

all: signoff

# both sign-offs run even when the first fails
RUN_BOTH = status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1

signoff: tools python-packages gds divider
	$(RUN_BOTH); exit $$status

# what CI runs: the tests of the measurement code, both sign-offs on the built core, then the
# list of open items
test: tools gds divider test-scripts
	$(SIGNOFF) validate $(CONFIG)
	$(SIGNOFF) validate $(CORE_CONFIG)
	$(RUN_BOTH); \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

tools: python-packages
	@for tool in $(SIGNOFF) ngspice; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }

python-packages: $(SETUP)
	@$(PYTHON) -c '$(IMPORTS)' || { echo "missing Python packages in $(PYTHON)"; exit 1; }

clean:
	rm -rf build

# only the packages that the system python3 lacks come from PyPI
$(VENV)/ready:
	@test -n "$(SYSTEM_PYTHON)" || { echo "missing tool: python3"; exit 1; }
	$(SYSTEM_PYTHON) -m venv --clear --system-site-packages $(VENV)
	@missing=; for module in $(MODULES); do \
	  $(VENV)/bin/python -c "import $${module%%:*}" 2>/dev/null || missing="$$missing $${module#*:}"; \
	done; \
	if [ -n "$$missing" ]; then echo "pip install$$missing into $(VENV)"; $(VENV)/bin/python -m pip install --quiet $$missing; fi
	$(VENV)/bin/python -c '$(IMPORTS)'
	touch $@

# DIVIDER
# The divider's netlist is typed out by a script. A copy built here is held to the committed
# one by the sign-off, and an edit of the script retypes the committed netlist before a layout.
divider: build/divider/ldo_divider.sp

build/divider/ldo_divider.sp: scripts/divider.py
	$(PYTHON) scripts/divider.py --out $@

blocks/ldo_divider.sp: scripts/divider.py
	$(PYTHON) scripts/divider.py

# LAYOUT
CORE_NETLISTS := blocks/ldo_core.sp blocks/ldo_erramp.sp blocks/ldo_comp.sp blocks/ldo_divider.sp blocks/ldo_slew.sp

gds: build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.py $(CORE_NETLISTS) | python-packages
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

model-record: records-layouts
	$(PYTHON) scripts/model_record.py --jobs $(JOBS)
	$(MAKE) --no-print-directory plot-model

yield: records-layouts
	$(PYTHON) scripts/yield.py --jobs $(JOBS)

# on the schematic, since the bench steps the instances of the blocks' own netlists
contributions: python-packages
	$(PYTHON) scripts/contributions.py --jobs $(JOBS)

# both on the schematic, since the path is drawn in ldo_core and stays in its extraction
path-loop: records-layouts
	$(PYTHON) scripts/path_loop.py --jobs $(JOBS)

# ldo_slew's current into GATE for the datasheet. Its devices have no names in the extracted
# core, so this run of the fastload bench is on the schematic. signoff exits 1 when a row is
# missed, which this run does not judge.
fastload-path: records-layouts
	@mkdir -p build; status=0; \
	$(SIGNOFF) sim $(CONFIG) fastload --corner tt --schematic --at path=1 --out build/fastload_path \
	  > build/fastload_path.log 2>&1 || status=$$?; \
	cat build/fastload_path.log; \
	if [ $$status -gt 1 ] || grep -q "gave no value" build/fastload_path.log; then exit 1; fi; \
	test -s build/fastload_path/spec/fastload/tt_path_1.0/fastload_path.txt || \
	  { echo "fastload-path: the run wrote no path current"; exit 1; }

# two points at a time whatever JOBS says, each a single ngspice process
# after make signoff, whose run holds the trimmed and untrimmed spread
trim-record: records-layouts
	$(PYTHON) scripts/trim_record.py

immunity: records-layouts
	$(PYTHON) scripts/immunity.py --jobs 2
	$(MAKE) --no-print-directory plot-immunity

test-scripts: python-packages
	$(PYTHON) -m pytest -q tests

# a drawn block is simulated from its GDS, so build it first
records-layouts: python-packages
	@if [ -n "$(LAYOUTS)" ]; then $(MAKE) --no-print-directory gds; fi

# PLOTS
plots: plot-psr plot-ringdown plot-model plot-immunity

plot-psr: python-packages
	$(PYTHON) scripts/plots.py psr --data build/sweep/psr_curves.json --out doc/psr_curves.png

plot-ringdown: python-packages
	$(PYTHON) scripts/plots.py ringdown --data build/ringdown/ringdown.json --out doc/ringdown.png

plot-model: python-packages
	$(PYTHON) scripts/plots.py psr --data build/model/model_curves.json --out doc/model_rejection.png

plot-immunity: python-packages
	$(PYTHON) scripts/plots.py immunity --data build/immunity/immunity.json --out doc/datasheet/immunity.png

# DATASHEET
# Drawn from the last sign-off run and from build/fastload_path (make fastload-path), which this
# target does not start. Both steps run even when one fails.
RUN_DIR := build/signoff/ldo

datasheet: python-packages
	@status=0; \
	$(PYTHON) scripts/datasheet.py table --run $(RUN_DIR) --out doc/datasheet/characteristics.rst || status=1; \
	$(PYTHON) scripts/datasheet.py plots --run $(RUN_DIR) --path-run build/fastload_path --out doc/datasheet || status=1; \
	exit $$status
