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
from genstack.checks import wells
from genstack.checks.drawing import InputError

SIDECAR_SUFFIX = ".rings.json"
CONTACT_REACH  = 1000         # nm from any ring Activ to a contact
DISC_POINTS    = 256
RING_KEYS      = ("name", "kind", "net", "box", "width", "devices")
RING_KINDS     = ("ptap", "ntap")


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


def where(box):
    centre = box.center()
    return f"({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um"


def first(region):
    return where(next(iter(region.each())).bbox())


def hole_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def encloses(polygon, box):
    return polygon.holes() > 0 and (db.Region(box) - hole_of(polygon)).is_empty()


def ring_problems(tie, layers):
    """What keeps one tap diffusion from being a closed, contacted and metal-covered ring."""
    polygon = tie.shape
    activ = db.Region(polygon)
    problems = []

    # Activ loop, width and poly
    if polygon.holes() == 0:
        problems.append("Activ does not close around the ring")
    elif polygon.holes() > 1:
        problems.append(f"Activ of the ring has {polygon.holes()} holes")
    necks = activ.width_check(tech.ACT_A)
    if not necks.is_empty():
        problems.append(f"Activ narrower than {tech.ACT_A} nm at {first(necks)}")
    crossing = layers[tech.GATPOLY] & activ
    if not crossing.is_empty():
        problems.append(f"GatPoly crosses the ring at {first(crossing)}")

    # Implant and well
    if tie.kind == "ntap":
        bare = activ - layers[tech.NWELL]
        if not bare.is_empty():
            problems.append(f"n-tap Activ outside NWell at {first(bare)}")
        doped = layers[tech.PSD].interacting(activ)
        if not doped.is_empty():
            problems.append(f"n-tap Activ touches pSD at {first(doped)}")

    # Metal1 over the ring, clipped to the band between the outer edge and the hole,
    # so that a neck of the diffusion does not show up as one of the metal
    band = activ
    if polygon.holes():
        band = db.Region(polygon.bbox()) - db.Region(hole_of(polygon).bbox())
    metal = (layers[tech.METAL1] & band).merged()
    pieces = list(metal.each())
    if not pieces:
        problems.append("no Metal1 on the ring")
    elif len(pieces) > 1 or pieces[0].holes() == 0:
        problems.append("Metal1 does not close around the ring")
    thin = metal.width_check(tech.M1_A)
    if not thin.is_empty():
        problems.append(f"Metal1 on the ring narrower than {tech.M1_A} nm at {first(thin)}")

    # contacts along it
    contacts = layers[tech.CONT].interacting(activ)
    uncovered = contacts - layers[tech.METAL1]
    if not uncovered.is_empty():
        problems.append(f"contact not under Metal1 at {first(uncovered)}")
    if contacts.is_empty():
        problems.append("no contacts on the ring")
    else:
        far = activ - contacts.sized(SURE_REACH)
        if not far.is_empty():
            nearby = contacts.interacting(far.sized(2 * CONTACT_REACH))
            far -= nearby.minkowski_sum(REACH)
        if not far.is_empty():
            problems.append(f"Activ more than {CONTACT_REACH / 1000:.1f} um from a contact at {first(far)}")
    return problems


# ============================================================================
# What the drawing asks for
# ============================================================================

def expected_problems(report):
    """Every tub and NWell with a device needs a closed tie ring around it, every cell a substrate ring."""
    findings = []
    for well in report.wells:
        if well.kind == "substrate":
            continue
        for device in well.devices:
            if not any(encloses(tie.shape, device.box) for tie in well.ties):
                findings.append((well.name, f"no closed tie ring around {device}"))
    substrate = next(well for well in report.wells if well.kind == "substrate")
    if report.devices and not any(all(encloses(tie.shape, device.box) for device in report.devices)
                                  for tie in substrate.ties):
        findings.append(("substrate", "no closed substrate ring around every device"))
    return findings


def device_names(devices, listed):
    """Names of drawn devices from the listed device boxes; an unmatched device keeps its description."""
    names = []
    for device in devices:
        matches = [name for name, box in listed.items() if box.contains(device.box.p1) and box.contains(device.box.p2)]
        names.append(matches[0] if len(matches) == 1 else str(device))
    return sorted(names)


