# ----------------------------------------------------------------------------
# kitlvs.py    cell copies and stand-in kits for the kit LVS check
# ----------------------------------------------------------------------------

import json
import re
import textwrap
from pathlib import Path

import klayout.db as db

from genstack import tech

ROOT          = Path(__file__).resolve().parents[2]
BUILD_GDS     = ROOT / "build" / "gds"
BUILD_NETLIST = ROOT / "build" / "netlist"
KIT_FOLDER    = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs")
BRIDGE_WIDTH  = 500     # nm
BRIDGE_REACH  = 200     # nm into each Metal2 shape
BRIDGE_STEP   = 100


# ============================================================================
# Copies of built cells
# ============================================================================

def missing_build(cells):
    paths = [(BUILD_GDS / f"{cell}.gds", BUILD_GDS / f"{cell}.rings.json", BUILD_NETLIST / f"{cell}.spice")
             for cell in cells]
    return [str(path) for group in paths for path in group if not path.is_file()]


def rename_subckt(text, cell, name):
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() in (".subckt", ".ends") and len(tokens) > 1 and tokens[1] == cell:
            line = re.sub(rf"(?<=\s){re.escape(cell)}(?=\s|$)", name, line, count=1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def copy_cell(cell, name, gds_dir, netlist_dir):
    """Copy a built cell under a new name, layout and schematic netlist."""
    layout = db.Layout()
    layout.read(str(BUILD_GDS / f"{cell}.gds"))
    layout.cell(cell).name = name
    gds_path = Path(gds_dir) / f"{name}.gds"
    layout.write(str(gds_path))

    netlist_path = Path(netlist_dir) / f"{name}.spice"
    netlist_path.write_text(rename_subckt((BUILD_NETLIST / f"{cell}.spice").read_text(), cell, name))
    return gds_path, netlist_path


# ============================================================================
# Layout and netlist faults
# ============================================================================

def metal2_under_label(polygons, labels, net):
    if net not in labels:
        raise ValueError(f"no Metal2 label {net}")
    point = labels[net]
    for polygon in polygons:
        if polygon.inside(point):
            return polygon
    raise ValueError(f"label {net} is not on Metal2")


def metal2_of(gds_path, cell):
    """The layout, its top cell, the Metal2 layer and all Metal2 of the cell, merged."""
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    metal2 = layout.layer(*tech.METAL2)
    region = db.Region(top.begin_shapes_rec(metal2))
    region.merge()
    return layout, top, metal2, region


def short_drain_to_gate(gds_path, cell, drain, gate):
    """Add one Metal2 bridge from the drain plate up to the gate bar above it."""
    layout, top, metal2, region = metal2_of(gds_path, cell)
    polygons = list(region.each())
    labels = {}
    for shape in top.begin_shapes_rec(layout.layer(*tech.METAL2_TEXT)).each():
        if shape.shape().is_text():
            text = shape.shape().text.transformed(shape.trans())
            labels[text.string] = text.position()

    drain_polygon = metal2_under_label(polygons, labels, drain)
    gate_polygon = metal2_under_label(polygons, labels, gate)
    low, high = drain_polygon.bbox(), gate_polygon.bbox()
    if high.bottom <= low.top:
        raise ValueError(f"gate bar {gate} does not lie above the drain plate {drain}")

    for left in range(high.left, high.right - BRIDGE_WIDTH, BRIDGE_STEP):
        bridge = db.Box(left, low.top - BRIDGE_REACH, left + BRIDGE_WIDTH, high.bottom + BRIDGE_REACH)
        touched = region.interacting(db.Region(bridge))
        overlaps = [(db.Region(bridge) & db.Region(polygon)).area() for polygon in (drain_polygon, gate_polygon)]
        if touched.count() == 2 and min(overlaps) >= BRIDGE_WIDTH * BRIDGE_REACH // 2:
            top.shapes(metal2).insert(bridge)
            layout.write(str(gds_path))
            return bridge
    raise ValueError(f"no place for a bridge from {drain} to {gate}")


def short_pins(gds_path, cell, first, second):
    """Add one Metal2 strap across the pin tips of two neighbouring pins of the top cell."""
    layout, top, metal2, region = metal2_of(gds_path, cell)

    labels = {}
    for shape in top.shapes(layout.layer(*tech.METAL2_TEXT)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.position()
    pins = {}
    for net in (first, second):
        if net not in labels:
            raise ValueError(f"no Metal2 label {net} in {gds_path}")
        boxes = [shape.bbox() for shape in top.shapes(layout.layer(*tech.METAL2_PIN)).each()
                 if shape.bbox().contains(labels[net])]
        if len(boxes) != 1:
            raise ValueError(f"label {net} is not on one Metal2 pin")
        pins[net] = boxes[0]

    # The strap must join exactly the two pin shapes and no net between them.
    low, high = sorted(pins.values(), key=lambda box: box.bottom)
    strap = db.Box(max(low.left, high.left), low.bottom, min(low.right, high.right), high.top)
    if strap.width() <= 0:
        raise ValueError(f"pins {first} and {second} do not overlap in x")
    touched = region.interacting(db.Region(strap))
    if touched.count() != 2:
        raise ValueError(f"a strap from {first} to {second} would touch {touched.count()} Metal2 shapes")
    for net in pins:
        if not any(polygon.inside(labels[net]) for polygon in touched.each()):
            raise ValueError(f"a strap from {first} to {second} would miss the Metal2 of {net}")
    top.shapes(metal2).insert(strap)
    layout.write(str(gds_path))
    return strap


def cut_ring_vias(gds_path, cell, source, ring_name):
    """Remove every Via1 on a ring of a copy of built cell `source`, which leaves its Metal1 loose."""
    sidecar = json.loads((BUILD_GDS / f"{source}.rings.json").read_text())
    ring = next(entry for entry in sidecar["rings"] if entry["name"] == ring_name)
    box = db.Box(*ring["box"])
    band = db.Region(box) - db.Region(box.enlarged(-ring["width"], -ring["width"]))

    # The built cells are flat, so the top cell holds every Via1.
    layout = db.Layout()
    layout.read(str(gds_path))
    if layout.cells() != 1:
        raise ValueError(f"{gds_path} is not flat")
    shapes = layout.cell(cell).shapes(layout.layer(*tech.VIA1))
    removed = 0
    for shape in list(shapes.each()):
        if not (db.Region(shape.polygon) & band).is_empty():
            shapes.erase(shape)
            removed += 1
    if not removed:
        raise ValueError(f"no Via1 on ring {ring_name} of {gds_path}")
    layout.write(str(gds_path))
    return removed


def edit_instance(netlist_path, instance, **values):
    """Set parameters of one X line, for example w="190u"."""
    path = Path(netlist_path)
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] == [f"X{instance}"]:
            for key, value in values.items():
                line, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value}", line)
                if count != 1:
                    raise ValueError(f"X{instance} has no single {key}")
            lines[index] = line
            path.write_text("\n".join(lines) + "\n")
            return
    raise ValueError(f"no instance X{instance} in {path}")


