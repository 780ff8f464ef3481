# genstack

genstack is a Python 3.11 library that draws stacked, self-biased high-voltage-tolerant
circuits on IHP SG13G2 with KLayout's `klayout.db`. Its proving design is `stimdrv`, a 12 V
biphasic current stimulus driver for one electrode pair built only from the PDK's 3.3 V
devices (`sg13_hv_nmos`, `sg13_hv_pmos`) and the `rppd` resistor.

Every cell has an xschem schematic, netlisted in batch mode. A block description in `blocks/`
names the schematic's instances, so every device size comes from the netlist, and genstack
draws the layout itself. No PDK cell or PCell is placed or copied. The netlist reader
refuses `params:` on a `.subckt` line, a byte-order mark, and any MOS whose width per finger,
length or finger count lies outside the ranges of the PDK's PCells (`genstack.tech`).

## 1 Quick Start

The two commands below set up the Python packages, build every netlist and layout from
source, run the project's checks and the sign-off, and then run the tests.

```
make all
make test
```

`make all` runs `make setup netlist gds check signoff`. `.ci/run` does the same on a fresh
machine, adds the kit's KLayout LVS of every cell, the peer comparison and the stack benches,
and prints `signoff/pending` at the end.

## 2 Tools

The PDK and the EDA tools come with the machine image. The table lists what the project
needs.

| tool          | used for                                               |
|---------------|--------------------------------------------------------|
| IHP SG13G2    | PDK under `$PDK_ROOT/ihp-sg13g2` (models, rules, xschem symbols) |
| xschem        | schematics, batch SPICE netlists                       |
| KLayout       | the `klayout.db` Python module, the PDK's LVS deck and PCells |
| Magic, netgen | extraction and LVS inside `signoff`                    |
| ngspice       | benches, with the PDK's `.spiceinit` beside each deck  |
| signoff       | the project's sign-off command                         |
| Python 3.11   | genstack, pytest                                       |

`signoff run signoff/stimdrv.toml` is the sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is the one list of what is not met or not built yet.

## 3 Cells

The table lists the cells built so far. `adapt`, `leg`, `ladder` and `tapgen` are composed blocks: their
descriptions place devices and cells in rows and name the nets that join them
(`doc/blocks.rst`).

| cell         | contents                                                           |
|--------------|--------------------------------------------------------------------|
| `nmos_tub`   | one hv NMOS in its isolated p-well tub, with a PWell:block ring    |
| `pmos_well`  | one hv PMOS in its own NWell                                       |
| `guard_nmos` | one hv NMOS in the substrate inside a p-tap guard ring             |
| `stack_n4`   | four isolated hv NMOS in series, N1 at SNK to N4 at the electrode  |
| `stack_p4`   | four hv PMOS in series, P1 at VCC to P4 at the electrode           |
| `adapt`      | middle gates of one leg from its electrode and the taps            |
| `leg`        | one H-bridge leg: `stack_p4`, `stack_n4` and `adapt` placed and routed |
| `ladder`     | four equal rppd segments, each half over its own NWell tied to its upper end |
| `tapgen`     | taps T1 to T3 from the ladder through push-pull followers, VL from VDDH, decoupling between adjacent levels |

## 4 Make Targets

| target    | what it does                                                        |
|-----------|---------------------------------------------------------------------|
| `setup`   | installs genstack and pytest with pip                               |
| `netlist` | netlists every schematic into `build/netlist/`                      |
| `gds`     | draws every cell into `build/gds/`, with its ring list              |
| `check`   | the isolated-well check and the guard-ring closure check            |
| `wells`   | the isolated-well check, and the well junctions into `build/wells/` |
| `kitlvs`  | the PDK's KLayout LVS (`run_lvs.py`) of every cell into `build/kitlvs/` |
| `peers`   | peer comparison with the kit's nmosHV, pmosHV and rppd into `doc/peers.rst` |
| `sim`     | the leg's netlist with the junctions of its wells into `build/sim/` |
| `extract` | `signoff extract` of every cell into `build/extracted/`             |
| `bench`   | stack on-resistance and CPU-time benches on the extracted netlists  |
| `legwells`| the leg's forced and ramp benches at tt with well junctions, on the schematic |
| `legcpu`  | CPU time of one period and of two pulse pairs on the extracted H-bridge, tap charge |
| `legorder`| both edge orders at every corner on the extracted leg, outside the sign-off |
| `crossings`| the `tapgen` bench at the design document's corner crossings, on the extracted `tapgen` |
| `review`  | the stand-in decks of the design review (ngspice, tt)               |
| `signoff` | `signoff run signoff/stimdrv.toml`                                  |
| `test`    | pytest                                                              |

## 5 Documents

The documents in `doc/` are listed below.

| document             | contents                                                    |
|----------------------|-------------------------------------------------------------|
| `cells.rst`          | construction, ports, areas and current density of the cells |
| `blocks.rst`         | composition of blocks, strap widths, the layouts of adapt, leg, ladder and tapgen |
| `benches.rst`        | stack on-resistance, headroom, CPU time, the leg benches, the idle and conducting legs on tapgen and the tapgen bench on extracted netlists |
| `design_review.rst`  | every review finding with its fix, coverage and state       |
| `wells.rst`          | the isolated-well check and the well junction netlists      |
| `kitlvs.rst`         | the kit's KLayout LVS, its pass line and the pins it compares |
| `peers.rst`          | genstack's devices against the kit's PCells (generated)     |
| `stress.rst`         | the device-stress measurement of a bench run                |
