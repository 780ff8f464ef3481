# ----------------------------------------------------------------------------
# ring_probes.py    edited copies of the built cells that the ring check must fail
# ----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import klayout.db as db

from genstack import tech

SLIT     = tech.GRID     # gap and neck width of the probes
SHIFT    = 8000          # device move of probe 4


class Copy:
    """A built cell and its ring list copied into a folder, to be edited."""

    def __init__(self, build, folder, cell):
        self.cell = cell
        self.gds = Path(folder) / f"{cell}.gds"
        self.sidecar = Path(folder) / f"{cell}.rings.json"
        shutil.copy(Path(build) / f"{cell}.gds", self.gds)
        shutil.copy(Path(build) / f"{cell}.rings.json", self.sidecar)
        self.layout = db.Layout()
        self.layout.read(str(self.gds))
        self.top = self.layout.cell(cell)
        self.rings = json.loads(self.sidecar.read_text())

    def ring(self, name):
        entry = next(entry for entry in self.rings["rings"] if entry["name"] == name)
        return db.Box(*entry["box"]), entry["width"]

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()

    def replace(self, layer, region):
        self.shapes(layer).clear()
        self.shapes(layer).insert(region)

    def cut(self, layers, box):
        for layer in layers:
            self.replace(layer, self.region(layer) - db.Region(box))

    def gap_between_contacts(self, side):
        """Centre y of the space between two contacts on a ring's left side."""
        ys = sorted(polygon.bbox().bottom for polygon in (self.region(tech.CONT) & db.Region(side)).each())
        middle = len(ys) // 2
        return (ys[middle - 1] + tech.CNT_A + ys[middle]) // 2

    def save(self):
        self.layout.write(str(self.gds))
        self.sidecar.write_text(json.dumps(self.rings, indent=1) + "\n")


def left_side(box, width):
    return db.Box(box.left, box.bottom + width, box.left + width, box.top - width)


def drop_entry(copy, name):
    copy.rings["rings"] = [entry for entry in copy.rings["rings"] if entry["name"] != name]


# ============================================================================
# The probes
# ============================================================================

def metal_neck(copy):
    box, width = copy.ring("guard")
    y = copy.gap_between_contacts(left_side(box, width))
    copy.cut([tech.METAL1], db.Box(box.left + SLIT, y - 50, box.left + width, y + 50))


def poly_across(copy):
    box, width = copy.ring("guard")
    y = copy.gap_between_contacts(left_side(box, width))
    copy.shapes(tech.GATPOLY).insert(db.Box(box.left - 200, y - 90, box.left + width + 200, y + 90))


def bridged_gap(copy):
    box, width = copy.ring("guard")
    y = copy.gap_between_contacts(left_side(box, width))
    copy.cut([tech.ACTIV], db.Box(box.left, y, box.left + width, y + SLIT))
    copy.shapes(tech.ACTIV).insert(db.Box(box.left - SLIT, y - 100, box.left, y + 100 + SLIT))


def devices_moved(copy):
    activ = copy.region(tech.ACTIV)
    gates = activ & copy.region(tech.GATPOLY)
    device = db.Region()
    for polygon in activ.interacting(gates).each():
        if not polygon.holes():
            device.insert(polygon)
    moved = device.moved(SHIFT, 0)
    poly = copy.region(tech.GATPOLY).interacting(device)
    copy.replace(tech.ACTIV, (activ - device) + moved)
    copy.replace(tech.GATPOLY, (copy.region(tech.GATPOLY) - poly) + poly.moved(SHIFT, 0))


def empty_device_list(copy):
    next(entry for entry in copy.rings["rings"] if entry["name"] == "N2.tie")["devices"] = []


def entry_removed(copy):
    drop_entry(copy, "N2.tie")


def entry_removed_ring_cut(copy):
    drop_entry(copy, "N2.tie")
    copy.cut([tech.ACTIV, tech.METAL1], tie_slit(copy, copy.region(tech.ACTIV)))


