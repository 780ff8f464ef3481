# ----------------------------------------------------------------------------
# Makefile    netlists, layouts, checks and sign-off of genstack
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CELLS   := nmos_tub pmos_well guard_nmos stack_n4 stack_p4 adapt leg ladder tapgen
CONFIG  := signoff/stimdrv.toml

.PHONY: all setup netlist gds sim check wells kitlvs peers signoff extract bench legwells legcpu legorder crossings review test clean

all: setup netlist gds sim check signoff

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

build/netlist/leg.spice: xschem/stack_p4.sch xschem/stack_n4.sch xschem/adapt.sch \
                         xschem/stack_p4.sym xschem/stack_n4.sym xschem/adapt.sym

build/netlist/tapgen.spice: xschem/ladder.sch xschem/ladder.sym

# The leg with the junctions of its wells: drawn for the stacks, planned for
# adapt, whose wells on EL, P34 and G12 pass 9.9 V.
sim: netlist wells
	$(PYTHON) -m genstack junctions build/netlist/leg.spice leg \
	    --drawn build/wells/stack_n4.wells.spice --drawn build/wells/stack_p4.wells.spice \
	    --planned adapt --high EL --high P34 --high G12 --out build/sim/leg.spice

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

# Junction fragments are written for the cells whose well nets are all ports;
# adapt's replica nodes are inside the cell, so make sim plans its junctions
# from the same generator, and the leg's come from its cells.
FLAT := nmos_tub pmos_well guard_nmos stack_n4 stack_p4

wells: gds
	$(PYTHON) -m genstack.checks wells build/gds $(FLAT) --substrate guard_nmos \
	    --netlists build/netlist --spice build/wells
	$(PYTHON) -m genstack.checks wells build/gds adapt leg ladder tapgen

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

# The forced-electrode and ramp benches of the leg at tt with the well
# junctions, which the sign-off cannot simulate (pending row
# genstack:tool:junctions_in_benches).
legwells: sim
	$(PYTHON) benches/leg/run.py benches/leg/legforced.sp build/sim/leg.spice \
	    --corner tt --out build/legwells/forced -- benches/leg/post.py 'legforced_*.raw' --edges t_up,t_down
	$(PYTHON) benches/leg/run.py benches/leg/legramp.sp build/sim/leg.spice \
	    --corner tt --out build/legwells/ramp -- benches/leg/post.py 'legramp_*.raw' --edges none

# CPU time of one period and of the Monte Carlo pulse pairs on the extracted
# H-bridge, with the charge of each tap at code 6.
legcpu: extract
	$(PYTHON) benches/leg/run.py benches/leg/period.sp build/extracted/leg.spice \
	    --corner tt --out build/legcpu/period -- benches/leg/post.py 'period_*.raw' --taps
	$(PYTHON) benches/leg/run.py benches/leg/pulse.sp build/extracted/leg.spice \
	    --corner tt --out build/legcpu/pulse -- benches/leg/post.py 'pulse_*.raw' --taps --dq

# Both edge orders at every corner on the extracted leg. The order was chosen
# on these runs, and the sign-off keeps only order B's runs, in legstress.
CORNERS   := tt ss_cold ff_hot sf fs

legorder: extract
	for corner in $(CORNERS); do \
	    $(PYTHON) benches/leg/run.py benches/leg/legorder.sp build/extracted/leg.spice --corner $$corner \
	        --out build/legorder/$$corner -- benches/leg/post.py 'legorder_*.raw' --dq || exit 1; \
	done

# The tap generator's bench at the crossings of the design document, once
# outside CI, on the extracted tapgen.
CROSSINGS := ss_cold_res_typ ff_hot_vdd_low ss_cold_res_bcs ff_hot_res_wcs

crossings: extract
	for corner in $(CROSSINGS); do \
	    $(PYTHON) benches/leg/run.py benches/tapgen/tapgen.sp build/extracted/tapgen.spice --corner $$corner \
	        --out build/crossings/$$corner -- benches/tapgen/post.py || exit 1; \
	done

review:
	bash benches/review/run.sh

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
