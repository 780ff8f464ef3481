# ----------------------------------------------------------------------------
# analog.py    rppd resistors in their own tied NWells
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from . import tech
from .devices import rppd
from .route import Art, vias1
from .wells import BLOCK_OVERLAP, BLOCK_WIDTH, TIE, WELL_OVER_TIE, grow, tie_ring

RING_SPACE = tech.SAL_D      # SalBlock and EXTBlock of the resistor to its n-tap ring (Sal.d)
EXIT       = 1000            # height of the terminal exits on Metal2
BURIED     = 1000            # nBuLay generated beyond the NWell, as for a PMOS well


@dataclasses.dataclass
class PlacedResistor:
    """An rppd in its NWell, in its own frame, with the Metal2 ends of its terminals."""

    name: str
    art: Art
    plus: db.Box         # Metal2 exit to the left, ends at the left edge of the outline
    minus: db.Box        # Metal2 exit to the right, ends at the right edge of the outline
    outline: db.Box      # outer edge of the NWell, PWell:block included
    well: db.Box         # outer edge of the NWell
    buried: db.Box       # generated nBuLay
    body: str            # the terminal the NWell is tied to, plus or minus


def on_grid(micrometres, what):
    """A length in um as whole nm; a length off the 5 nm grid raises ValueError rather than being moved."""
    nanometres = round(micrometres * 1000)
    if abs(micrometres * 1000 - nanometres) > 1e-6 or nanometres % tech.GRID:
        raise ValueError(f"rppd: {what} of {micrometres:g} um is off the {tech.GRID} nm grid")
    return nanometres


def stripe_nm(width_um, length_um, bends):
    """Drawn stripe length of an rppd from the w, l and b of its netlist line.

    The kit's LVS reads l of a bent rppd as the stripe plus w, so the netlist
    carries that figure and the stripe is drawn w shorter.
    """
    width, length = on_grid(width_um, "w"), on_grid(length_um, "l")
    return length - width if bends else length


def rppd_of(instance):
    """The rppd of a netlist line, drawn; a size the generator cannot draw raises ValueError."""
    stripe = stripe_nm(instance.w, instance.l, instance.bends)
    return rppd(on_grid(instance.w, "w"), stripe, instance.bends, on_grid(instance.space, "ps"))


def exit_band(head):
    centre = tech.snap(head.center().y)
    return centre - EXIT // 2, centre + EXIT // 2


def place_resistor(name, resistor, plus, minus, body, high=False):
    """Wrap an rppd in its own NWell, tied by a closed n-tap ring to the end on net body.

    plus and minus are the nets of the two ends, and body must be one of them.
    high adds a PWell:block ring around the NWell.
    """
    if body not in (plus, minus):
        raise ValueError(f"{name}: the body is on {body}, on neither end ({plus}, {minus})")
    tied = "plus" if body == plus else "minus"
    art = Art()
    art.place(resistor.art, 0, 0)
    art.devices[name] = resistor.art.bbox()

    # tie ring and well
    ring_outer = grow(resistor.art.bbox(), RING_SPACE + TIE)
    tie_ring(art, name + ".tie", "ntap", body, ring_outer, [name])
    edge = grow(ring_outer, WELL_OVER_TIE)
    art.add(tech.NWELL, edge)
    if high:
        art.add(tech.PWELL_BLOCK, db.Region(grow(edge, BLOCK_WIDTH)) - db.Region(grow(edge, -BLOCK_OVERLAP)))
    outline = grow(edge, BLOCK_WIDTH) if high else edge

    # terminal exits, plus to the left and minus to the right
    exits = {}
    for terminal, head in (("plus", resistor.plus), ("minus", resistor.minus)):
        low, top = exit_band(head)
        vias1(art, head)
        if terminal == "plus":
            exits[terminal] = art.box(tech.METAL2, outline.left, low, head.right, top)
            crossing = db.Box(ring_outer.left, low, ring_outer.left + TIE, top)
        else:
            exits[terminal] = art.box(tech.METAL2, head.left, low, outline.right, top)
            crossing = db.Box(ring_outer.right - TIE, low, ring_outer.right, top)

        # the tied end meets its ring where its exit crosses it
        if terminal == tied:
            vias1(art, crossing, tech.V1_C, tech.V1_C1)
    return PlacedResistor(name, art, exits["plus"], exits["minus"], outline, edge, grow(edge, BURIED), tied)
