# ----------------------------------------------------------------------------
# rings.py    guard-ring and well tie closure check
# ----------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from genstack import tech

SIDECAR_SUFFIX = ".rings.json"
TOLERANCE      = tech.GRID    # nm added around the ring band
CONTACT_REACH  = 1000         # nm from any ring Activ to a contact
DISC_POINTS    = 256
RING_KEYS      = ("name", "kind", "net", "box", "width", "devices")
RING_KINDS     = ("ptap", "ntap")
READ_LAYERS    = (tech.ACTIV, tech.CONT, tech.METAL1, tech.PSD, tech.NWELL)


@dataclass
class Finding:
    cell: str
    ring: str
    passed: bool
    reason: str


@dataclass
class Ring:
    name: str
    kind: str
    net: str
    box: db.Box
    width: int
    devices: list


class InputError(Exception):
    pass


# ============================================================================
# Sidecar
# ============================================================================

def is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def parse_box(value):
    if not isinstance(value, list) or len(value) != 4 or not all(is_integer(item) for item in value):
        return None
    left, bottom, right, top = value
    if left >= right or bottom >= top:
        return None
    return db.Box(left, bottom, right, top)


def read_sidecar(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"cannot read sidecar {path}: {error.strerror or error}")
    except ValueError as error:
        raise InputError(f"sidecar {path} is not valid JSON: {error}")

    if not isinstance(data, dict):
        raise InputError(f"sidecar {path} does not hold a JSON object")
    if not isinstance(data.get("cell"), str):
        raise InputError(f"sidecar {path} has no cell name")
    for key in ("rings", "devices"):
        if not isinstance(data.get(key), list):
            raise InputError(f"sidecar {path} has no {key} list")

    devices = {}
    for index, entry in enumerate(data["devices"]):
        name = entry.get("name") if isinstance(entry, dict) else None
        box = parse_box(entry.get("box")) if isinstance(entry, dict) else None
        if not isinstance(name, str) or box is None:
            raise InputError(f"sidecar {path}: device entry {index} needs a name and a box [x1, y1, x2, y2]")
        if name in devices:
            raise InputError(f"sidecar {path}: device {name} is listed twice")
        devices[name] = box

    return data["cell"], data["rings"], devices


def ring_label(entry, index):
    if isinstance(entry, dict) and isinstance(entry.get("name"), str):
        return entry["name"]
    return f"#{index}"


def parse_ring(entry, index, devices, path):
    label = ring_label(entry, index)
    if not isinstance(entry, dict):
        raise InputError(f"sidecar {path}: ring entry {index} is not an object")
    missing = [key for key in RING_KEYS if key not in entry]
    if missing:
        raise InputError(f"sidecar {path}: ring {label} lacks {', '.join(missing)}")

    if not isinstance(entry["name"], str) or not isinstance(entry["net"], str):
        raise InputError(f"sidecar {path}: ring {label} needs text for name and net")
    if entry["kind"] not in RING_KINDS:
        raise InputError(f"sidecar {path}: ring {label} has kind {entry['kind']!r}, not ptap or ntap")
    box = parse_box(entry["box"])
    if box is None:
        raise InputError(f"sidecar {path}: ring {label} box is not [x1, y1, x2, y2] in whole nm")
    width = entry["width"]
    if not is_integer(width) or width <= 0 or 2 * width >= min(box.width(), box.height()):
        raise InputError(f"sidecar {path}: ring {label} width {width!r} leaves no hole in its box")
    if not isinstance(entry["devices"], list):
        raise InputError(f"sidecar {path}: ring {label} devices is not a list")

    ring_devices = []
    for name in entry["devices"]:
        if not isinstance(name, str) or name not in devices:
            raise InputError(f"sidecar {path}: ring {label} names unknown device {name}")
        ring_devices.append((name, devices[name]))

    return Ring(entry["name"], entry["kind"], entry["net"], box, width, ring_devices)


# ============================================================================
# Layout
# ============================================================================

def read_layers(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise InputError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {path}: {error}")
    if not layout.has_cell(cell_name):
        raise InputError(f"GDS {path} has no cell {cell_name}")

    cell = layout.cell(cell_name)
    scale = layout.dbu / tech.DBU
    layers = {}
    for layer in READ_LAYERS:
        index = layout.find_layer(*layer)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        if abs(scale - 1) > 1e-9:
            region = region.transformed(db.ICplxTrans(scale))
        layers[layer] = region.merged()
    return layers


# ============================================================================
# Ring tests
# ============================================================================

def disc(radius, points):
    # Vertices are truncated toward the centre so the polygon stays inside
    # the circle and a point past the reach is never counted as covered.
    return db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / points)),
                 int(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


REACH      = disc(CONTACT_REACH, DISC_POINTS)
SURE_REACH = int(CONTACT_REACH / math.sqrt(2))


def where(shapes):
    centre = next(iter(shapes.each())).bbox().center()
    return f"({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um"


def loop_problems(layer_name, region, devices, single_hole):
    polygons = list(region.each())
    if not polygons:
        return [f"no {layer_name} in the ring band"]
    if len(polygons) > 1:
        return [f"{layer_name} in the ring band splits into {len(polygons)} pieces"]

    polygon = polygons[0]
    if polygon.holes() == 0:
        return [f"{layer_name} does not close around the ring"]
    if single_hole and polygon.holes() > 1:
        return [f"{layer_name} in the ring band has {polygon.holes()} holes"]

    outside = []
    for hole_index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(hole_index))))
        outside = [name for name, box in devices if not (db.Region(box) - hole).is_empty()]
        if not outside:
            return []
    return [f"device {name} lies outside the {layer_name} hole" for name in outside]


