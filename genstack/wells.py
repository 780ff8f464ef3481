# ----------------------------------------------------------------------------
# wells.py    tie rings, isolated p-well tubs, NWells and guard rings
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from . import tech
from .devices import mos as draw_mos
from .route import Art, Ring, contacts, vias1

TIE = 340                     # tap diffusion width of every ring
TIE_TO_OXIDE = tech.TGO_B     # thick oxide to the inner tie ring
TUB_WELL = 1060               # NWell ring of a tub
TUB_TIE_SPACE = 390           # p-tap ring to the NWell ring (nmosi.c)
WELL_OVER_TIE = 300           # NWell beyond the n-tap ring of a PMOS well (NW.e)
BURIED_INSET = 200            # drawn nBuLay ends this far inside the NWell ring's outer edge (nmosi.b)
BLOCK_OVERLAP = 310           # PWell:block ring over the NWell edge (PWB.d allows overlap)
BLOCK_WIDTH = 1200            # PWell:block ring beyond the NWell edge
HIGH_WELL = 9.9               # V, a well that can rise above this gets a PWell:block ring
EXIT = 2000                   # height of the source and drain exits on Metal2
GATE_EXIT = 1000              # width of the gate exit on Metal2
PLATE_FLOOR = 640             # drain plate above the diffusion's lower edge, Mn.f from the source strap
PLATE_CEILING = 700           # drain plate below the diffusion's upper edge, raised with the strips
NARROW_EXIT = 1000            # least exit height (2 mA on Metal2), for which narrow fingers rise


@dataclasses.dataclass
class Placed:
    """A device with its wells, in its own frame, and the Metal2 ends of its terminals."""

    name: str
    art: Art
    source: db.Box       # Metal2 exit to the left, ends at the left edge of the wells
    drain: db.Box        # Metal2 exit to the right, ends at the right edge of the wells
    gate: db.Box         # Metal2 exit upward, ends at the top edge of the wells
    outline: db.Box      # outer edge of the wells, PWell:block included
    well: db.Box         # outer edge of NWell, or of the device's own keep-out in the substrate
    buried: db.Box       # drawn or generated nBuLay, or an empty box


def grow(box, by_x, by_y=None):
    return box.enlarged(by_x, by_x if by_y is None else by_y)


def tie_ring(art, name, kind, net, outer, devices, width=TIE):
    """A closed tap ring: diffusion, a row of contacts along it and Metal1 over it."""
    inner = grow(outer, -width)
    band = db.Region(outer) - db.Region(inner)
    art.add(tech.ACTIV, band)
    art.add(tech.METAL1, band)
    if kind == "ptap":
        art.add(tech.PSD, db.Region(grow(outer, tech.PSD_C1)) - db.Region(grow(inner, -tech.PSD_C1)))
    elif kind != "ntap":
        raise ValueError(f"unknown ring kind {kind!r}")
    margin = (width - tech.CNT_A) // 2
    for side in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.Box(outer.left, inner.top, outer.right, outer.top)):
        contacts(art, side, tech.CNT_C, margin)
    for side in (db.Box(outer.left, inner.bottom, inner.left, inner.top),
                 db.Box(inner.right, inner.bottom, outer.right, inner.top)):
        contacts(art, side, margin, tech.CNT_B)
    art.rings.append(Ring(name, kind, net, outer, width, list(devices)))
    return inner


def exit_lift(finger):
    """How far a finger must raise its strips so that the drain plate leaves NARROW_EXIT for the exits."""
    room = finger - PLATE_FLOOR - PLATE_CEILING
    return tech.snap_up(max(0, NARROW_EXIT - room))


