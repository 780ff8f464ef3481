..
   ----------------------------------------------------------------------------
   kitlvs.rst    the kit's KLayout LVS on every cell
   ----------------------------------------------------------------------------

====================
Kit KLayout LVS
====================

1 Operation
===========

Every cell is compared with its schematic by the PDK's own KLayout LVS, the
script ``run_lvs.py`` in ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs``.
The layout is ``build/gds/CELL.gds`` and the schematic is the xschem netlist
``build/netlist/CELL.spice``. The check is run as shown below, and it prints
one line per cell and exits non-zero unless every cell passes.

.. code-block:: sh

   python3 -m genstack.checks kitlvs --gds build/gds --netlists build/netlist \
       --run-dir build/kitlvs nmos_tub pmos_well guard_nmos stack_n4 stack_p4 adapt leg ladder tapgen

Each cell gets its own run folder (``build/kitlvs/CELL``), which is emptied
before the run. Two cells are run at a time.

1.1 Schematic Netlist
---------------------

The kit's netlist reader makes devices only from M lines, while xschem calls
each transistor as a subcircuit (X line). As xschem writes it, the schematic
side reads as empty and the run reports a mismatch. The netlist is therefore
read with ``genstack.netlist``, and a line that it cannot read fails the cell
with the file and line. Only the kit's MOS models are accepted.

The kit's reader ignores ``ng`` and multiplies W by ``m``, and its default
simplification merges the parallel fingers of a layout device. A wrong finger
count would then still match. Every finger is therefore written as an M line
of its own, with W divided by ``ng`` and L and the model as given, and ``m``
repeats the fingers. The schematic values of each instance are kept in a
comment line above its fingers. An instance whose W does not split into
fingers of whole nanometres is refused.

A block that places other cells (``leg``) is written with the subcircuit of
each placed cell first, in the same form, and an X line for each placement.
An rppd is written as an R line between its ends with its w, l, ps and b,
which the kit's reader compares exactly; its body is the NWell under it.

1.2 Options
-----------

``run_lvs.py`` is called with the options below.

======================  ====================================================
option                  effect
======================  ====================================================
``--run_mode=deep``     hierarchical extraction
``--no_simplify``       fingers are compared one by one and never merged
``--top_lvl_pins``      every named net of the top cell becomes a pin, on
                        both sides
``--topcell=CELL``      the cell compared
======================  ====================================================

Without simplification and without ``--top_lvl_pins``, the extracted layout
has no pins at all.

2 Verdict
=========

``run_lvs.py`` exits 0 when the netlists do not match and when no verdict is
printed, so its exit code alone never passes a cell. The verdict is read from
the layout log that klayout writes into the cell's own run folder. The deck
names this log after the GDS file up to its first dot (``CELL.log``). The
summary log ``lvs_run_*.log`` of the script is not read.

A cell passes only when all of the following hold:

* ``run_lvs.py`` exits 0 within 300 s.
* ``CELL.log`` begins with the header that Ruby's logger writes into a new
  file, and every further line carries the deck's time and memory prefix.
* Exactly one line reads ``INFO : Congratulations! Netlists match.`` after
  that prefix, and no line reads ``ERROR : Netlists don't match``.
* The extracted netlist ``CELL_extracted.cir`` holds ``.SUBCKT CELL``. Its
  pins are printed as the compared pins.

The failures are reported as listed in the next table.

=====================================================  ==========================================
condition                                              message
=====================================================  ==========================================
``PDK_ROOT`` unset                                     ``PDK_ROOT is not set``
``run_lvs.py`` missing                                 ``the kit's LVS script ... does not exist``
no ``klayout`` on ``PATH``                             ``klayout is not on PATH ...``
no ``CELL.gds``                                        ``layout ... does not exist``
schematic netlist unreadable or refused                file, line and reason
no verdict within 300 s                                ``no verdict within 300 s``
non-zero exit                                          ``run_lvs.py exited with N ...``
no ``CELL.log``                                        ``run_lvs.py wrote no log ...``
log header missing, or a line without the prefix       ``... new-log header``, ``cannot parse``
mismatch line                                          ``netlists don't match, see CELL.lvsdb``
no verdict line                                        ``log ... holds no verdict``
both verdicts, or more than one match line             ``both``, ``N match lines``
no ``.SUBCKT CELL`` in the extracted netlist           ``extracted netlist ... has no .SUBCKT``
=====================================================  ==========================================

``run_lvs.py`` starts ``klayout`` through the shell by name, so the check
looks for it on ``PATH`` before the run.

3 Compared Pins
===============

The kit's LVS compares only nets that carry a device. A net without a device,
such as a ring net, is left out of the extracted netlist, and the schematic
pin on it is left unpaired without a mismatch. ``--top_lvl_pins`` adds no net,
so such a pin stays uncompared with it as well. The pins of each cell are
listed below as read from the ``.SUBCKT`` line of its extracted netlist.

==============  ==================================  ==============  =====================================
cell            compared by the kit's LVS           not compared    covered instead by
==============  ==================================  ==============  =====================================
``nmos_tub``    D G S                               GND             ``signoff`` lvs, guard-ring check
``pmos_well``   D G S                               GND             ``signoff`` lvs, guard-ring check
``guard_nmos``  D G S GND                           VDDH            ``signoff`` lvs, guard-ring check
``stack_n4``    SNK G1 to G4 n12 n23 n34 EL         GND             ``signoff`` lvs, guard-ring check
``stack_p4``    VCC G1 to G4 p12 p23 p34 EL         GND             ``signoff`` lvs, guard-ring check
``adapt``       every port                          (none)
``leg``         every port                          (none)
``ladder``      A1 to B4                            GND             ``signoff`` lvs, guard-ring check
``tapgen``      every port                          (none)
==============  ==================================  ==============  =====================================

Every pin that is not compared sits on a ring without a device. GND is the
p-tap substrate ring, and VDDH of ``guard_nmos`` is its n-tap ring. In
``guard_nmos`` the NMOS sits in the substrate, so GND carries its bulk and is
compared. The LVS of ``signoff`` (Magic extraction and netgen) compares every port of a
cell, these included. The guard-ring closure check tests that each ring's
diffusion, contacts and Metal1 close around its devices. The kit's LVS makes
no statement about the pins that it does not compare.

A ring that is tied to a device net adds no device to that net either. A copy
of ``nmos_tub`` with every Via1 between its NWell ring and D removed passes the
kit's LVS, and this case is kept in the tests as an expected miss. The tie of
a tub's NWell ring to its drain net is therefore not compared by the kit's
LVS.

A copy of ``tapgen`` with one Metal2 strap across the pins of T1 and T2 fails
the kit's LVS with ``netlists don't match``, and its extracted netlist holds
the single net ``T1|T2``. The layout short of T2 to T1 (review case R12) is
therefore found by the kit's LVS as well as by the LVS of ``signoff``.