def garble(netlist_path):
    path = Path(netlist_path)
    lines = path.read_text().splitlines()
    ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines.insert(ends, "%% ## ~~")
    path.write_text("\n".join(lines) + "\n")


# ============================================================================
# Small inputs
# ============================================================================

NETLISTS = {
    "split_limit": "XM1 D G S S sg13_hv_nmos w=10.002u l=0.6u ng=2 m=1",
    "split_past":  "XM1 D G S S sg13_hv_nmos w=10.001u l=0.6u ng=2 m=1",
    "multiplied":  "XM1 D G S S sg13_hv_nmos w=10u l=0.6u ng=2 m=3",
    "lv_pmos":     "XM1 D G S S sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
    "empty":       "",
}

LOG_PREFIX = "2026-01-01 00:00:00 +0000: Memory Usage (1000K) : "
LOG_HEADER = "# Logfile created on 2026-01-01 00:00:00 +0000 by logger.rb/v1.5.3"

EXTRACTED = {
    "plain":        ".SUBCKT nmos_tub D S G\nM$1 S G D S sg13_hv_nmos L=0.6u W=5u\n.ENDS nmos_tub\n",
    "continued":    ".SUBCKT stack_n4 SNK n12 n23\n+ n34 EL\n+ G1\nM$1 SNK G1 n12 SNK sg13_hv_nmos\n"
                    "+ L=0.6u W=10u\n.ENDS stack_n4\n",
    "other_cell":   ".SUBCKT nmos_tub_x D S G\n.ENDS nmos_tub_x\n",
    "empty":        "",
}


def write_netlist(path, case, cell="nmos_tub"):
    body = [NETLISTS[case]] if NETLISTS[case] else []
    Path(path).write_text("\n".join([f".subckt {cell} D G S GND", *body, ".ends", ".end"]) + "\n")
    return Path(path)


def write_log(path, *messages, header=True, raw=()):
    lines = ([LOG_HEADER] if header else []) + [LOG_PREFIX + message for message in messages] + list(raw)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_empty_layout(path, cell):
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.create_cell(cell)
    layout.write(str(path))
    return Path(path)


# ============================================================================
# Stand-in kit
# ============================================================================

# The stand-in takes the options of the kit's run_lvs.py and writes what a
# run leaves behind, so each outcome can be made without klayout.
STAND_IN = textwrap.dedent('''\
    import sys, time
    from pathlib import Path

    options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
    folder = Path(options["run_dir"])
    stem = Path(options["layout"]).name.split(".")[0]
    cell = options["topcell"]

    def log(*messages):
        lines = [HEADER] + [PREFIX + message for message in messages]
        (folder / f"{stem}.log").write_text("\\n".join(lines) + "\\n")

    def extracted(pins):
        (folder / f"{stem}_extracted.cir").write_text(f".SUBCKT {cell} {pins}\\n.ENDS {cell}\\n")

    OUTCOME
    ''')

OUTCOMES = {
    "match":      'log("Starting", "INFO : Congratulations! Netlists match."); extracted("D S G")',
    "mismatch":   'log("Starting", "ERROR : Netlists don\'t match")',
    "silent":     'log("Starting", "LVS Total Run time 1.0 seconds")',
    "no_log":     'pass',
    "exit":       'sys.exit(3)',
    "sleep":      'time.sleep(600)',
    "no_netlist": 'log("Starting", "INFO : Congratulations! Netlists match.")',
}


def stand_in_kit(root, outcome):
    """PDK root whose run_lvs.py ends with the given outcome."""
    folder = Path(root) / KIT_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    script = (STAND_IN.replace("HEADER", repr(LOG_HEADER)).replace("PREFIX", repr(LOG_PREFIX))
              .replace("OUTCOME", OUTCOMES[outcome]))
    (folder / "run_lvs.py").write_text(script)
    return Path(root)
