..
   ----------------------------------------------------------------------------
   wells.rst    isolated wells and their junctions
   ----------------------------------------------------------------------------

============================
Isolated Wells and Junctions
============================

1 Isolated-Well Check
=====================

Every stacked device must sit in a well of its own with its own tie, so that
its bulk follows its source and no junction of one device sees the voltage of
another. ``python3 -m genstack.checks wells`` (``make wells``, and through it
``make check``) judges this from the GDS alone. It does not read the ring list
that the generator writes beside the GDS, so a tub whose tie is missing from
both the drawing and that list is still found.

The check reads the drawing as follows.

====================  ===========================================================
item                  found as
====================  ===========================================================
device                an Activ shape that GatPoly crosses, PMOS where pSD covers it
tub                   the hole of an NWell ring that nBuLay covers completely
NWell                 any other NWell shape
substrate             everything outside NWell and outside every tub
tie                   an Activ shape that no GatPoly crosses, p-tap under pSD, n-tap outside it
net of a tie          the labelled Metal1 or Metal2 net reached from a contact on the tie
====================  ===========================================================

A cell fails when any of the conditions below holds.

- Two or more devices share a tub or an NWell.
- A tub has no p-tap tie, or its NWell ring has no n-tap tie.
- An NWell has no n-tap tie.
- A tie has no contact, or no Metal1 over its contacts, or the ties of one
  well sit on different nets.
- A PMOS lies outside every NWell, or an NMOS overlaps an NWell without
  sitting in a tub.
- An NMOS sits in the substrate in a cell that is not named with
  ``--substrate`` (only ``guard_nmos`` is).
- The substrate ties sit on different nets.
- The cell holds no device, or the GDS is missing or cannot be read.

The wells of the built cells are listed below, as ``make wells`` printed them
on commit 4fbcb89 with the changes of this check. Every cell passed.

==============  =========  =========  ===============  ======
cell            well       tie net    NWell ring net   device
==============  =========  =========  ===============  ======
``nmos_tub``    tub1       S          D                M1
``pmos_well``   nwell1     S          (none)           M1
``guard_nmos``  nwell1     VDDH       (none)           none
``guard_nmos``  substrate  GND        (none)           M1
``stack_n4``    tub1       SNK        n12              N1
``stack_n4``    tub2       n12        n23              N2
``stack_n4``    tub3       n23        n34              N3
``stack_n4``    tub4       n34        EL               N4
``stack_p4``    nwell1     VCC        (none)           P1
``stack_p4``    nwell2     p12        (none)           P2
``stack_p4``    nwell3     p23        (none)           P3
``stack_p4``    nwell4     p34        (none)           P4
==============  =========  =========  ===============  ======

The substrate of every cell is tied to GND. The device names in the table are
the schematic's, matched by gate net. The check itself names a device by its
position and gate net.

The check reads a block that places other cells flat, and it names a net only
by the block's own labels, because a placed cell's labels give its own names.
An rppd (PolyRes) counts as a device that must sit alone in an NWell whose tie
is on one of its ends. ``make wells`` judges ``adapt``, ``leg`` and ``ladder``
as well, and every one passes. It writes junction fragments only for the five
cells of the table, because a fragment takes the cell's port list, and the
replica nodes of ``adapt`` are no ports.

2 Well Junctions
================

Neither the schematic netlist nor the extracted netlist carries the junction of
a tub or an NWell to the substrate, nor that of a tub to its NWell ring. The
same run therefore writes ``build/wells/CELL.wells.spice`` for every cell, a
subcircuit ``CELL_wells`` with the cell's own port list. A bench places it on
the same nets as the cell. The stack benches (``benches/stacks/run.py``) do so
for every instance of a stack, and they load the diode section of the corner
(``dio_tt`` or ``dio_ss``) beside the MOS section.

The models are the PDK's. A tub gets ``isolbox`` (tub, NWell ring, substrate)
and every other NWell gets ``ddnwpsub`` (NWell, substrate). The parameters come
from the drawing as listed below.

=========  ===================================================================
parameter  value
=========  ===================================================================
l, w       sides of the rectangle with the same area and perimeter as the
           NWell, or as the tub's whole outline, nBuLay included
xd         drawn width of the PWell:block ring beyond the NWell edge, 0 without one
=========  ===================================================================

The model's header names the PWell:block width as what its reverse range
depends on, and ``xd`` is read here as that width. With ``xd`` of 1.2 µm the
edge diode of ``ddnwpsub`` takes its breakdown from the ``xd`` formula instead
of the fixed 13.54 V of a well without a block ring.

The extraction of ``signoff`` leaves these junctions out as well, which the
pending row ``genstack:tool:well_junctions`` records.

2.1 Comparison With the Model Cards
-----------------------------------

The capacitance of one fragment line was compared with a calculation from the
diode model cards. For the NWell of P1 in ``stack_p4`` (486.88 µm², 101.44 µm
perimeter, 1.2 µm of PWell:block) the cards of ``ddnwpsub`` at zero bias give
the bottom term of ``doutcaparea``, its sidewall term at ``xd`` = 1.2 µm and the
fixed corner term of ``doutcapcorner``, 59.12 fF in all. An AC run of the
fragment in ngspice at 1 MHz gave 59.12 fF. ``tests/test_wells.py`` repeats this
comparison on every run of the tests and fails beyond 1 %.
