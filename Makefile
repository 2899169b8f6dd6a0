SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml

.PHONY: all signoff test tools clean gds layout-png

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
