SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml
CORE_CONFIG := signoff/ldo_core.toml

.PHONY: all signoff test tools clean gds layout-png

all: signoff

# both sign-offs run even when the first fails
signoff: gds
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	exit $$status

# what CI runs: both sign-offs on the built core, then the list of open items
test: tools gds
	$(SIGNOFF) validate $(CONFIG)
	$(SIGNOFF) validate $(CORE_CONFIG)
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

tools:
	@for tool in $(SIGNOFF) ngspice; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "missing tool: klayout.db in $(PYTHON_EXE)"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }

clean:
	rm -rf build

# LAYOUT
PYTHON_EXE ?= python3
CORE_NETLISTS := blocks/ldo_core.sp blocks/ldo_erramp.sp blocks/ldo_comp.sp blocks/ldo_divider.sp

gds: build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.py $(CORE_NETLISTS)
	$(PYTHON_EXE) layout/ldo_core.py

# picture for the notes, committed
KLAYOUT ?= klayout

layout-png: build/gds/ldo_core.gds layout/plot_layout.py
	$(KLAYOUT) -zz -r layout/plot_layout.py
