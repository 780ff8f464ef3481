# ----------------------------------------------------------------------------
# devices.py    multi-finger hv NMOS and PMOS in klayout.db
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from . import tech
from .route import Art, contacts

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
MIN_LENGTH = {"nmos": tech.GAT_A3, "pmos": tech.GAT_A4}

# Fixed offsets of the drawing (nm)
STRIP = tech.CNT_A + 2 * 50                    # Metal1 over a contact column, 50 nm each side
OUTER_SD = tech.CNT_F + tech.CNT_A + tech.CNT_C  # end source or drain, Act.c is met with room
INNER_SD = 2 * tech.CNT_F + tech.CNT_A
GATE_CONT = 210                                  # Activ top edge to the gate contact row
SOURCE_GAP = 180                                 # drain strip end to the source bar (M1.b)
SOURCE_BAR = 300


@dataclasses.dataclass
class Mos:
    """One drawn MOS. Activ spans (0, 0) to (width_x, finger_width)."""

    kind: str
    width: int           # total W in nm
    length: int
    fingers: int
    art: Art
    activ: db.Box
    gate_bar: db.Box     # Metal1 over the gate contacts
    source_bar: db.Box   # Metal1 joining every source strip
    drain_strips: list   # Metal1 over each drain column
    thick_oxide: db.Box

    @property
    def model(self):
        return MODELS[self.kind]


def check_size(kind, width, length, fingers):
    if kind not in MODELS:
        raise ValueError(f"unknown device kind {kind!r}")
    if fingers < 1:
        raise ValueError(f"{kind}: fingers must be 1 or more, not {fingers}")
    if length < MIN_LENGTH[kind] or length % tech.GRID:
        raise ValueError(f"{kind}: L of {length} nm is under the rule minimum or off the 5 nm grid")
    finger = width // fingers
    if finger * fingers != width or finger % tech.GRID:
        raise ValueError(f"{kind}: W of {width} nm does not split into {fingers} fingers on the 5 nm grid")
    if finger < tech.CNT_A + 2 * tech.CNT_C:
        raise ValueError(f"{kind}: finger width {finger} nm leaves no room for a contact")
    return finger


def mos(kind, width, length, fingers):
    """Draw an hv MOS of total width W and length L (nm) with the given number of fingers.

    Even source and drain columns alternate from the left, source first, so an even
    finger count puts sources at both ends.
    """
    finger = check_size(kind, width, length, fingers)
    art = Art()
    pitch = length + INNER_SD
    width_x = 2 * OUTER_SD + fingers * length + (fingers - 1) * INNER_SD
    activ = art.box(tech.ACTIV, 0, 0, width_x, finger)

    # gates and their bar
    cont_bottom = finger + GATE_CONT
    poly_top = cont_bottom + tech.CNT_A + tech.CNT_D
    gates = []
    for n in range(fingers):
        left = OUTER_SD + n * pitch
        gates.append(art.box(tech.GATPOLY, left, -tech.GAT_C, left + length, poly_top))
    bar = db.Box(gates[0].left, cont_bottom - tech.CNT_D, gates[-1].right, poly_top)
    art.add(tech.GATPOLY, bar)
    contacts(art, db.Box(bar.left, cont_bottom - tech.CNT_D, bar.right, poly_top), tech.CNT_D, tech.CNT_D)
    gate_bar = art.box(tech.METAL1, bar.left, cont_bottom - 50, bar.right, cont_bottom + tech.CNT_A + 50)

    # source and drain columns
    strip_bottom = tech.CNT_C - 50
    strip_top = finger - tech.CNT_C + 50
    source_top = strip_bottom - SOURCE_GAP
    source_bar = db.Box(0, source_top - SOURCE_BAR, width_x, source_top)
    art.add(tech.METAL1, source_bar)
    drains = []
    for n in range(fingers + 1):
        if n == 0:
            centre = tech.CNT_C + tech.CNT_A // 2
        elif n == fingers:
            centre = width_x - tech.CNT_C - tech.CNT_A // 2
        else:
            centre = OUTER_SD + n * pitch - INNER_SD // 2
        left = centre - tech.CNT_A // 2
        contacts(art, db.Box(left, 0, left + tech.CNT_A, finger), 0, tech.CNT_C)
        if n % 2 == 0:
            art.box(tech.METAL1, left - 50, source_bar.bottom, left + tech.CNT_A + 50, strip_top)
        else:
            drains.append(art.box(tech.METAL1, left - 50, strip_bottom, left + tech.CNT_A + 50, strip_top))

    # thick oxide and implant
    oxide = art.box(tech.THICKGATEOX, -tech.TGO_A, -tech.GAT_C - tech.TGO_C, width_x + tech.TGO_A,
                    max(finger + tech.GAT_C + tech.TGO_C, poly_top + 80))
    if kind == "pmos":
        art.box(tech.PSD, -tech.PSD_C, -tech.PSD_I1, width_x + tech.PSD_C, finger + tech.PSD_I1)
    art.label(MODELS[kind], tech.TEXT, width_x // 2, finger // 2)
    return Mos(kind, width, length, fingers, art, activ, gate_bar, source_bar, drains, oxide)


def hv_nmos(width, length, fingers=1):
    return mos("nmos", width, length, fingers)


def hv_pmos(width, length, fingers=1):
    return mos("pmos", width, length, fingers)
