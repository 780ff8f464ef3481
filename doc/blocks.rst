..
   ----------------------------------------------------------------------------
   blocks.rst    composed blocks: placement, routing and the block cells
   ----------------------------------------------------------------------------

===============
Composed Blocks
===============

1 Composition
=============

A composed block is drawn from a description in ``blocks/`` (class
``Composed`` of ``genstack.block``) and from its schematic netlist. The
description places the schematic's instances and names the nets that join
them. Every size still comes from the netlist. An instance of another cell of
the library is drawn from that cell's own description and placed as a GDS
instance, so the block's GDS holds one copy of each cell. An instance of a
device is drawn in its own well, as in a stack, directly in the block.

Instances are placed in rows from the bottom up. Each is given as ``NAME``,
``NAME:ORIENT`` or ``NAME:ORIENT@X``, where ORIENT is R0, R180, MX or MY and X
is a position in µm on the 10 nm placement grid. Without X an instance follows
the one to its left: cells abut at their boundaries, and devices keep the well
spacing of a stack. Devices of one row are aligned at their drawing origin, so
the source and drain exits of equal fingers line up.

A row is raised where the channel below it is narrower than the wells need,
so that each of its devices keeps the same well space from the devices of the
rows below as from a neighbour in its own row.

Routing uses the two metals above the cells. The table lists what each carries.

==============  ==========  ===================================================
part            metal       runs
==============  ==========  ===================================================
track           Metal2      along a channel between two rows, or above a row
spine           Metal3      up the left or right side of the rows
vertical strap  Metal3      from a port to a track, or from a track to a pin
side strap      the port's  from a side port to a spine or to the block edge
link            Metal2      straight across the gap between two facing exits
==============  ==========  ===================================================

A port on the north or south side of a cell rises or falls to the track of its
net in the channel it faces. A side port joins the facing port of its
neighbour when both are on one net, runs to its net's spine or to the edge
when nothing stands in the way, and otherwise turns up or down at the outer
end of its exit. A port inside a cell, such as the link between two devices of
a stack, is reached by a vertical strap in the direction the description
gives. Every track of a net that has a spine runs to the spine. A block with a
substrate net gets a p-tap ring around everything, and the tracks and side
ports of that net are tied to the ring.

Pins end at the block edge. A pin on the west or east side extends the lowest
track of its net, or a side strap. A pin on the north or south side leaves a
track on a vertical strap at the leftmost place clear of every other vertical
strap, or at the position the description gives.

2 Strap Widths
==============

The description gives the peak current of every net. A strap is as narrow as
the DC limits of the SG13G2 Process Specification (Section 2.15) allow for that
current, and at least wide enough that the square where two straps cross holds
the vias for it (0.4 mA per via). The classes of the leg are listed below.

=========================  =======  ============  =========  ================
nets                       peak     Metal2 and 3  vias       capacity of
                                    width         per cross  the strap
=========================  =======  ============  =========  ================
EL, VCC, SNK               3.5 mA   1.75 µm       16         3.5 mA
gate nets and taps         1.0 mA   0.70 µm       4          1.4 mA
GND (substrate ties)       0.3 mA   0.29 µm       1          0.6 mA
=========================  =======  ============  =========  ================

The 3.5 mA of the electrode, supply and SNK nets covers the 3 mA of code 6
with margin. The gate nets and taps carry the charge of the gates at the drive
edges, less than 10 pC per period, so their average current stays below 1 µA.
Their peaks of up to 17 mA last under a nanosecond, and the process
specification gives no limit for such pulses. GND only ties the substrate
rings.

Each cell's exit must carry its net's peak as well. The exits of the stacks
are 2 µm of Metal2 (4 mA) at the supply, electrode and SNK ends and 1 µm
(2 mA) at the gates.

3 Build Errors
==============

The build stops with a message that names the block, and the net and port
where there is one, in the cases below. ``tests/test_compose.py`` holds a case
for each.

========================================  ============================================
case                                      message, for example
========================================  ============================================
a port of a net left out                  ``pair: net MID is left open at port M2.s``
a port on two nets                        ``pair: port M1.g is named twice, on net G1
                                          and on net G2``
