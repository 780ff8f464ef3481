# ----------------------------------------------------------------------------
# rings.py    test layouts and sidecars for the ring check
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass

import klayout.db as db

from genstack import tech

SIZE          = 4000
WIDTH         = 340
PITCH         = 400
CUT_LOW       = 1740    # left-side span clear of contacts
CUT_HIGH      = 1900
SLOT_LOW      = 1800
WELL_MARGIN   = 400
PSD_MARGIN    = 30
DEVICE_PSD    = 180
MOS_WIDTH     = 800
MOS_LENGTH    = 1600
GATE_LENGTH   = 450
GATE_OVERHANG = 180


@dataclass
class RingCase:
    name: str = "R1.tie"
    kind: str = "ptap"
    origin: tuple = (0, 0)
    activ_gap: bool = False
    metal_gap: bool = False
    bars: bool = False
    neck: int = 0
    pinhole: bool = False
    bare_side: bool = False
    contact_gap: tuple = None
    psd_cut: bool = False
    psd_margin: int = PSD_MARGIN
    stray_psd: int = None
    well_left: int = -WELL_MARGIN
    device_outside: bool = False
    device_box: tuple = None

    @property
    def device(self):
        return self.name.split(".")[0]


# ============================================================================
# Shapes
# ============================================================================

def positions(start, stop):
    count = max(1, math.ceil((stop - start) / PITCH))
    return [tech.snap(start + k * (stop - start) / count) for k in range(count + 1)]


def contact_centres(case):
    near = WIDTH // 2
    far = SIZE - WIDTH // 2
    if case.contact_gap:
        low, high = case.contact_gap
        left = positions(near, low) + positions(high, far)
    else:
        left = positions(near, far)

    centres = {(near, y) for y in left}
    centres |= {(far, y) for y in positions(near, far)}
    centres |= {(x, near) for x in positions(near, far)}
    centres |= {(x, far) for x in positions(near, far)}
    if case.bare_side:
        centres = {(x, y) for x, y in centres if x != far}
    return sorted(centres)


def loop(width, slot=False):
    outer = db.Box(0, 0, SIZE, SIZE)
    region = db.Region(outer) - db.Region(outer.enlarged(-width, -width))
    if slot:
        region -= db.Region(db.Box(-10, SLOT_LOW, width + 10, SLOT_LOW + tech.GRID))
    return region


def bars(width):
    overlap = tech.GRID
    return [
        db.Box(0, 0, SIZE, width),
        db.Box(0, SIZE - width, SIZE, SIZE),
        db.Box(0, width - overlap, width, SIZE - width + overlap),
        db.Box(SIZE - width, width - overlap, SIZE, SIZE - width + overlap),
    ]


