# ----------------------------------------------------------------------------
# devices.py    hv NMOS and PMOS and the rppd resistor in klayout.db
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
    lift: int = 0        # gate contacts and strips raised this far for the exits of a narrow finger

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


def mos(kind, width, length, fingers, lift=0):
    """Draw an hv MOS of total width W and length L (nm) with the given number of fingers.

    Even source and drain columns alternate from the left, source first, so an even
    finger count puts sources at both ends. lift raises the gate contacts and the
    tops of the source and drain strips above the diffusion by that much.
    """
    finger = check_size(kind, width, length, fingers)
    if lift < 0 or lift % tech.GRID:
        raise ValueError(f"{kind}: lift of {lift} nm is negative or off the 5 nm grid")
    art = Art()
    pitch = length + INNER_SD
    width_x = 2 * OUTER_SD + fingers * length + (fingers - 1) * INNER_SD
    activ = art.box(tech.ACTIV, 0, 0, width_x, finger)

    # gates and their bar
    cont_bottom = finger + lift + GATE_CONT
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
    strip_top = finger + lift - tech.CNT_C + 50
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
    return Mos(kind, width, length, fingers, art, activ, gate_bar, source_bar, drains, oxide, lift)


def hv_nmos(width, length, fingers=1):
    return mos("nmos", width, length, fingers)


def hv_pmos(width, length, fingers=1):
    return mos("pmos", width, length, fingers)


# ============================================================================
# rppd
# ============================================================================

RPPD_MODEL = "rppd"

# Fixed offsets of the resistor (nm)
HEAD              = tech.RPPD_C + tech.CNTB_A + tech.CNTB_D             # body end to the end of the head poly
TERMINAL_OVER_BAR = (tech.V1_A + 2 * tech.V1_C1 - tech.CNTB_A) // 2     # Metal1 beyond the bar, so a Via1 lands
WIDE_SPACE        = tech.SAL_C + tech.SAL_D                             # least space once a bend row meets a head


@dataclasses.dataclass
class Rppd:
    """One drawn rppd. The first stripe's body spans (0, 0) to (width, length)."""

    width: int
    length: int          # of each stripe, nm
    bends: int
    space: int           # poly space between stripes
    art: Art
    plus: db.Box         # Metal1 over the head of the first stripe
    minus: db.Box        # Metal1 over the head of the last stripe
    body: db.Box         # PolyRes, stripes and bends

    @property
    def model(self):
        return RPPD_MODEL

    @property
    def stripes(self):
        return self.bends + 1


def check_rppd(width, length, bends, space):
    sizes = tech.SG13_RPPD
    for name, value, low, high in (("W", width, tech.RPPD_A, sizes["max_width"]),
                                   ("L", length, tech.RPPD_E, sizes["max_length"]),
                                   ("space", space, tech.GAT_B, sizes["max_space"])):
        if not isinstance(value, int) or value % tech.GRID:
            raise ValueError(f"rppd: {name} of {value} nm is not a whole number on the 5 nm grid")
        if not low <= value <= high:
            raise ValueError(f"rppd: {name} of {value} nm is outside {low} nm to {high} nm")
    if not isinstance(bends, int) or not 0 <= bends <= sizes["max_bends"]:
        raise ValueError(f"rppd: bends must be a whole number from 0 to {sizes['max_bends']}, not {bends}")

    # With two bends or more a bend row runs beside a head, and its SalBlock
    # must clear the head's poly and contact bar (Sal.d, Sal.e).
    if bends >= 2 and space < WIDE_SPACE:
        raise ValueError(f"rppd: {bends} bends need a space of {WIDE_SPACE} nm or more, not {space} nm")


def head(art, left, width, edge, outward):
    """Poly, contact bar and Metal1 of one head beyond a body end; returns the Metal1."""
    def rows(near, far):
        return sorted((edge + outward * near, edge + outward * far))

    bottom, top = rows(0, HEAD)
    art.box(tech.GATPOLY, left, bottom, left + width, top)
    bottom, top = rows(tech.RPPD_C, tech.RPPD_C + tech.CNTB_A)
    art.box(tech.CONT, left + tech.CNTB_D, bottom, left + width - tech.CNTB_D, top)
    return art.box(tech.METAL1, left + tech.CNTB_D - tech.M1_C1, bottom - TERMINAL_OVER_BAR,
                   left + width - tech.CNTB_D + tech.M1_C1, top + TERMINAL_OVER_BAR)


def rppd(width, length, bends=0, space=tech.GAT_B):
    """Draw an rppd of stripe width W and stripe length L (nm) folded by poly bends.

    W, L, bends and space are the kit's w, l, b and ps. Stripes alternate up
    and down from the left, and the first head is below the first stripe. No
    NWell is drawn, because each resistor's own well and tie come from its cell.
    """
    check_rppd(width, length, bends, space)
    art = Art()
    pitch = width + space
    stripes = bends + 1
    right = (stripes - 1) * pitch + width

    # stripes and bends
    for n in range(stripes):
        art.box(tech.POLYRES, n * pitch, 0, n * pitch + width, length)
    top_bends = [n for n in range(bends) if n % 2 == 0]
    bottom_bends = [n for n in range(bends) if n % 2 == 1]
    for n in top_bends:
        art.box(tech.POLYRES, n * pitch, length, (n + 1) * pitch + width, length + width)
    for n in bottom_bends:
        art.box(tech.POLYRES, n * pitch, -width, (n + 1) * pitch + width, 0)
    body = art.bbox(tech.POLYRES)

    # heads
    plus = head(art, 0, width, 0, -1)
    last = (stripes - 1) * pitch
    minus = head(art, last, width, 0, -1) if stripes % 2 == 0 else head(art, last, width, length, 1)

    # SalBlock over the body, one row over each side's bends. It stops at the
    # head edges, because Rppd.c holds the contact bar exactly 0.2 um away.
    art.box(tech.SALBLOCK, -tech.SAL_C, 0, right + tech.SAL_C, length)
    if top_bends:
        art.box(tech.SALBLOCK, top_bends[0] * pitch - tech.SAL_C, length,
                (top_bends[-1] + 1) * pitch + width + tech.SAL_C, length + width + tech.SAL_C)
    if bottom_bends:
        art.box(tech.SALBLOCK, bottom_bends[0] * pitch - tech.SAL_C, -width - tech.SAL_C,
                (bottom_bends[-1] + 1) * pitch + width + tech.SAL_C, 0)

    # implant and block, one rectangle each so no notch forms between heads and bends
    poly = art.bbox(tech.POLYRES, tech.GATPOLY)
    art.add(tech.PSD, poly.enlarged(tech.RPPD_B, tech.RPPD_B))
    art.add(tech.EXTBLOCK, poly.enlarged(tech.RPPD_D, tech.RPPD_D) + art.bbox(tech.SALBLOCK))
    art.label(RPPD_MODEL, tech.TEXT, width // 2, length // 2)
    return Rppd(width, length, bends, space, art, plus, minus, body)