a stated width too narrow for the peak    ``net EL: a strap of 1.74 um on Metal2
                                          carries 3.48 mA, less than the 3.5 mA
                                          peak, from port ...``
a cell exit too narrow for the peak       ``net G1: port M1.g is 1 um wide on Metal2,
                                          2 mA against the net's 3.5 mA peak``
a placed cell with no description         ``U1 places unit, which is not a cell of
                                          the library``
two placed outlines that overlap          ``U1 overlaps U2 by 0.01 x 18.44 um``
straps of two nets closer than the rule   ``nets A and B come closer than 0.24 um
                                          on Metal3``
========================================  ============================================

The net list of the description is compared with the schematic: a port on
another net, an instance placed but not in the schematic, and an instance of
the schematic left unplaced each stop the build as well.

4 adapt
=======

``adapt`` places its fourteen devices in one row under one channel of eleven
tracks. MC, MD, MF, MB, MG2 and MH1 are mirrored so that their drains face
left, which lets seven pairs of neighbours share an exit (G12, B, H12, CN, T2,
CP and B), and the replica R1 to R4 is chained like a stack. The wells that
pass 9.9 V have PWell:block rings: R4's tub on the electrode, MG1's NWell on
P34 and the NWell ring of MG2's tub on G12. A p-tap ring on GND closes the
cell.

======  ======  =====================================
pin     side    reached from
======  ======  =====================================
EL      east    the drain exit of R4
T2 T3   north   their tracks
CP P23  north   their tracks
P34     north   its track
T1 CN   south   their tracks, over the row of devices
B       south   its track, over the row of devices
GND     west    the substrate ring
======  ======  =====================================

The cell is 133.0 µm by 31.4 µm, 4178.9 µm² (``signoff run``, 2026-12-21).

5 leg
=====

``leg`` stacks ``stack_n4`` with its gates up, ``adapt``, and ``stack_p4``
mirrored so that its gates face down. The channel below ``adapt`` holds GN1,
T1, CN and B, and the one above it T2, T3, P34, P23, CP, B and GP1. B runs
between the two channels on a spine at the left, and the electrode joins the
three cells on a spine at the right. P23 and P34 are taken from the links
between the devices of the source stack, each by a vertical strap over the
stack. A p-tap ring on GND closes the leg, and the ring of every cell is
strapped to it at the left.

The leg is 180.9 µm by 85.6 µm, 15475 µm² (``signoff run``, 2026-12-21), of
which the three cells take 9754 µm². The row of ``adapt`` is the narrowest, so
most of the rest lies beside it.

Both blocks pass the kit's DRC deck and the LVS and extraction of
``signoff``, the kit's KLayout LVS (``make kitlvs``), the isolated-well check
and the guard-ring check. The leg's GDS holds ``stack_n4``, ``adapt`` and
``stack_p4`` as instances. The checks of the project read it flat, and they
name a net only by the leg's own labels, because a placed cell's labels give
its own names (``p12`` of ``stack_p4`` is P12 of the leg). A ring on a net that
the leg does not label, such as adapt's R12, is held to its list by the
extracted net it lies on.

6 ladder
========

``ladder`` holds the four equal segments of the tap generator's ladder. Each
segment is two rppd in series (w 0.5 µm, 22 stripes of 48 µm joined by poly
bends, ps 0.4 µm), segment k from Ak at its lower end to Bk at its upper end,
so the tap generator decides what joins the segments. The eight resistors sit
in one row, mirrored so that their exits face the channel above, each over its
own NWell that its n-tap ring ties to the resistor's upper end. The wells of
segment 4 get PWell:block rings. The pins A1 to B4 leave their tracks to the
north, and GND is the substrate ring.

An rppd of a schematic is drawn in its well only when its body node is one of
its ends and the supply plan puts that end highest, and the build names the
block and the instance otherwise. The kit's KLayout LVS reads a bent rppd's l
as the stripe plus w, so the schematic gives l = 48.5 µm.

The ladder current at 12 V, with the segments in series, is compared below
with a calculation from the kit's model card: rsh times the effective length
over the effective width (1086.9 µm over 0.512 µm, 2122.8 squares), 70 Ω at
each head, and the model's temperature coefficients. The simulation is one
operating point of the schematic at each corner (2026-12-20).