def mos_boxes(case):
    centre_x = SIZE // 2 + (SIZE + 1000 if case.device_outside else 0)
    centre_y = SIZE // 2
    activ = db.Box(centre_x - MOS_LENGTH // 2, centre_y - MOS_WIDTH // 2,
                   centre_x + MOS_LENGTH // 2, centre_y + MOS_WIDTH // 2)
    gate = db.Box(centre_x - GATE_LENGTH // 2, activ.bottom - GATE_OVERHANG,
                  centre_x + GATE_LENGTH // 2, activ.top + GATE_OVERHANG)
    return activ, gate


def draw_ring(layout, case):
    cell = layout.create_cell("ring_" + case.device)
    shapes = {layer: cell.shapes(layout.layer(*layer)) for layer in tech.LAYER_NAMES}

    # Activ and Metal1
    if case.bars:
        for box in bars(WIDTH):
            shapes[tech.ACTIV].insert(box)
            shapes[tech.METAL1].insert(box)
    else:
        activ = loop(WIDTH, slot=case.activ_gap)
        if case.neck:
            activ -= db.Region(db.Box(0, CUT_LOW, case.neck, CUT_HIGH))
        if case.pinhole:
            activ -= db.Region(db.Box(tech.ACT_A, CUT_LOW, WIDTH - tech.ACT_A, CUT_HIGH))
        shapes[tech.ACTIV].insert(activ)
        shapes[tech.METAL1].insert(loop(WIDTH, slot=case.metal_gap))
    shapes[tech.METAL1_TEXT].insert(db.Text(net_of(case), SIZE // 2, WIDTH // 2))

    # Contacts
    half = tech.CNT_A // 2
    for x, y in contact_centres(case):
        shapes[tech.CONT].insert(db.Box(x - half, y - half, x + half, y + half))

    # Implant and well
    outer = db.Box(0, 0, SIZE, SIZE)
    if case.kind == "ptap":
        implant = (db.Region(outer.enlarged(case.psd_margin, case.psd_margin))
                   - db.Region(outer.enlarged(-WIDTH - case.psd_margin, -WIDTH - case.psd_margin)))
        if case.psd_cut:
            implant -= db.Region(db.Box(-100, CUT_LOW, WIDTH + 100, CUT_HIGH))
        shapes[tech.PSD].insert(implant)
    else:
        well = outer.enlarged(WELL_MARGIN, WELL_MARGIN)
        shapes[tech.NWELL].insert(db.Box(case.well_left, well.bottom, well.right, well.top))
        if case.stray_psd is not None:
            shapes[tech.PSD].insert(db.Box(-300 - case.stray_psd, CUT_LOW, -case.stray_psd, CUT_HIGH))

    # Device
    activ, gate = mos_boxes(case)
    shapes[tech.ACTIV].insert(activ)
    shapes[tech.GATPOLY].insert(gate)
    for x in (activ.left + 160, activ.right - 160):
        contact = db.Box(x - half, activ.center().y - half, x + half, activ.center().y + half)
        shapes[tech.CONT].insert(contact)
        shapes[tech.METAL1].insert(contact.enlarged(tech.M1_C1, tech.M1_C1))
    if case.kind == "ntap":
        shapes[tech.PSD].insert(activ.enlarged(DEVICE_PSD, DEVICE_PSD))
    return cell


def net_of(case):
    return "SNK" if case.kind == "ptap" else "T1"


def substrate_ring(layout, top, around):
    """A p-tap ring on GND around every case, with contacts every PITCH."""
    outer = around.enlarged(2000, 2000)
    cell = layout.create_cell("substrate")
    shapes = {layer: cell.shapes(layout.layer(*layer)) for layer in tech.LAYER_NAMES}
    band = db.Region(outer) - db.Region(outer.enlarged(-WIDTH, -WIDTH))
    shapes[tech.ACTIV].insert(band)
    shapes[tech.METAL1].insert(band)
    shapes[tech.PSD].insert(db.Region(outer.enlarged(PSD_MARGIN, PSD_MARGIN))
                            - db.Region(outer.enlarged(-WIDTH - PSD_MARGIN, -WIDTH - PSD_MARGIN)))
    shapes[tech.METAL1_TEXT].insert(db.Text("GND", outer.center().x, outer.bottom + WIDTH // 2))
    half, near = tech.CNT_A // 2, WIDTH // 2
    for x in positions(outer.left + near, outer.right - near):
        for y in (outer.bottom + near, outer.top - near):
            shapes[tech.CONT].insert(db.Box(x - half, y - half, x + half, y + half))
    for y in positions(outer.bottom + near, outer.top - near):
        for x in (outer.left + near, outer.right - near):
            shapes[tech.CONT].insert(db.Box(x - half, y - half, x + half, y + half))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return outer


# ============================================================================
# Case files
# ============================================================================

def shifted(box, origin):
    return [box.left + origin[0], box.bottom + origin[1], box.right + origin[0], box.top + origin[1]]


def write_case(folder, cell_name, cases, reverse=False):
    """A GDS of ring cases and their ring list. Where an n-tap case holds a device, a
    substrate ring on GND closes around all of them, as every built cell has one."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(cell_name)
    rings = []
    devices = []
    extent = db.Box()

    for case in cases:
        child = draw_ring(layout, case)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(*case.origin)))
        activ, gate = mos_boxes(case)
        device_box = list(case.device_box) if case.device_box else shifted(activ + gate, case.origin)
        devices.append({"name": case.device, "box": device_box})
        rings.append({
            "name": case.name,
            "kind": case.kind,
            "net": net_of(case),
            "box": shifted(db.Box(0, 0, SIZE, SIZE), case.origin),
            "width": WIDTH,
            "devices": [case.device],
        })
        extent += db.Box(*shifted(db.Box(-WELL_MARGIN, -WELL_MARGIN, SIZE + WELL_MARGIN, SIZE + WELL_MARGIN), case.origin))
        if case.device_outside:
            extent += db.Box(*shifted(activ + gate, case.origin))

    if any(case.kind == "ntap" for case in cases):
        outer = substrate_ring(layout, top, extent)
        rings.append({"name": "substrate", "kind": "ptap", "net": "GND",
                      "box": [outer.left, outer.bottom, outer.right, outer.top], "width": WIDTH,
                      "devices": [case.device for case in cases]})

    if reverse:
        rings.reverse()
    gds_path = folder / f"{cell_name}.gds"
    sidecar_path = folder / f"{cell_name}.rings.json"
    layout.write(str(gds_path))
    sidecar_path.write_text(json.dumps({"cell": cell_name, "rings": rings, "devices": devices}, indent=1))
    return gds_path, sidecar_path
