SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml
PYTHON ?= python3
JOBS ?= 3

.PHONY: all signoff test tools clean sweep crossings mismatch ringdown plots plot-psr plot-ringdown records-layouts test-scripts

all: signoff

signoff:
	$(SIGNOFF) run $(CONFIG)

# what CI runs: the whole sign-off, then the list of open items
test: tools
	$(SIGNOFF) validate $(CONFIG)
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

tools:
	@for tool in $(SIGNOFF) ngspice; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }

clean:
	rm -rf build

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

test-scripts:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# a drawn block is simulated from its GDS, so build it first
records-layouts:
	@if [ -n "$(LAYOUTS)" ]; then $(MAKE) --no-print-directory gds; fi

# PLOTS
# Debian's python3-matplotlib serves /usr/bin/python3 only, so pip is tried first for $(PYTHON).
PLOT_PYTHON = py=$(PYTHON); $$py -c 'import matplotlib' 2>/dev/null \
	|| $$py -m pip install --quiet matplotlib \
	|| { apt-get update -qq && apt-get install -y -qq python3-matplotlib && py=/usr/bin/python3; }

plots: plot-psr plot-ringdown

plot-psr:
	@$(PLOT_PYTHON); $$py scripts/plots.py psr --data build/sweep/psr_curves.json --out doc/psr_curves.png

plot-ringdown:
	@$(PLOT_PYTHON); $$py scripts/plots.py ringdown --data build/ringdown/ringdown.json --out doc/ringdown.png