def tie_slit(copy, activ):
    """A 5 nm slit through the left side of N2's tie ring, found in the drawing."""
    nwell = copy.region(tech.NWELL)
    tubs = sorted((polygon for polygon in nwell.each() if polygon.holes()), key=lambda polygon: polygon.bbox().left)
    hole = db.Region(db.Polygon(list(tubs[1].each_point_hole(0))))
    ring = next(polygon for polygon in (activ & hole).each() if polygon.holes())
    box = ring.bbox()
    y = copy.gap_between_contacts(db.Box(box.left, box.bottom + 340, box.left + 340, box.top - 340))
    return db.Box(box.left - 10, y, box.left + 350, y + SLIT)


def unlisted_ring_with_gap(copy):
    box, _ = copy.ring("guard")
    outer = db.Box(box.right + 3000, box.bottom, box.right + 7000, box.bottom + 4000)
    ring = db.Region(outer) - db.Region(outer.enlarged(-340, -340))
    ring -= db.Region(db.Box(outer.left - 10, outer.center().y, outer.left + 350, outer.center().y + SLIT))
    copy.shapes(tech.ACTIV).insert(ring)
    copy.shapes(tech.METAL1).insert(ring)
    copy.shapes(tech.PSD).insert(db.Region(outer.enlarged(30, 30)) - db.Region(outer.enlarged(-370, -370)))
    for x in range(outer.left + 90, outer.right - 250, 340):
        copy.shapes(tech.CONT).insert(db.Box(x, outer.bottom + 90, x + tech.CNT_A, outer.bottom + 90 + tech.CNT_A))
        copy.shapes(tech.CONT).insert(db.Box(x, outer.top - 250, x + tech.CNT_A, outer.top - 250 + tech.CNT_A))
    for y in range(outer.bottom + 430, outer.top - 430, 340):
        if abs(y - outer.center().y) > 300:
            copy.shapes(tech.CONT).insert(db.Box(outer.left + 90, y, outer.left + 250, y + tech.CNT_A))
            copy.shapes(tech.CONT).insert(db.Box(outer.right - 250, y, outer.right - 90, y + tech.CNT_A))


def empty_list(copy):
    copy.rings["rings"] = []


def list_deleted_ring_cut(copy):
    box, width = copy.ring("guard")
    y = copy.gap_between_contacts(left_side(box, width))
    copy.cut([tech.ACTIV, tech.METAL1, tech.PSD], db.Box(box.left - 10, y, box.left + width + 10, y + SLIT))
    copy.rings = None


# case number: (cell, edit, a phrase the check must print)
PROBES = {
    1:  ("stack_n4", metal_neck,             "Metal1 on the ring narrower than 160 nm"),
    2:  ("stack_n4", poly_across,            "GatPoly crosses the ring"),
    3:  ("stack_n4", bridged_gap,            "Activ narrower than 150 nm"),
    4:  ("nmos_tub", devices_moved,          "encloses no device, listed with M1"),
    5:  ("stack_n4", empty_device_list,      "encloses N2, listed with no device"),
    6:  ("stack_n4", entry_removed,          "not in the ring list"),
    7:  ("stack_n4", entry_removed_ring_cut, "Activ does not close around the ring"),
    8:  ("stack_n4", unlisted_ring_with_gap, "Activ does not close around the ring"),
    9:  ("stack_n4", empty_list,             "lists no ring"),
    10: ("stack_n4", list_deleted_ring_cut,  "cannot read sidecar"),
}


def make(number, build, folder):
    """Write probe `number` into folder; returns the phrase its verdict must hold."""
    cell, edit, phrase = PROBES[number]
    copy = Copy(build, folder, cell)
    edit(copy)
    rings = copy.rings
    copy.rings = rings if rings is not None else {}
    copy.save()
    if rings is None:
        copy.sidecar.unlink()
    return phrase
