..
   ----------------------------------------------------------------------------
   cells.rst    datasheet of the central cells
   ----------------------------------------------------------------------------

====================
Central Cells
====================

1 Construction
==============

Every device of a stack sits in a well of its own. An hv NMOS is placed in an
isolated p-well tub: a closed p-tap ring around the device is tied to its
source by Metal1, an NWell ring with an n-tap ring closes the tub at the
sides, and drawn nBuLay (32/0) closes it underneath. The NWell ring is tied to
the drain, so the tub junction never sees more than the device's own
drain-source voltage. An hv PMOS is placed in its own NWell with a closed
n-tap ring tied to its source. Every cell is closed by a p-tap substrate ring
on GND.

A well that can rise above 9.9 V gets a PWell:block ring, because the NWell to
substrate breakdown of the PDK lies near 10.8 V without it. The block
description gives the highest voltage of each level of a stack, and the
generator draws the ring where that level exceeds 9.9 V.

The devices are drawn with vertical gates joined by a poly bar above the
diffusion. Sources are joined by a Metal1 bar below the diffusion that runs
into the p-tap (or n-tap) ring, drains by a Metal2 plate over the device, and
the gate bar leaves upward on Metal2. Source and drain leave the well sideways
on Metal2 at the same height, so neighbours in a stack join with one straight
strap.

A finger narrower than 2.34 µm leaves its drain plate less than 1 µm for the
exits. Its gate contacts and the tops of its source and drain strips are then
raised above the diffusion by the difference, so that its exits are 1 µm high
(2 mA on Metal2) and line up with those of every other raised device. The
channel is unchanged, and the peer comparison draws the device without the
lift.

The dimensions that set the size of a well are given below with the rule that
sets each of them.

===========================================  ==========  ==============
dimension                                    value       rule
===========================================  ==========  ==============
ThickGateOx beyond the device diffusion      0.27 µm     TGO.a
ThickGateOx to the tie ring diffusion        0.27 µm     TGO.b
tie ring and guard ring diffusion width      0.34 µm     Cnt.c, LU.d1
p-tap ring to the NWell ring of a tub        0.39 µm     nmosi.c
NWell ring width of a tub                    1.06 µm     NW.e, both sides
nBuLay inside the NWell ring's outer edge    0.20 µm     nmosi.b
PWell:block ring beyond the NWell            1.20 µm     PWB.a
PWell between tubs, plain                    3.20 µm     NBL.c
PWell between tubs, beside a block ring      3.20 µm     NBL.c
NWell to NWell, PMOS wells with block rings  5.60 µm     NBL.c, PWB ring
===========================================  ==========  ==============

2 Cells
=======

The cells of the library are listed below. Sizes come from the schematic
netlists. The areas are the ``area_um2`` figures of
``signoff run signoff/stimdrv.toml``, on 2026-12-20 in the run of the commit
that added this file, and for ``adapt`` and ``leg`` on 2026-12-21 in the run of
the commit that last changed them.

==============  ==========================================  ===================  ============
cell            devices (W / L, fingers)                    ports                area (µm²)
==============  ==========================================  ===================  ============
``nmos_tub``    M1 hv NMOS 10 / 0.6 µm, 2, with block ring  D G S GND            196.19
``pmos_well``   M1 hv PMOS 20 / 0.5 µm, 2                   D G S GND            187.25
``guard_nmos``  M1 hv NMOS 10 / 0.6 µm, 2, bulk on GND      D G S GND VDDH       107.21
``stack_n4``    N1 to N4 hv NMOS 200 / 0.6 µm, 20 each      SNK G1 to G4 n12     2350.9
                                                            n23 n34 EL GND
``stack_p4``    P1 to P4 hv PMOS 400 / 0.5 µm, 40 each      VCC G1 to G4 p12     3224.5
                                                            p23 p34 EL GND
``adapt``       MA to MH2 hv MOS 20 and 10 / 0.5 and 0.6    EL T1 T2 T3 P23 B    4178.9
                µm, replica R1 to R4 hv NMOS 10 / 0.6 µm    CN CP P34 GND
``leg``         ``stack_p4``, ``stack_n4`` and ``adapt``    VCC T1 T2 T3 GP1     15475
                                                            GN1 EL SNK GND
==============  ==========================================  ===================  ============

``adapt`` and ``leg`` are composed blocks, described in ``doc/blocks.rst``.
``guard_nmos`` places its device in the substrate inside a p-tap ring on GND
and an n-tap ring in its own NWell band on VDDH. In ``stack_n4`` only N4's tub
has a block ring (levels 3, 6, 9 and 12 V). In ``stack_p4`` every well has one,
because a conducting stack lifts all four wells to near VCC.

3 Current Density
=================

A stack carries the electrode current, 3 mA at code 6, for one 50 µs phase in
each 500 µs period. The narrowest parts of its path are compared below at that
peak current with the DC limits of the SG13G2 Process Specification
(Section 2.15, 11 years at 105 °C). The counts were read from the GDS of
``stack_n4`` built on 2026-12-20. The source path of each device has Metal2
under the device and up the tie ring beside the Metal1 source bar, so the bar
alone never carries the whole current.

=====================================  ==============  ================  =============
path                                   size            at 3 mA           limit
=====================================  ==============  ================  =============
Metal2 exit between neighbours         2.0 µm wide     1.5 mA/µm         2 mA/µm
Metal2 source strap under a device     1.13 µm high    shares the        2 mA/µm
                                                       current with M1
Metal1 strip of an inner S/D column    0.26 µm wide    0.30 mA (NMOS)    0.36 mA
Via1 on the source of N1               118             25 µA each        0.4 mA
Via1 from one drain to the next        333             9 µA each         0.4 mA
  source
Contacts of one S/D column             29              10 µA each        0.3 mA
=====================================  ==============  ================  =============

The average over a period is a tenth of these figures, because each stack
conducts in one phase only.

4 Checks
========

Every cell passes the PDK's KLayout DRC deck and the LVS and extraction of
``signoff``. ``make check`` runs two checks of the project on the GDS.

The isolated-well check (``doc/wells.rst``) finds every device, tub and NWell
in the drawing and fails where two devices share a well or a well has no tie.

The guard-ring closure check finds every tap diffusion in the drawing and
judges each as a ring. A ring fails when its Activ does not close with one
hole, is narrower than Act.a anywhere or is crossed by GatPoly, when its Metal1
does not close or is narrower than M1.a within the ring's band, when a
contact lies outside Metal1 or a point of the ring lies more than 1 µm from a
contact, and when its implant or well is wrong. From the wells it also asks
for a closed tie ring around the device of every tub and NWell, and for one
substrate ring around every device of the cell. The ring list that the GDS
writer puts beside each layout is only compared with what the drawing holds.
A ring missing from the list, a listed ring missing from the drawing, a
different net or a different set of enclosed devices fails, and so does a
missing or unreadable list.
