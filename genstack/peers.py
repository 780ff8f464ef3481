# ----------------------------------------------------------------------------
# peers.py    genstack devices against the kit's SG13_dev PCells
# ----------------------------------------------------------------------------

import argparse
import datetime
import json
import os
import re
import shutil
import statistics
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import devices, tech, views

ROOT        = Path(__file__).resolve().parents[1]
KIT_SCRIPT  = ROOT / "benches/peers/kit_pcells.py"
MISSES      = ROOT / "benches/peers/misses.txt"
KIT_KLAYOUT = Path("ihp-sg13g2/libs.tech/klayout")
KIT_LVS     = KIT_KLAYOUT / "tech/lvs/run_lvs.py"
KIT_LIBRARY = KIT_KLAYOUT / "python/sg13g2_pycell_lib"
KIT_NGSPICE = Path("ihp-sg13g2/libs.tech/ngspice")
KIT_MODELS  = KIT_NGSPICE / "models/cornerRES.lib"

TOLERANCE   = 0.01          # relative, on every extracted figure
REPEATS     = 3             # draws per device, the median is kept
ROW_GAP     = 10000         # nm between devices in the extraction layout
RUN_TIMEOUT = 900           # s for one klayout run
IMPLICIT    = "*"           # every label joins the shapes that carry it
RES_CORNER  = "res_typ"
RES_VOLTS   = 1.0           # across each resistor, its bulk on the higher end
RES_TEMP    = 27            # degC

RESISTOR = "rppd"
FIGURES  = ("W", "L", "AS", "AD", "PS", "PD")
VERDICTS = FIGURES + ("model", "fingers", "footprint", "refused")
RES_PARAMETERS = ("w", "l", "ps", "b")
RES_FIGURES    = RES_PARAMETERS + ("R",)
RES_VERDICTS   = RES_FIGURES + ("model", "devices", "footprint", "refused")
KIT_CELLS = {"nmos": "nmosHV", "pmos": "pmosHV", RESISTOR: "rppd"}
DRAW = {"nmos": devices.hv_nmos, "pmos": devices.hv_pmos}
MODELS = devices.MODELS
FOOTPRINT_LAYERS = (tech.ACTIV, tech.GATPOLY, tech.CONT, tech.NSD, tech.PSD, tech.THICKGATEOX, tech.METAL1)
RES_FOOTPRINT_LAYERS = (tech.GATPOLY, tech.POLYRES, tech.CONT, tech.PSD, tech.SALBLOCK, tech.EXTBLOCK, tech.METAL1)
DRAWN_LAYERS = (tech.ACTIV, tech.GATPOLY, tech.CONT, tech.METAL1, tech.THICKGATEOX)
KIT_LAYERS = {"nmos": DRAWN_LAYERS, "pmos": DRAWN_LAYERS + (tech.PSD, tech.NWELL),
              RESISTOR: (tech.GATPOLY, tech.POLYRES, tech.CONT, tech.METAL1, tech.PSD, tech.SALBLOCK, tech.EXTBLOCK)}

# Size table (nm)
FINGER_WIDTHS = (300, 1000, 5000, 10000)
LENGTHS       = {"nmos": (450, 600, 1000, 2000), "pmos": (400, 500, 1000, 2000)}
FINGER_COUNTS = (1, 2, 4)
STACK_SIZES   = (("nmos", 10000, 600, 20), ("pmos", 10000, 500, 40))
RES_WIDTHS    = (500, 1000, 2000)
RES_LENGTHS   = (5000, 20000, 100000)
RES_FOLDED    = ((500, 20000, 1, 180), (500, 48000, 19, 400), (500, 20000, 3, 180))   # w, l, bends, space


class PeerError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    kind: str
    finger: int      # finger width, nm
    length: int
    fingers: int

    @property
    def key(self):
        return f"{self.kind}_w{self.finger}_l{self.length}_f{self.fingers}"

    @property
    def width(self):
        return self.finger * self.fingers

    def kit_parameters(self):
        return {"w": micro(self.width), "l": micro(self.length), "ng": str(self.fingers)}

    def draw(self):
        return DRAW[self.kind](self.width, self.length, self.fingers)


@dataclass(frozen=True)
class ResistorSize:
    width: int
    length: int      # of each stripe
    bends: int = 0
    space: int = tech.GAT_B

    kind = RESISTOR

    @property
    def key(self):
        return f"{RESISTOR}_w{self.width}_l{self.length}_b{self.bends}" + (f"_s{self.space}" if self.bends else "")

    def kit_parameters(self):
        return {"w": micro(self.width), "l": micro(self.length), "b": str(self.bends), "ps": micro(self.space)}

    def draw(self):
        return devices.rppd(self.width, self.length, self.bends, self.space)


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict
    line: int


@dataclass
class Resistor:
    name: str
    ends: tuple
    bulk: str
    model: str
    values: dict
    line: int


@dataclass
class Extracted:
    model: str
    fingers: int
    lengths: list
    values: dict     # W, AS, AD, PS, PD summed over the fingers


@dataclass
class ExtractedResistor:
    model: str
    devices: int
    values: dict     # w, l, ps, b and m of the first device, R once measured


@dataclass
class Side:
    extracted: Extracted = None
    box: db.Box = None
    seconds: float = None


@dataclass
class Row:
    size: Size
    kit: Side
    ours: Side
    refused: str = None
    figures: dict = field(default_factory=dict)     # figure: (kit value, genstack value)
    failures: dict = field(default_factory=dict)    # figure: reason


