# ----------------------------------------------------------------------------
# Makefile    netlists, layouts, checks and sign-off of genstack
# ----------------------------------------------------------------------------

PYTHON ?= python3
CELLS  := nmos_tub pmos_well guard_nmos stack_n4 stack_p4
CONFIG := signoff/stimdrv.toml

.PHONY: all setup netlist gds check wells kitlvs peers signoff extract bench review test clean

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

# guard_nmos is the one cell whose NMOS sits in the substrate by design.
check: wells
	$(PYTHON) -m genstack.checks rings build/gds

wells: gds
	$(PYTHON) -m genstack.checks wells build/gds $(CELLS) --substrate guard_nmos \
	    --netlists build/netlist --spice build/wells

kitlvs: gds
	$(PYTHON) -m genstack.checks kitlvs --gds build/gds --netlists build/netlist \
	    --run-dir build/kitlvs $(CELLS)

# doc/peers.rst is generated and names the commit that made it. CI writes
# its copy into build/ instead.
PEERS_OUT ?= doc/peers.rst

peers:
	$(PYTHON) -m genstack.peers --out $(PEERS_OUT) --run-dir build/peers

signoff: gds
	signoff run $(CONFIG)

bench: extract wells
	$(PYTHON) benches/stacks/run.py --netlist-dir build/extracted --out build/bench/stacks

review:
	bash benches/review/run.sh

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