def ring_problems(ring, layers):
    outer = ring.box
    inner = ring.box.enlarged(-ring.width, -ring.width)
    band = db.Region(outer.enlarged(TOLERANCE, TOLERANCE)) - db.Region(inner.enlarged(-TOLERANCE, -TOLERANCE))
    exact_band = db.Region(outer) - db.Region(inner)
    problems = []

    # Activ loop and necks
    activ = layers[tech.ACTIV] & band
    problems += loop_problems("Activ", activ, ring.devices, single_hole=True)

    # The neck test clips to the exact band because the tolerance margin can
    # hold thin slivers of Activ that merely touch the ring.
    necks = (layers[tech.ACTIV] & exact_band).width_check(tech.ACT_A)
    if not necks.is_empty():
        problems.append(f"Activ neck narrower than {tech.ACT_A} nm at {where(necks)}")

    # Implant and well
    if ring.kind == "ptap":
        bare = activ - layers[tech.PSD]
        if not bare.is_empty():
            problems.append(f"p-tap Activ not under pSD at {where(bare)}")
    else:
        bare = activ - layers[tech.NWELL]
        if not bare.is_empty():
            problems.append(f"n-tap Activ outside NWell at {where(bare)}")
        doped = layers[tech.PSD].interacting(activ)
        if not doped.is_empty():
            problems.append(f"n-tap Activ touches pSD at {where(doped)}")

    # Metal1 loop and contact cover
    metal = layers[tech.METAL1] & band
    problems += loop_problems("Metal1", metal, ring.devices, single_hole=False)
    contacts = layers[tech.CONT].overlapping(band)
    uncovered = contacts - layers[tech.METAL1]
    if not uncovered.is_empty():
        problems.append(f"contact not under Metal1 at {where(uncovered)}")

    # Contact reach
    if contacts.is_empty():
        problems.append("no contacts on the ring")
    elif not activ.is_empty():
        far = activ - contacts.sized(SURE_REACH)
        if not far.is_empty():
            nearby = contacts.interacting(far.sized(2 * CONTACT_REACH))
            far -= nearby.minkowski_sum(REACH)
        if not far.is_empty():
            problems.append(f"Activ more than {CONTACT_REACH / 1000:.1f} um from a contact at {where(far)}")

    return problems


# ============================================================================
# Check entry points
# ============================================================================

def check(gds_path, cell, sidecar_path):
    try:
        sidecar_cell, entries, devices = read_sidecar(sidecar_path)
    except InputError as error:
        return [Finding(cell, "*", False, str(error))]
    if sidecar_cell != cell:
        return [Finding(cell, "*", False, f"sidecar {sidecar_path} is for cell {sidecar_cell}, not {cell}")]

    # Ring entries
    labels = [ring_label(entry, index) for index, entry in enumerate(entries)]
    parsed = []
    for index, entry in enumerate(entries):
        try:
            ring = parse_ring(entry, index, devices, sidecar_path)
        except InputError as error:
            parsed.append((labels[index], str(error)))
            continue
        if labels.count(ring.name) > 1:
            parsed.append((ring.name, f"sidecar {sidecar_path}: ring {ring.name} is listed more than once"))
        else:
            parsed.append((ring.name, ring))

    # Layout
    try:
        layers = read_layers(gds_path, cell)
    except InputError as error:
        if not parsed:
            return [Finding(cell, "*", False, str(error))]
        return [Finding(cell, label, False, item if isinstance(item, str) else str(error))
                for label, item in parsed]

    findings = []
    for label, item in parsed:
        if isinstance(item, str):
            findings.append(Finding(cell, label, False, item))
            continue
        problems = ring_problems(item, layers)
        findings.append(Finding(cell, label, not problems, "; ".join(problems) or "closed"))
    return findings


def check_folder(folder, out=None):
    out = out or sys.stdout
    folder = Path(folder)
    findings = []
    if not folder.is_dir():
        print(f"ring sidecar folder {folder} does not exist", file=out)
        sidecars = []
    else:
        sidecars = sorted(folder.glob("*" + SIDECAR_SUFFIX))
        if not sidecars:
            print(f"no *{SIDECAR_SUFFIX} file in {folder}", file=out)

    for sidecar in sidecars:
        cell = sidecar.name[:-len(SIDECAR_SUFFIX)]
        try:
            results = check(folder / f"{cell}.gds", cell, sidecar)
        except Exception as error:
            results = [Finding(cell, "*", False, f"check stopped on {sidecar}: {error!r}")]
        for finding in results:
            verdict = "closed" if finding.passed else f"BROKEN: {finding.reason}"
            print(f"ring {finding.cell}/{finding.ring} {verdict}", file=out)
        findings += results

    closed = sum(finding.passed for finding in findings)
    broken = len(findings) - closed
    print(f"rings: {closed} closed, {broken} broken", file=out)
    return 0 if closed and not broken else 1