def size_table():
    sizes = [Size(kind, finger, length, fingers)
             for kind in ("nmos", "pmos")
             for finger in FINGER_WIDTHS
             for length in LENGTHS[kind]
             for fingers in FINGER_COUNTS]
    sizes += [Size(*size) for size in STACK_SIZES]
    sizes += [ResistorSize(width, length) for width in RES_WIDTHS for length in RES_LENGTHS]
    return sizes + [ResistorSize(*size) for size in RES_FOLDED]


def kind_of(key):
    return key.split("_", 1)[0]


def micro(nm):
    return f"{nm / 1000:g}u"


# ============================================================================
# Extracted netlist
# ============================================================================

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def parse_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def read_lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PeerError(f"cannot read extracted netlist {path}: {error.strerror or error}")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PeerError(f"{path}:{number}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def parse_netlist(path):
    """The M and R lines of an extracted netlist; any other element or a garbled line is an error."""
    elements = []
    depth = 0
    seen_subckt = False
    for number, line in read_lines(path):
        tokens = line.split()
        head = tokens[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if depth or len(tokens) < 2:
                raise PeerError(f"{where}: unexpected .SUBCKT line")
            depth, seen_subckt = 1, True
        elif head == ".ends":
            if not depth:
                raise PeerError(f"{where}: .ENDS without .SUBCKT")
            depth = 0
        elif head == ".end" and not depth:
            continue
        elif head.startswith("m") and depth:
            elements.append(parse_mos(tokens, where, number))
        elif head.startswith("r") and depth:
            elements.append(parse_resistor(tokens, where, number))
        else:
            raise PeerError(f"{where}: line not understood: {line[:60]}")
    if not seen_subckt or depth:
        raise PeerError(f"{path}: no complete .SUBCKT block")
    return elements


def parse_parameters(tokens, where):
    values = {}
    for token in tokens:
        key, equals, text = token.partition("=")
        value = parse_value(text) if equals else None
        if value is None:
            raise PeerError(f"{where}: parameter {token!r} is not NAME=NUMBER")
        values[key] = value
    return values


def unescape(net):
    return net.replace("\\", "")


def parse_mos(tokens, where, number):
    if len(tokens) < 6 or any("=" in token for token in tokens[:6]):
        raise PeerError(f"{where}: MOS line needs four nets and a model")

    # The kit's writer gives the nets in KLayout's terminal order S G D B,
    # not in the SPICE order D G S B, and AS belongs to the first net.
    name, source, gate, drain, bulk, model = tokens[:6]
    values = {key.upper(): value for key, value in parse_parameters(tokens[6:], where).items()}
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise PeerError(f"{where}: {name} lacks {', '.join(missing)}")
    return Finger(name, unescape(drain), unescape(gate), unescape(source), unescape(bulk), model, values, number)


def parse_resistor(tokens, where, number):
    if len(tokens) < 5 or any("=" in token for token in tokens[:5]):
        raise PeerError(f"{where}: resistor line needs three nets and a model")
    name, first, second, bulk, model = tokens[:5]
    values = {key.lower(): value for key, value in parse_parameters(tokens[5:], where).items()}
    missing = [parameter for parameter in RES_PARAMETERS if parameter not in values]
    if missing:
        raise PeerError(f"{where}: {name} lacks {', '.join(missing)}")
    values.setdefault("m", 1.0)
    return Resistor(name, (unescape(first), unescape(second)), unescape(bulk), model, values, number)


def terminal_of(net):
    key, _, terminal = net.rpartition("_")
    return (key, terminal) if key and terminal in ("S", "D") else (None, None)


def group_by_label(items, labels, read, pair, keys, side, path):
    """Items of an extraction grouped by the size label on both their ends.

    labels gives an item's two end nets and read turns a net into its size
    key and end; both ends must carry one key, with the two ends of pair.
    """
    found = {}
    for item in items:
        first, second = labels(item)
        (first_key, first_end), (second_key, second_end) = read(first), read(second)
        where = f"{path}:{item.line}: {item.name}"
        if first_key is None and second_key is None:
            raise PeerError(f"{where} is tied to no device label ({first}, {second})")
        if first_key != second_key or {first_end, second_end} != pair:
            raise PeerError(f"{where} joins {first} to {second}")
        if first_key not in keys:
            raise PeerError(f"{where} carries label {first_key}, which is not among the sizes of this run")
        found.setdefault(first_key, []).append(item)

    missing = [key for key in keys if key not in found]
    if missing:
        raise PeerError(f"{side} extraction {path} lacks device {', '.join(missing)}")
    return found


def one_model(members, key, side):
    models = {member.model for member in members}
    if len(models) > 1:
        raise PeerError(f"{side} device {key} extracts as {', '.join(sorted(models))}")
    return models.pop()


def gather(fingers, keys, side, path):
    """Join the fingers of each device by its S and D labels and sum them."""
    found = group_by_label(fingers, lambda finger: (finger.drain, finger.source), terminal_of, {"S", "D"},
                           keys, side, path)

    result = {}
    for key, members in found.items():
        model = one_model(members, key, side)
        values = {"W": 0.0, "AS": 0.0, "AD": 0.0, "PS": 0.0, "PD": 0.0}
        for finger in members:
            values["W"] += finger.values["W"]
            for end, area, perimeter in ((finger.drain, "AD", "PD"), (finger.source, "AS", "PS")):
                ours = "AS" if end.endswith("_S") else "AD"
                values[ours] += finger.values[area]
                values["P" + ours[1]] += finger.values[perimeter]
        result[key] = Extracted(model, len(members), [finger.values["L"] for finger in members], values)
    return result


def end_of(net):
    key, _, end = net.rpartition("_")
    return (key, end) if key and end in ("PLUS", "MINUS") else (None, None)


def gather_resistors(resistors, keys, side, path):
    """Join each resistor to its size by its PLUS and MINUS labels."""
    found = group_by_label(resistors, lambda resistor: tuple(resistor.ends), end_of, {"PLUS", "MINUS"},
                           keys, side, path)

    result = {}
    for key, members in found.items():
        result[key] = ExtractedResistor(one_model(members, key, side), len(members), dict(members[0].values))
    return result


def read_extraction(path, keys, side):
    elements = parse_netlist(path)
    fingers = [element for element in elements if isinstance(element, Finger)]
    resistors = [element for element in elements if isinstance(element, Resistor)]
    mos_keys = [key for key in keys if kind_of(key) != RESISTOR]
    resistor_keys = [key for key in keys if kind_of(key) == RESISTOR]
    result = gather(fingers, mos_keys, side, path)
    result.update(gather_resistors(resistors, resistor_keys, side, path))
    return result


# ============================================================================
# Comparison
# ============================================================================

def within(kit, ours, tolerance=TOLERANCE):
    if kit == 0:
        return ours == 0
    return abs(ours - kit) <= tolerance * abs(kit) * (1 + 1e-9)


def deviation(kit, ours):
    return (ours - kit) / kit * 100 if kit else float("inf")


def area(box):
    return box.width() * box.height() / 1e6


def compare(row):
    """Fill the row's figures and failures from its two sides."""
    if row.size.kind == RESISTOR:
        return compare_resistor(row)
    kit, ours = row.kit.extracted, row.ours.extracted
    size = row.size

    # the kit is the reference, so a fault in it stops the run
    if kit.fingers != size.fingers:
        raise PeerError(f"kit device {size.key} extracts as {kit.fingers} fingers, not {size.fingers}")
    if any(not within(kit.lengths[0], length, 1e-9) for length in kit.lengths):
        raise PeerError(f"kit device {size.key} has unequal L on its fingers")
    if kit.model != MODELS[size.kind]:
        raise PeerError(f"kit device {size.key} extracts as {kit.model}, not {MODELS[size.kind]}")
    if row.refused:
        row.failures["refused"] = row.refused
        row.figures = {"L": (kit.lengths[0], None)}
        row.figures.update({figure: (kit.values[figure], None) for figure in ("W", "AS", "AD", "PS", "PD")})
        return row

    if ours.model != kit.model:
        row.failures["model"] = f"extracts as {ours.model}, the kit as {kit.model}"
    if ours.fingers != kit.fingers:
        row.failures["fingers"] = f"{ours.fingers} fingers extracted, the kit has {kit.fingers}"

    # L farthest from the kit's
    kit_length = kit.lengths[0]
    our_length = max(ours.lengths, key=lambda length: abs(length - kit_length))
    pairs = {"L": (kit_length, our_length)}
    pairs.update({figure: (kit.values[figure], ours.values[figure]) for figure in ("W", "AS", "AD", "PS", "PD")})
    for figure in FIGURES:
        kit_value, our_value = pairs[figure]
        row.figures[figure] = (kit_value, our_value)
        if not within(kit_value, our_value):
            row.failures[figure] = f"{figure} {deviation(kit_value, our_value):+.2f} % from the kit"

    compare_footprint(row)
    return row


def compare_footprint(row):
    if area(row.ours.box) > area(row.kit.box):
        row.failures["footprint"] = (f"box {area(row.ours.box):.3f} um2 against the kit's "
                                     f"{area(row.kit.box):.3f} um2")


def compare_resistor(row):
    kit, ours = row.kit.extracted, row.ours.extracted
    size = row.size

    # the kit is the reference, so a fault in it stops the run
    if kit.devices != 1:
        raise PeerError(f"kit device {size.key} extracts as {kit.devices} devices, not 1")
    if kit.model != devices.RPPD_MODEL:
        raise PeerError(f"kit device {size.key} extracts as {kit.model}, not {devices.RPPD_MODEL}")
    if kit.values["b"] != size.bends or not within(size.width * 1e-9, kit.values["w"], 1e-9):
        raise PeerError(f"kit device {size.key} extracts with w={kit.values['w']:g} and b={kit.values['b']:g}")
    for side, extracted in (("kit", kit), ("genstack", ours)):
        if extracted is not None and "R" not in extracted.values:
            raise PeerError(f"{side} device {size.key} has no measured resistance")
    if row.refused:
        row.failures["refused"] = row.refused
        row.figures = {figure: (kit.values[figure], None) for figure in RES_FIGURES}
        return row

    if ours.model != kit.model:
        row.failures["model"] = f"extracts as {ours.model}, the kit as {kit.model}"
    if ours.devices != 1:
        row.failures["devices"] = f"{ours.devices} devices extracted, the kit has 1"
    for figure in RES_FIGURES:
        kit_value, our_value = kit.values[figure], ours.values[figure]
        row.figures[figure] = (kit_value, our_value)
        if not within(kit_value, our_value):
            row.failures[figure] = f"{figure} {deviation(kit_value, our_value):+.2f} % from the kit"
    compare_footprint(row)
    return row


# ============================================================================
# Listed misses
# ============================================================================

def read_misses(path, keys):
    """Listed misses as {(size key, figure): reason}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PeerError(f"cannot read miss list {path}: {error.strerror or error}")
    misses = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split(None, 2)
        where = f"{path}:{number}"
        if len(fields) < 3:
            raise PeerError(f"{where}: a miss needs a size key, a figure and a reason")
        key, figure, reason = fields
        if key not in keys:
            raise PeerError(f"{where}: size {key} is not in the size table")
        verdicts = RES_VERDICTS if kind_of(key) == RESISTOR else VERDICTS
        if figure not in verdicts:
            raise PeerError(f"{where}: figure {figure} is not one of {', '.join(verdicts)}")
        if (key, figure) in misses:
            raise PeerError(f"{where}: {key} {figure} is listed twice")
        misses[(key, figure)] = reason
    return misses


def judge(rows, misses):
    """Problems that fail the run: unlisted failures and listed misses that now pass."""
    problems = []
    run_keys = {row.size.key for row in rows}
    for row in rows:
        for figure, reason in row.failures.items():
            if (row.size.key, figure) not in misses:
                problems.append(f"{row.size.key} {figure} fails and is not listed: {reason}")
    for (key, figure) in sorted(misses):
        row = next((row for row in rows if row.size.key == key), None)
        if key in run_keys and figure not in row.failures:
            problems.append(f"{key} {figure} is listed as a miss but passes; take it off the miss list")
    return problems


# ============================================================================
# Drawing
# ============================================================================

def footprint(layout, cell, kind=None):
    box = db.Box()
    for layer in RES_FOOTPRINT_LAYERS if kind == RESISTOR else FOOTPRINT_LAYERS:
        index = layout.find_layer(*layer)
        if index is not None:
            box += cell.bbox_per_layer(index)
    return box


def check_drawn(layout, cell, layers, side):
    empty = []
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None or cell.bbox_per_layer(index).empty():
            empty.append(tech.LAYER_NAMES[layer])
    if empty:
        raise PeerError(f"{side} cell {cell.name} has no {', '.join(empty)}")


def add_label(layout, top, text, box, shift):
    centre = box.center()
    top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(db.Text(text, centre.x + shift[0], centre.y + shift[1]))


def stack_rows(top, cells):
    """Place cells one above the other, ROW_GAP apart; returns the shift of each."""
    shifts = []
    y = 0
    for cell in cells:
        box = cell.bbox()
        shift = (-box.left, y - box.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(*shift)))
        shifts.append(shift)
        y += box.height() + ROW_GAP
    return shifts


def write_kit_layout(gds_path, sizes, out_path, top_name="peers_kit"):
    """Place the kit's cells apart and label their Metal1 columns; returns each footprint."""
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise PeerError(f"cannot read kit GDS {gds_path}: {error}")
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise PeerError(f"kit GDS {gds_path} has a database unit of {layout.dbu} um")

    cells = []
    for size in sizes:
        if not layout.has_cell(size.key):
            raise PeerError(f"kit GDS {gds_path} has no cell {size.key}")
        cells.append(layout.cell(size.key))
        check_drawn(layout, cells[-1], KIT_LAYERS[size.kind], "kit")
    boxes = {size.key: footprint(layout, cell, size.kind) for size, cell in zip(sizes, cells)}

    # The PCell pins its first column S and its second D; the columns beyond
    # alternate the same way, as a wired device would join them.
    top = layout.create_cell(top_name)
    metal = layout.layer(*tech.METAL1)
    for size, cell, shift in zip(sizes, cells, stack_rows(top, cells)):
        pieces = db.Region(cell.begin_shapes_rec(metal)).merged().each()
        if size.kind == RESISTOR:
            heads = sorted(pieces, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
            if len(heads) != 2:
                raise PeerError(f"kit cell {size.key} has {len(heads)} Metal1 shapes, not two heads")
            for end, piece in zip(("PLUS", "MINUS"), heads):
                add_label(layout, top, f"{size.key}_{end}", piece.bbox(), shift)
            continue
        columns = sorted(pieces, key=lambda polygon: polygon.bbox().left)
        for index, column in enumerate(columns):
            add_label(layout, top, f"{size.key}_{'SD'[index % 2]}", column.bbox(), shift)
    layout.write(str(out_path))
    return boxes


def draw_ours(size):
    """genstack's device drawn REPEATS times; the median time, or the reason it was refused."""
    elapsed = []
    for _ in range(REPEATS):
        start = time.perf_counter()
        try:
            device = size.draw()
        except ValueError as error:
            return None, None, None, str(error)
        layout, cell = views.layout_of(device.art, size.key)
        elapsed.append(time.perf_counter() - start)
    return device, layout, cell, statistics.median(elapsed)


def write_our_layout(drawn, out_path, top_name="peers_genstack"):
    """genstack's devices placed apart with S, D and G or PLUS and MINUS labels; returns each footprint."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    boxes = {}
    cells = []
    for size, device, own_layout, own_cell in drawn:
        boxes[size.key] = footprint(own_layout, own_cell, size.kind)
        cell = layout.create_cell(size.key)
        cell.copy_tree(own_cell)
        if size.kind == "pmos":
            # genstack.wells draws the real well; a plain one is enough to extract
            cell.shapes(layout.layer(*tech.NWELL)).insert(device.activ.enlarged(tech.NW_C1, tech.NW_C1))
        cells.append(cell)

    top = layout.create_cell(top_name)
    for (size, device, _, _), shift in zip(drawn, stack_rows(top, cells)):
        if size.kind == RESISTOR:
            add_label(layout, top, f"{size.key}_PLUS", device.plus, shift)
            add_label(layout, top, f"{size.key}_MINUS", device.minus, shift)
            continue
        add_label(layout, top, f"{size.key}_S", device.source_bar, shift)
        for strip in device.drain_strips:
            add_label(layout, top, f"{size.key}_D", strip, shift)
        add_label(layout, top, f"{size.key}_G", device.gate_bar, shift)
    layout.write(str(out_path))
    return boxes


# ============================================================================
# Tools and runs
# ============================================================================

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PeerError("PDK_ROOT is not set")
    root = Path(root)
    for needed in (KIT_LVS, KIT_LIBRARY / "ihp/nmosHV_code.py", KIT_LIBRARY / "ihp/pmosHV_code.py",
                   KIT_LIBRARY / "ihp/rppd_code.py", KIT_NGSPICE / ".spiceinit", KIT_MODELS):
        if not (root / needed).is_file():
            raise PeerError(f"the kit file $PDK_ROOT/{needed} is missing")
    return root


def require_tools(resistors=False):
    for tool in ("klayout", "git") + (("ngspice",) if resistors else ()):
        if shutil.which(tool) is None:
            raise PeerError(f"{tool} is not on PATH")


def command_output(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=RUN_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PeerError(f"{what} did not run: {error}")
    if result.returncode:
        raise PeerError(f"{what} failed: {result.stderr.strip() or result.stdout.strip()}")
    return result.stdout.strip()


def klayout_version():
    text = command_output(["klayout", "-v"], "klayout -v")
    if not text.startswith("KLayout "):
        raise PeerError(f"klayout -v printed {text!r}")
    return text.split()[1]


def provenance():
    commit = command_output(["git", "rev-parse", "--short", "HEAD"], "git rev-parse")
    dirty = command_output(["git", "status", "--porcelain"], "git status")
    return commit + (" with local changes" if dirty else "")


def start(command, log_path, env=None):
    log = open(log_path, "w")
    try:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=env, start_new_session=True)
    except OSError as error:
        raise PeerError(f"{command[0]} did not start: {error}")
    finally:
        log.close()
    return process


def stop(process):
    if process.poll() is None:
        os.killpg(process.pid, 9)
        process.wait()


def finish(process, what, log_path):
    try:
        code = process.wait(timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        stop(process)
        raise PeerError(f"{what} ran past {RUN_TIMEOUT} s; log in {log_path}")
    if code:
        tail = Path(log_path).read_text().strip().splitlines()[-5:]
        raise PeerError(f"{what} exited with {code}; log in {log_path}: " + " | ".join(tail))


def draw_kit(sizes, run_dir, pdk):
    """Draw every size with the kit's PCells in klayout; returns the GDS and the draw times."""
    specs = [{"name": size.key, "cell": KIT_CELLS[size.kind], **size.kit_parameters()} for size in sizes]
    sizes_path = run_dir / "kit_sizes.json"
    gds_path = run_dir / "kit_pcells.gds"
    times_path = run_dir / "kit_times.json"
    sizes_path.write_text(json.dumps(specs, indent=1) + "\n")
    for stale in (gds_path, times_path):
        stale.unlink(missing_ok=True)

    env = dict(os.environ, KLAYOUT_PATH=str(pdk / KIT_KLAYOUT))
    command = ["klayout", "-zz", "-r", str(KIT_SCRIPT), "-rd", f"sizes={sizes_path}",
               "-rd", f"gds={gds_path}", "-rd", f"times={times_path}"]
    log_path = run_dir / "kit_pcells.log"
    finish(start(command, log_path, env), "klayout with kit_pcells.py", log_path)

    try:
        times = json.loads(times_path.read_text())["times"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PeerError(f"kit draw times {times_path} are unreadable: {error!r}")
    missing = [size.key for size in sizes if not isinstance(times.get(size.key), (int, float))]
    if missing or not gds_path.is_file():
        raise PeerError(f"kit_pcells.py wrote no GDS or no time for {', '.join(missing) or 'the GDS'}")
    return gds_path, times


def start_extraction(gds_path, top, run_dir, pdk):
    """Start the kit's LVS deck in net-only mode on one GDS."""
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / f"{gds_path.stem}_extracted.cir"
    netlist.unlink(missing_ok=True)

    # Simplification is off because KLayout's parallel combination adds AS to
    # AS even where one finger has source and drain swapped.
    command = [sys.executable, str(pdk / KIT_LVS), f"--layout={gds_path}", f"--run_dir={run_dir}",
               f"--topcell={top}", "--run_mode=flat", "--net_only", "--no_simplify",
               f"--implicit_nets={IMPLICIT}"]
    log_path = run_dir / "run_lvs.log"
    return start(command, log_path), netlist, log_path


# ============================================================================
# Resistance
# ============================================================================

RESULT = re.compile(r"^r(\d+) = (\S+)$")
NGSPICE_ERROR = re.compile(r"\berror\b|\bfatal\b|unknown subckt|could not find", re.IGNORECASE)


def resistance_deck(resistors):
    """One deck that puts RES_VOLTS across every (key, values) resistor and prints its R."""
    lines = ["* rppd resistance of extracted devices", f".lib cornerRES.lib {RES_CORNER}", f".temp {RES_TEMP}"]
    for index, (_, values) in enumerate(resistors):
        settings = " ".join(f"{name}={values[name]:.12g}" for name in RES_PARAMETERS + ("m",))
        lines += [f"V{index} p{index} 0 {RES_VOLTS:g}", f"X{index} p{index} 0 p{index} {devices.RPPD_MODEL} {settings}"]
    lines += [".control", "op"]
    for index in range(len(resistors)):
        lines += [f"let r{index} = {RES_VOLTS:g} / -i(V{index})", f"print r{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_resistances(text, count, where):
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        index, value = int(match.group(1)), parse_value(match.group(2))
        if index >= count or index in found:
            raise PeerError(f"{where}: unexpected result line {line.strip()!r}")
        if value is None or not 0 < value < float("inf"):
            raise PeerError(f"{where}: resistance {match.group(2)!r} of device {index} is not a positive number")
        found[index] = value
    missing = [str(index) for index in range(count) if index not in found]
    if missing:
        raise PeerError(f"{where}: no resistance printed for device {', '.join(missing)}")
    return [found[index] for index in range(count)]


def measure_resistances(extracted, side, run_dir, pdk):
    """Set R of every extracted rppd of one side from an ngspice operating point."""
    resistors = [(key, device.values) for key, device in sorted(extracted.items()) if isinstance(device, ExtractedResistor)]
    if not resistors:
        return
    folder = run_dir / side / "resistance"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk / KIT_NGSPICE / ".spiceinit", folder / ".spiceinit")
    deck = folder / "resistance.sp"
    deck.write_text(resistance_deck(resistors))
    env = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PeerError(f"ngspice on {deck} did not run: {error}")
    text = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(text)
    if result.returncode:
        raise PeerError(f"ngspice on {deck} exited with {result.returncode}; log in {deck.with_suffix('.log')}")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise PeerError(f"ngspice on {deck} reported: {errors[0]}")
    for (key, values), ohms in zip(resistors, read_resistances(text, len(resistors), deck)):
        values["R"] = ohms


# ============================================================================
# Report
# ============================================================================

def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda items: "  ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule]) + "\n"


SCALES = {"W": 1e6, "L": 1e6, "AS": 1e12, "AD": 1e12, "PS": 1e6, "PD": 1e6}
RES_SCALES = {"w": 1e6, "l": 1e6, "ps": 1e6, "b": 1, "R": 1e-3}


def pair(figure, values, scales=SCALES):
    shown = lambda value: "-" if value is None else (f"{value:g}" if figure == "b" else f"{value * scales[figure]:.3f}")
    return " / ".join(shown(value) for value in values)


def box_text(box):
    return f"{box.width() / 1000:.2f} x {box.height() / 1000:.2f}"


def verdict(row, misses):
    if not row.failures:
        return "pass"
    listed = [figure for figure in row.failures if (row.size.key, figure) in misses]
    unlisted = [figure for figure in row.failures if figure not in listed]
    parts = []
    if listed:
        parts.append("miss: " + ", ".join(listed))
    if unlisted:
        parts.append("FAIL, not listed: " + ", ".join(unlisted))
    return "; ".join(parts)


def size_columns(size):
    if size.kind == RESISTOR:
        return [f"{size.width / 1000:g}", f"{size.length / 1000:g}", str(size.bends),
                f"{size.space / 1000:g}" if size.bends else "-"]
    return [size.kind, f"{size.finger / 1000:g}", f"{size.length / 1000:g}", str(size.fingers)]


METHOD = [
    """Every size of the table is drawn twice, by the kit's SG13_dev PCell (nmosHV
    or pmosHV) in ``klayout -zz`` with its parameters given as strings, and by
    ``genstack.devices.hv_nmos`` or ``hv_pmos``. W in the size columns is the finger
    width, and the total W is W times the fingers.""",

    """Both sides are extracted by the kit's KLayout LVS deck
    (``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py``), once per side
    for the whole table, in flat net-only mode with ``--no_simplify`` and
    ``--implicit_nets="{implicit}"``. The devices of one side are placed apart in one
    GDS. Each source and drain column carries a Metal1 label made of the size and
    the terminal, and the implicit nets join all shapes of one label into one net.
    The kit's columns are labelled from the left, source first, as its pins S and D
    are. genstack's sources are joined by their own bar, and each of its drain
    strips is labelled. The kit's gates stay unwired.""",

    """Simplification is left off, because KLayout's parallel combination adds AS to
    AS even where one finger has source and drain swapped, which mixes the two
    areas. Every finger therefore extracts as a device of its own on both sides.
    W, AS, AD, PS and PD are summed over the fingers, and each area and perimeter
    is counted at the labelled net that it touches. L must be equal on the kit's
    fingers, and genstack's L is the finger value farthest from the kit's.
    genstack's PMOS is extracted inside a plain NWell 0.62 µm (NW.c1) beyond its
    Activ, because its real well is drawn by ``genstack.wells``.""",

    """The footprint is the bounding box of the drawing layers Activ, GatPoly, Cont,
    nSD, pSD, ThickGateOx and Metal1. NWell is left out, because pmosHV carries its
    own and genstack's comes from ``genstack.wells``. Pin and text layers,
    HeatTrans, Substrate and every metal above Metal1 are left out as well. Note
    that the kit's box holds a device with unwired fingers, while genstack's holds
    its gate bar and source bar too. pmosHV widens its ThickGateOx to the extent of
    its own NWell, 0.62 µm beyond the Activ, and that box is compared as drawn.""",

    """A size passes when W, L, AS, AD, PS and PD of genstack are each within 1 % of
    the kit's and genstack's box has no larger area than the kit's. A size that
    genstack refuses fails with the refusal as its reason. Every failure is listed
    with its reason in ``benches/peers/misses.txt``, and the run fails on a failure
    that is not listed and on a listed miss that passes.""",

    """The draw time is the median of {repeats} draws of one device, each into a new
    layout. For the kit it is the PCell call in klayout, and for genstack it is
    ``hv_nmos``, ``hv_pmos`` or ``rppd`` with ``genstack.views.layout_of`` in
    Python.""",
]

RES_METHOD = [
    """Every rppd size is drawn by the kit's PCell rppd with w, l, b and ps given as
    strings, and by ``genstack.devices.rppd``. L is the length of one stripe and
    the bends are the poly bends b between stripes, as in the PCell. The space is
    the poly space ps between stripes, and it is left at 0.18 µm for an unbent
    size. genstack needs a space of 0.4 µm for two bends or more, because a bend
    row beside a head must keep its SalBlock 0.2 µm from the head's poly and
    contact (Sal.d, Sal.e). The PCell moves its heads out past the bend rows
    instead.""",

    """The resistors share the two extraction runs of the MOS devices. Each head
    carries a Metal1 label made of the size and PLUS or MINUS. The kit's heads are
    labelled from the bottom, PLUS first, and genstack's PLUS is the head of its
    first stripe. The deck reports w, l, ps and b. For a bent resistor it takes l
    as the inner side of an end stripe plus w, so l reads longer than the stripe
    on both sides.""",

    """The deck gives no resistance, so R is the resistance that the kit's ngspice
    model gives for the extracted w, l, ps, b and m (``rppd`` from
    ``cornerRES.lib``, corner {corner}, {temp} °C). It is {volts:g} V divided by
    the current at that voltage, with the bulk on the higher end, in one ngspice
    operating point for each side.""",

    """The footprint is the bounding box of GatPoly, PolyRes, Cont, pSD, SalBlock,
    EXTBlock and Metal1. The PCell also draws HeatRes, a Metal1 pin and a TEXT
    label, which are left out, and genstack draws no HeatRes and no pin. Neither
    side has an NWell, because each resistor of the ladder gets its own from its
    cell.""",

    """A size passes when w, l, ps, b and R of genstack are each within 1 % of the
    kit's, genstack extracts as exactly one device, and its box has no larger area
    than the kit's. Refusals and misses are handled as for the MOS devices.""",
]


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 80, break_on_hyphens=False, break_long_words=False) + "\n"


FOOTPRINT_HEADER = ["kit box (µm)", "kit area (µm²)", "genstack box (µm)", "genstack area (µm²)",
                    "kit draw (ms)", "genstack draw (ms)", "verdict"]


def result_tables(rows, misses, size_header, figure_header, figures, scales, figure_text, footprint_text):
    lines = [paragraph(figure_text)]
    body = [size_columns(row.size) + [pair(figure, row.figures[figure], scales) if figure in row.figures else "-"
                                      for figure in figures] for row in rows]
    lines.append(table(size_header + figure_header, body))

    lines.append(paragraph(footprint_text))
    body = [size_columns(row.size) + footprint_columns(row, misses) for row in rows]
    lines.append(table(size_header + FOOTPRINT_HEADER, body))
    return lines


def mos_tables(rows, misses):
    return result_tables(
        rows, misses,
        size_header=["kind", "W (µm)", "L (µm)", "fingers"],
        figure_header=["total W (µm)", "extracted L (µm)", "AS (µm²)", "AD (µm²)", "PS (µm)", "PD (µm)"],
        figures=FIGURES, scales=SCALES,
        figure_text="The extracted figures are listed below as kit / genstack.",
        footprint_text="The footprints and draw times are listed below. Each box is given as width x height.")


def resistor_tables(rows, misses):
    return result_tables(
        rows, misses,
        size_header=["W (µm)", "L (µm)", "bends", "space (µm)"],
        figure_header=["w (µm)", "l (µm)", "ps (µm)", "b", "R (kΩ)"],
        figures=RES_FIGURES, scales=RES_SCALES,
        figure_text="The extracted figures are listed below as kit / genstack. W, L, bends and space are the "
                    "sizes that both sides were asked for.",
        footprint_text="The footprints and draw times of the resistors are listed below. Each box is given as "
                       "width x height.")


def footprint_columns(row, misses):
    ours = row.ours
    return [box_text(row.kit.box), f"{area(row.kit.box):.3f}",
            box_text(ours.box) if ours.box else "-", f"{area(ours.box):.3f}" if ours.box else "-",
            f"{row.kit.seconds * 1000:.2f}", f"{ours.seconds * 1000:.2f}" if ours.seconds is not None else "-",
            verdict(row, misses)]


def report(rows, misses, problems, facts):
    failed = sum(bool(row.failures) for row in rows)
    listed = sum(bool(row.failures) and not any((row.size.key, figure) not in misses for figure in row.failures)
                 for row in rows)
    mos_rows = [row for row in rows if row.size.kind != RESISTOR]
    resistor_rows = [row for row in rows if row.size.kind == RESISTOR]
    rule = "   " + "-" * 76
    lines = ["..", rule, "   peers.rst    genstack devices against the kit's SG13_dev PCells", rule, "",
             "=" * 15, "Peer Comparison", "=" * 15, ""]
    lines.append(paragraph(f"This file is generated by ``{facts['command']}`` (``make peers``). It was made on "
                           f"{facts['date']} with KLayout {facts['klayout']}, from commit {facts['commit']}."))

    lines += ["1 Method", "=" * 8, "", "1.1 hv MOS", "-" * 10, ""]
    for text in METHOD:
        lines.append(paragraph(text.format(implicit=IMPLICIT, repeats=REPEATS)))
    lines += ["1.2 rppd", "-" * 8, ""]
    for text in RES_METHOD:
        lines.append(paragraph(text.format(corner=RES_CORNER, temp=RES_TEMP, volts=RES_VOLTS)))

    lines += ["2 Results", "=" * 9, ""]
    if failed:
        lines.append(paragraph(f"Of {len(rows)} sizes, {len(rows) - failed} pass and {failed} fail. Of the "
                               f"failing sizes, {listed} fail only on listed misses."))
    else:
        lines.append(paragraph(f"All {len(rows)} sizes pass."))
    if mos_rows:
        lines += ["2.1 hv MOS", "-" * 10, ""] + mos_tables(mos_rows, misses)
    if resistor_rows:
        lines += ["2.2 rppd", "-" * 8, ""] + resistor_tables(resistor_rows, misses)

    lines += ["3 Misses", "=" * 8, ""]
    failing = [(row, figure, reason) for row in rows for figure, reason in row.failures.items()]
    if failing:
        lines.append(paragraph("The sizes where genstack loses are listed below with the measured reason."))
        body = [[row.size.key, figure, reason, "listed" if (row.size.key, figure) in misses else "NOT LISTED"]
                for row, figure, reason in failing]
        lines.append(table(["size", "figure", "reason", "miss list"], body))
    else:
        lines.append(paragraph("genstack loses on no size of the table, so the miss list is empty."))
    if problems:
        lines.append(paragraph("The run failed on the problems below."))
        lines += [f"* {problem}" for problem in problems] + [""]
    return "\n".join(lines)


# ============================================================================
# Command
# ============================================================================

def select(text):
    sizes = size_table()
    if not text:
        return sizes
    by_key = {size.key: size for size in sizes}
    keys = [key.strip() for key in text.split(",") if key.strip()]
    unknown = [key for key in keys if key not in by_key]
    if unknown or not keys:
        raise PeerError(f"--sizes names no size of the table: {', '.join(unknown) or text!r}")
    if len(set(keys)) != len(keys):
        raise PeerError("--sizes names a size twice")
    return [by_key[key] for key in keys]


def run(sizes, run_dir, misses_path):
    require_tools(resistors=any(size.kind == RESISTOR for size in sizes))
    pdk = kit_root()
    if not KIT_SCRIPT.is_file():
        raise PeerError(f"{KIT_SCRIPT} is missing")
    misses = read_misses(misses_path, {size.key for size in size_table()})
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    facts = {"klayout": klayout_version(), "commit": provenance(), "date": datetime.date.today().isoformat()}

    # draw both sides
    kit_gds, kit_times = draw_kit(sizes, run_dir, pdk)
    rows, drawn = [], []
    for size in sizes:
        mos, layout, cell, outcome = draw_ours(size)
        row = Row(size, Side(seconds=kit_times[size.key]), Side())
        if mos is None:
            row.refused = f"refused: {outcome}"
        else:
            row.ours.seconds = outcome
            drawn.append((size, mos, layout, cell))
        rows.append(row)

    # extract both sides at once
    kit_path = run_dir / "kit" / "kit_devices.gds"
    our_path = run_dir / "genstack" / "genstack_devices.gds"
    kit_path.parent.mkdir(exist_ok=True)
    our_path.parent.mkdir(exist_ok=True)
    kit_boxes = write_kit_layout(kit_gds, sizes, kit_path)
    runs = [("kit", sizes, start_extraction(kit_path, "peers_kit", kit_path.parent, pdk))]
    if drawn:
        our_boxes = write_our_layout(drawn, our_path)
        runs.append(("genstack", [item[0] for item in drawn],
                     start_extraction(our_path, "peers_genstack", our_path.parent, pdk)))
    extracted = {}
    try:
        for side, side_sizes, (process, netlist, log_path) in runs:
            finish(process, f"{side} extraction", log_path)
            extracted[side] = read_extraction(netlist, [size.key for size in side_sizes], side)
    finally:
        for _, _, (process, _, _) in runs:
            stop(process)

    # resistance from the kit's model
    for side, devices_of_side in extracted.items():
        measure_resistances(devices_of_side, side, run_dir, pdk)

    # compare
    for row in rows:
        row.kit.extracted = extracted["kit"][row.size.key]
        row.kit.box = kit_boxes[row.size.key]
        if not row.refused:
            row.ours.extracted = extracted["genstack"][row.size.key]
            row.ours.box = our_boxes[row.size.key]
        compare(row)
    return rows, misses, facts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m genstack.peers",
                                     description="Compare genstack's devices with the kit's SG13_dev PCells.")
    parser.add_argument("--out", required=True, help="reStructuredText report to write")
    parser.add_argument("--run-dir", default="build/peers", help="folder for the drawn and extracted files")
    parser.add_argument("--sizes", help="comma-separated size keys to run instead of the whole table")
    parser.add_argument("--misses", default=str(MISSES), help="list of known misses")
    args = parser.parse_args(argv)

    started = time.perf_counter()
    try:
        sizes = select(args.sizes)
        rows, misses, facts = run(sizes, args.run_dir, args.misses)
    except PeerError as error:
        print(f"peers: error: {error}", file=sys.stderr)
        return 2

    problems = judge(rows, misses)
    out = Path(args.out)
    shown = out.resolve()
    if shown.is_relative_to(ROOT):
        shown = shown.relative_to(ROOT)
    facts["command"] = f"python3 -m genstack.peers --out {shown}"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(rows, misses, problems, facts))

    for row in rows:
        print(f"peers {row.size.key} {verdict(row, misses)}")
    for problem in problems:
        print(f"peers: {problem}", file=sys.stderr)
    failed = sum(bool(row.failures) for row in rows)
    print(f"peers: {len(rows) - failed} pass, {failed} fail, {len(problems)} problems, "
          f"{time.perf_counter() - started:.1f} s; report in {out}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