=========  ==========  ==========  ===============  ================  ===========
corner     rsh         R each      ladder           calculated        ngspice
=========  ==========  ==========  ===============  ================  ===========
tt         260 Ω/sq    553.0 kΩ    4.424 MΩ         2.712 µA          2.712 µA
ss_cold    286 Ω/sq    603.0 kΩ    4.824 MΩ         2.488 µA          2.488 µA
ff_hot     234 Ω/sq    502.4 kΩ    4.019 MΩ         2.985 µA          2.985 µA
=========  ==========  ==========  ===============  ================  ===========

Every corner stays within the 3 µA of the ladder, ff_hot by 0.5 %. The cell
is 214.3 µm by 61.5 µm, 13176 µm² (``signoff run``, 2026-12-20), against the
5000 µm² that the design document plans for the ladder. The resistor bodies
alone take about 7800 µm², and each well with its tie ring and the space
between wells adds the rest. The cell passes the kit's DRC deck, the LVS and
extraction of ``signoff``, the kit's KLayout LVS, the isolated-well check and
the guard-ring check.

7 tapgen
========

``tapgen`` makes the taps T1, T2 and T3 from VCC and the low-side rail VL
from VDDH. It places one ``ladder``, whose segments are joined in series
through a diode pair at each tap node: a PMOS diode (P1 to P3) below the node
and an NMOS diode (N1 to N3) above it. D0 at GND and P4 at VCC close the
string, so the four intervals stay equal and the nodes N1 to N3 sit at
k x VCC / 4. Each tap is driven by an NMOS follower whose gate is on the diode
node above it and a PMOS follower whose gate is on the diode node below it,
each placed between the tap and its neighbouring level. F1P and F3N carry the
current of two followers and are twice as wide.

VL comes from VDDH through MP, which mirrors the diode MD eight times. M1 has
its source on VL and its gate on the ladder node P1, so it compares VL with the
ladder node N1 through a device of the same current density as P1. MB, a
mirror of D0, sinks M1's bias at X. When VL rises, M1 takes more of MB's
current, MD and MP carry less, and VL falls back. VP holds VL below its
regulated level, though not at GND, while VCC, and with it the ladder, is
missing. VL stays above 2.9 V up to about 10 µA
of load at tt, and it collapses near 21 µA, eight times MB's current (one DC
sweep of the schematic).

C0 to C3 decouple each level to the one below it and CV decouples VL to GND.
Each is a PMOS in inversion, with its well, source and drain on the upper net
and its gate on the lower one, because at a 1 ns charge pulse it acts like
its full gate capacitance, while the same device in accumulation droops twice
as far (``benches/review/l4_decap.sp``). Each holds 2000 µm² of gate, about
8.8 pF.

The ladder is placed at the bottom, with its eight nodes on tracks in the
channel above it. The nineteen small devices stand in one row turned upside
down, so that their gates face those tracks, and twelve pairs of neighbours
share an exit. The decoupling devices stand one to a row above, with their
gates facing down, and the taps, VCC and VL run between the channels on
spines at the right. D0 and MB, whose bulk is on GND, sit in tubs like every
NMOS of a composed block. Apart from the wells of the ladder's fourth segment,
the NWells of P4 and C3 and F3N's tub, all on VCC, are the only ones with
PWell:block rings.

The pins are listed below.

======================  ======  ==============================================
pin                     side    reached from
======================  ======  ==============================================
T1 T2 T3 VCC VDDH VL    east    their tracks in the channel above the devices
GND                     west    the substrate ring
======================  ======  ==============================================

The taps, VL, VCC and VDDH are drawn for 1.0 mA. The leg's gate charge
reaches them in peaks of up to 17 mA for 1 ns, but their average stays in the
microamperes. The ladder nodes, X and the ties are drawn for 0.3 mA.

The cell is 229.5 µm by 173.5 µm, 39813 µm² (``signoff run``, 2026-12-21), of
which the ladder takes 13176 µm² and the five decoupling devices in their
wells about 12000 µm². It passes the kit's DRC deck, the LVS and extraction
of ``signoff``, the kit's KLayout LVS, the isolated-well check and the
guard-ring check.