def compare_list(ring, tie, report, listed, unnamed=None):
    """What differs between a listed ring and the tap drawn at its place.

    A ring listed on a net that no label of the cell names (a net inside the
    cell, or one inside a placed cell) is held to its list by identity instead:
    unnamed collects the extracted net of each such ring under its listed net.
    Net names compare without case, as in SPICE.
    """
    problems = []
    labelled = ring.net.lower() in report.net_names
    if not labelled and tie.net == wells.UNNAMED and unnamed is not None and tie.net_id is not None:
        key = next((net for net in unnamed if net.lower() == ring.net.lower()), ring.net)
        unnamed.setdefault(key, {}).setdefault(tie.net_id, []).append(ring.name)
    elif (tie.net or "").lower() != ring.net.lower():
        problems.append(f"drawn on net {tie.net}, listed on {ring.net}")
    inside = [device for device in report.devices if encloses(tie.shape, device.box)]
    drawn = device_names(inside, listed)
    named = sorted(name for name, _ in ring.devices)
    if drawn != named:
        problems.append(f"encloses {', '.join(drawn) or 'no device'}, listed with {', '.join(named) or 'no device'}")
    return problems


# ============================================================================
# Check entry points
# ============================================================================

def check(gds_path, cell, sidecar_path):
    """Findings of one cell: every tap ring in the drawing, what the wells ask for, and the list against both."""
    try:
        report = wells.read(gds_path, cell)
    except InputError as error:
        return [Finding(cell, "*", False, str(error))]
    findings = [Finding(cell, "*", False, problem) for problem in report.problems]

    # ring list
    entries, listed = [], {}
    try:
        sidecar_cell, raw, listed = read_sidecar(sidecar_path)
        if sidecar_cell != cell:
            raise InputError(f"sidecar {sidecar_path} is for cell {sidecar_cell}, not {cell}")
        labels = [ring_label(entry, index) for index, entry in enumerate(raw)]
        if not raw:
            findings.append(Finding(cell, "*", False, f"sidecar {sidecar_path} lists no ring"))
        for index, entry in enumerate(raw):
            try:
                ring = parse_ring(entry, index, listed, sidecar_path)
            except InputError as error:
                findings.append(Finding(cell, labels[index], False, str(error)))
                continue
            if labels.count(ring.name) > 1:
                findings.append(Finding(cell, ring.name, False, f"sidecar {sidecar_path}: ring {ring.name} is listed more than once"))
                continue
            entries.append(ring)
    except InputError as error:
        findings.append(Finding(cell, "*", False, str(error)))

    # every tap in the drawing, named by its list entry where one matches
    matched = set()
    unnamed = {}
    for tie in sorted(report.ties, key=lambda tie: (tie.box.left, tie.box.bottom)):
        ring = next((ring for ring in entries if ring.box == tie.box and ring.kind == tie.kind), None)
        problems = ring_problems(tie, report.layers)
        if ring is None:
            name = f"{tie.kind}@{where(tie.box)}"
            problems.append("not in the ring list")
        else:
            name = ring.name
            matched.add(ring.name)
            problems += compare_list(ring, tie, report, listed, unnamed)
        findings.append(Finding(cell, name, not problems, "; ".join(problems) or "closed"))
    for ring in entries:
        if ring.name not in matched:
            findings.append(Finding(cell, ring.name, False, f"listed {ring.kind} ring at {where(ring.box)} is not in the drawing"))

    findings += identity_findings(cell, unnamed)
    for name, problem in expected_problems(report):
        findings.append(Finding(cell, name, False, problem))
    return findings


def identity_findings(cell, unnamed):
    """Rings listed on one net must be drawn on one net, and rings listed on two nets on two."""
    findings = []
    owner = {}
    for net, drawn in sorted(unnamed.items()):
        if len(drawn) > 1:
            rings = " and ".join(", ".join(sorted(names)) for names in drawn.values())
            findings.append(Finding(cell, net, False, f"rings listed on {net} lie on {len(drawn)} drawn nets: {rings}"))
        for identity, names in drawn.items():
            if identity in owner and owner[identity] != net:
                findings.append(Finding(cell, net, False, f"rings listed on {owner[identity]} and on {net} are drawn on one net"))
            owner.setdefault(identity, net)
    return findings


def check_folder(folder, out=None):
    """Every GDS in a folder, with the ring list beside it."""
    out = out or sys.stdout
    folder = Path(folder)
    findings = []
    if not folder.is_dir():
        print(f"ring folder {folder} does not exist", file=out)
        layouts = []
    else:
        layouts = sorted(folder.glob("*.gds"))
        if not layouts:
            print(f"no *.gds file in {folder}", file=out)

    for layout in layouts:
        cell = layout.stem
        try:
            results = check(layout, cell, folder / f"{cell}{SIDECAR_SUFFIX}")
        except Exception as error:
            results = [Finding(cell, "*", False, f"check stopped on {layout}: {error!r}")]
        for finding in results:
            verdict = "closed" if finding.passed else f"BROKEN: {finding.reason}"
            print(f"ring {finding.cell}/{finding.ring} {verdict}", file=out)
        findings += results

    closed = sum(finding.passed for finding in findings)
    broken = len(findings) - closed
    print(f"rings: {closed} closed, {broken} broken", file=out)
    return 0 if closed and not broken else 1
