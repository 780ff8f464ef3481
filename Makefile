# ----------------------------------------------------------------------------
# Makefile    netlists, layouts, checks and sign-off of genstack
# ----------------------------------------------------------------------------

PYTHON ?= python3
CELLS  := nmos_tub pmos_well guard_nmos stack_n4 stack_p4
CONFIG := signoff/stimdrv.toml

.PHONY: all setup netlist gds check signoff extract bench review test clean

all: setup netlist gds check signoff

# ============================================================================
# Setup
# ============================================================================

setup:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# ============================================================================
# Views
# ============================================================================

NETLISTS := $(CELLS:%=build/netlist/%.spice)

# Netlists are remade only when their schematic changes. gds always redraws,
# because a patched generator must take effect in a fault's copy.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	bash xschem/netlist.sh $*

gds: netlist
	$(PYTHON) -m genstack build $(CELLS)

extract: gds
	signoff extract $(CONFIG) $(CELLS)

# ============================================================================
# Checks and sign-off
# ============================================================================

check: gds
	$(PYTHON) -m genstack.checks rings build/gds

signoff: gds
	signoff run $(CONFIG)

bench: extract
	$(PYTHON) benches/stacks/run.py --netlist-dir build/extracted --out build/bench/stacks

review:
	bash benches/review/run.sh

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