def device(kind, width, length, fingers):
    """A MOS to place in its well, lifted where its fingers are too narrow for the exits."""
    return draw_mos(kind, width, length, fingers, exit_lift(width // max(fingers, 1)))


def plate_span(mos):
    """Lower and upper edge of the drain plate."""
    return mos.activ.bottom + PLATE_FLOOR, mos.activ.top + mos.lift - PLATE_CEILING


def exit_band(mos):
    """The Metal2 band, in y, that the source and drain exits use."""
    bottom, top = plate_span(mos)
    half = min(EXIT, top - bottom) // 2
    if half < 150:
        raise ValueError(f"finger width {mos.activ.height()} nm is too narrow for the Metal2 exits")
    centre = tech.snap((bottom + top) // 2)
    return centre - half, centre + half


def place_device(name, mos, kind, source, drain, high=False):
    """Wrap a MOS in its well.

    kind "tub" puts an NMOS in an isolated p-well (p-tap ring tied to the source,
    NWell ring over drawn nBuLay tied to the drain). kind "nwell" puts a PMOS in an
    NWell whose n-tap ring is tied to the source. kind "substrate" leaves an NMOS
    in the substrate with its bulk on the ring drawn around it by the caller.
    """
    art = Art()
    art.place(mos.art, 0, 0)
    art.devices[name] = mos.art.bbox()
    oxide = mos.thick_oxide
    low, high_y = exit_band(mos)
    inner_outer = grow(oxide, TIE_TO_OXIDE + TIE)

    # bulk tie and source to bulk
    if kind in ("tub", "nwell"):
        tie_kind = "ptap" if kind == "tub" else "ntap"
        tie_ring(art, name + ".tie", tie_kind, source, inner_outer, [name])
        art.box(tech.METAL1, mos.source_bar.left, inner_outer.bottom + TIE, mos.source_bar.right, mos.source_bar.bottom)
    elif kind != "substrate":
        raise ValueError(f"unknown well kind {kind!r}")
    edge = inner_outer if kind != "substrate" else grow(oxide, TIE_TO_OXIDE)

    # wells
    buried = db.Box()
    if kind == "tub":
        well_inner = grow(inner_outer, TUB_TIE_SPACE)
        well_outer = grow(well_inner, TUB_WELL)
        art.add(tech.NWELL, db.Region(well_outer) - db.Region(well_inner))
        tie_outer = grow(well_inner, (TUB_WELL - TIE) // 2 + TIE)
        tie_ring(art, name + ".ring", "ntap", drain, tie_outer, [name])
        buried = grow(well_outer, -BURIED_INSET)
        art.add(tech.NBULAY, buried)
        edge = well_outer
    elif kind == "nwell":
        edge = grow(inner_outer, WELL_OVER_TIE)
        art.add(tech.NWELL, edge)
        buried = grow(edge, 1000)
    if high:
        art.add(tech.PWELL_BLOCK, db.Region(grow(edge, BLOCK_WIDTH)) - db.Region(grow(edge, -BLOCK_OVERLAP)))
    outline = grow(edge, BLOCK_WIDTH) if high else edge

    # source exit from the leftmost source strip
    strip_left = mos.activ.left + tech.CNT_C - 50
    strip = db.Box(strip_left, low, strip_left + tech.CNT_A + 100, high_y)
    vias1(art, strip, tech.V1_C, tech.V1_C1)
    source_exit = art.box(tech.METAL2, outline.left, low, strip.right, high_y)

    # Metal2 under the device and up the tie ring doubles the source bar, which
    # alone would carry the whole current at about 3 mA/um.
    if kind != "substrate":
        column = db.Box(inner_outer.left, inner_outer.bottom, inner_outer.left + TIE, high_y)
        art.add(tech.METAL2, column)
        vias1(art, column, tech.V1_C, tech.V1_C1)
        art.box(tech.METAL2, inner_outer.left, inner_outer.bottom, mos.source_bar.right, mos.activ.bottom)
        vias1(art, db.Box(mos.source_bar.left, inner_outer.bottom, mos.source_bar.right, mos.source_bar.top), tech.V1_C1, tech.V1_C)

    # drain plate and exit; a tub's NWell ring takes the drain
    plate_bottom, plate_top = plate_span(mos)
    plate = db.Box(mos.drain_strips[0].left, plate_bottom, mos.drain_strips[-1].right, plate_top)
    art.add(tech.METAL2, plate)
    for column in mos.drain_strips:
        vias1(art, db.Box(column.left, plate.bottom, column.right, plate.top), tech.V1_C, tech.V1_C1)
    drain_exit = art.box(tech.METAL2, plate.left, low, outline.right, high_y)
    if kind == "tub":
        vias1(art, db.Box(tie_outer.right - TIE, low, tie_outer.right, high_y), tech.V1_C, tech.V1_C1)

    # gate exit
    bar = mos.gate_bar
    art.add(tech.METAL2, bar)
    vias1(art, bar, tech.V1_C1, tech.V1_C)
    centre = tech.snap(bar.center().x)
    gate = art.box(tech.METAL2, centre - GATE_EXIT // 2, bar.bottom, centre + GATE_EXIT // 2, outline.top)
    return Placed(name, art, source_exit, drain_exit, gate, outline, edge, buried)


def guard_ring(art, name, net, around, devices, kind="ptap", space=0):
    """A closed guard ring at the given space outside a box; an n-tap ring gets its NWell band.

    Returns the tap ring's outer edge and the outer edge of all that was drawn.
    """
    if kind == "ptap":
        outer = grow(around, space + TIE)
        tie_ring(art, name, kind, net, outer, devices)
        return outer, outer
    well_inner = grow(around, space)
    outer = grow(well_inner, WELL_OVER_TIE + TIE)
    tie_ring(art, name, kind, net, outer, devices)
    well_outer = grow(outer, WELL_OVER_TIE)
    art.add(tech.NWELL, db.Region(well_outer) - db.Region(well_inner))
    return outer, well_outer
