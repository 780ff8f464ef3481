# ----------------------------------------------------------------------------
# stress.py    device terminal and well voltages of a run
# ----------------------------------------------------------------------------

import math
import mmap
import os
import re
import sys
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path
from typing import NamedTuple

import numpy as np

from genstack.netlist import NetlistError, decode, logical_lines

KIT          = "ihp-sg13g2"
KIT_MODELS   = Path("libs.tech") / "ngspice" / "models"
GROUND       = ("0", "gnd")     # ngspice grounds gnd at every level, ports too
CHUNK_VALUES = 4_000_000        # values of one block of points held at once


class Leaf(NamedTuple):
    ports: tuple
    stressed: bool
    wells: tuple


# Leaf devices, the kit's and plain D and M lines
MOS      = Leaf(("d", "g", "s", "b"), True, ("b",))
RESISTOR = Leaf(("1", "2", "bn"), True, ())
DIODE    = Leaf(("a", "c"), True, ())
LEAVES = {
    "sg13_hv_nmos": MOS,
    "sg13_hv_pmos": MOS,
    "sg13_lv_nmos": MOS,
    "sg13_lv_pmos": MOS,
    "rppd":         RESISTOR,
    "rhigh":        RESISTOR,
    "rsil":         RESISTOR,
    "isolbox":      Leaf(("isosub", "nwell", "bn"), False, ("isosub", "nwell")),
    "ddnwpsub":     Leaf(("nwell", "bn"), False, ("nwell",)),
}

# Elements that are wires and sources, with the fewest words a line needs
WIRES = {"r": 4, "c": 4, "l": 4, "v": 3, "i": 3, "b": 4, "e": 4, "f": 4, "g": 4, "h": 4, "k": 4}

SKIPPED_COMMANDS = {
    ".param", ".params", ".option", ".options", ".opt", ".temp", ".tran", ".ac", ".dc", ".op",
    ".noise", ".tf", ".pz", ".sens", ".disto", ".four", ".meas", ".measure", ".save", ".print",
    ".plot", ".probe", ".ic", ".nodeset", ".model", ".func", ".csparam", ".title", ".width",
}

VOLTAGE_NAME = re.compile(r"v\((.+)\)")
BLANK_REST   = re.compile(rb"\s*\Z")


class StressError(Exception):
    pass


@dataclass
class Line:
    path: Path
    number: int
    text: str
    tokens: list = None

    def fail(self, message):
        raise StressError(f"{self.path}, line {self.number}: {message}")


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    line: Line
    body: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    kind: str
    terminals: dict
    pairs: tuple


@dataclass
class Circuit:
    devices: list
    wells: dict          # node: the device terminal that makes it a well


@dataclass
class Plot:
    name: str
    values: np.ndarray   # points x variables, time first
    columns: dict        # node: column indices
    variables: dict = field(default_factory=dict)   # every variable name as written: column


@dataclass
class Worst:
    value: float
    where: str
    pair: str
    time: float
    plot: int


# ============================================================================
# Words of a line
# ============================================================================

CLOSING = {"{": "}", "(": ")", "'": "'", '"': '"'}


def words(line):
    """Lowercase words of a line, with 'name = value' closed up and bracketed or quoted groups kept whole."""
    text = re.sub(r"\s*=\s*", "=", line.text.lower())
    found, current, expected = [], "", []
    for character in text:
        if expected and character == expected[-1]:
            expected.pop()
        elif expected and expected[-1] in "'\"":
            pass
        elif character in CLOSING:
            expected.append(CLOSING[character])
        elif character in "})":
            line.fail(f"unbalanced '{character}'")
        elif character.isspace() and not expected:
            if current:
                found.append(current)
            current = ""
            continue
        current += character
    if expected:
        line.fail(f"'{expected[-1]}' missing")
    if current:
        found.append(current)
    return found


def positional(line, tokens):
    """Words before the first parameter, which must all come last."""
    tokens = [token for token in tokens if token != "params:"]
    count = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if any("=" not in token for token in tokens[count:]):
        line.fail(f"cannot parse the line of {tokens[0]}, a word follows its parameters")
    return tokens[:count]


# ============================================================================
# Files and includes
# ============================================================================

def kit_root():
    root = os.environ.get("PDK_ROOT")
    return Path(root) if root else None


def inside(path, folder):
    for candidate in {Path(os.path.abspath(path)), Path(path).resolve()}:
        for root in {Path(os.path.abspath(folder)), Path(folder).resolve()}:
            if candidate == root or root in candidate.parents:
                return True
    return False


def in_kit(path):
    root = kit_root()
    return root is not None and inside(path, root)


def locate(name, folder):
    """The file an include names: beside the including file, as given, or in the kit's model folder."""
    given = Path(os.path.expanduser(name))
    if given.is_absolute() and in_kit(given):
        return given
    candidates = [given] if given.is_absolute() else [folder / given, given]
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    root = kit_root()
    if root is not None and not given.is_absolute() and (root / KIT / KIT_MODELS / given).is_file():
        return root / KIT / KIT_MODELS / given
    return None


def include_name(line):
    text = line.text.split(None, 1)
    if len(text) < 2:
        line.fail(f"{text[0]} without a file")
    name = text[1].strip()
    if name[:1] in "'\"":
        closing = name.find(name[0], 1)
        if closing < 0:
            line.fail(f"unclosed quote in {text[0]}")
        return name[1:closing], name[closing + 1:].split()
    name, *rest = name.split()
    return name, rest


def read_lines(path, title, active=()):
    """Logical lines of a file with includes expanded, kit files and .control blocks left out."""
    path = Path(path)
    if path.resolve() in active:
        raise StressError(f"{path} includes itself")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise StressError(f"cannot read netlist {path}: {error.strerror or error}") from None
    try:
        text = decode(path, data)
        if title:
            text = "\n" + text.split("\n", 1)[1] if "\n" in text else ""
        logical = list(logical_lines(path, text))
    except NetlistError as error:
        raise StressError(str(error)) from None

    lines, control = [], False
    for number, body in logical:
        line = Line(path, number, body)
        keyword = body.split()[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
            continue
        if keyword == ".endc":
            line.fail(".endc without .control")
        if keyword == ".end":
            break

        # includes and libraries
        if keyword in (".include", ".inc", ".lib"):
            name, rest = include_name(line)
            if keyword == ".lib" and not rest:
                line.fail(".lib section blocks are not read")
            found = locate(name, path.parent)
            if found is None:
                line.fail(f"{keyword} file {name} not found")
            if in_kit(found):
                continue
            if keyword == ".lib":
                line.fail(f".lib {name} is outside the kit (PDK_ROOT {os.environ.get('PDK_ROOT') or 'not set'})")
            lines += read_lines(found, False, active + (path.resolve(),))
            continue
        lines.append(line)
    if control:
        raise StressError(f"{path}: .control without .endc")
    return lines


# ============================================================================
# Subcircuits
# ============================================================================

def split_subcircuits(lines):
    """Top-level lines, subcircuits by name and global nodes."""
    top, subcircuits, global_nodes = [], {}, set()
    current = None
    for line in lines:
        keyword = line.text.split()[0].lower()
        if keyword in SKIPPED_COMMANDS:
            continue
        tokens = line.tokens = words(line)
        if keyword == ".subckt":
            if current is not None:
                line.fail(f".subckt inside .subckt {current.name} is not supported")
            names = positional(line, tokens)
            if len(names) < 2:
                line.fail(".subckt without a name")
            name, ports = names[1], tuple(names[2:])
            if len(set(ports)) != len(ports):
                line.fail(f"repeated port on .subckt {name}")
            if name in subcircuits:
                line.fail(f".subckt {name} defined twice")
            current = subcircuits[name] = Subcircuit(name, ports, line)
        elif keyword == ".ends":
            if current is None:
                line.fail(".ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != current.name):
                line.fail(f".ends does not close .subckt {current.name}")
            current = None
        elif keyword == ".global":
            global_nodes.update(tokens[1:])
        elif keyword.startswith("."):
            line.fail(f"command {keyword} is not supported")
        else:
            (top if current is None else current.body).append(line)
    if current is not None:
        current.line.fail(f".subckt {current.name} has no .ends")
    return top, subcircuits, global_nodes


def flatten(lines):
    """Every device under stress, named by instance path, and every well net."""
    top, subcircuits, global_nodes = split_subcircuits(lines)
    devices, wells, paths = [], {}, set()

    def add(line, path, kind, leaf, nodes):
        if path in paths:
            line.fail(f"instance {path} appears twice")
        paths.add(path)
        terminals = dict(zip(leaf.ports, nodes))
        for port in leaf.wells:
            wells.setdefault(terminals[port], f"{path} {port}")
        if leaf.stressed:
            devices.append(Device(path, kind, terminals, tuple(combinations(leaf.ports, 2))))

    def expand(body, prefix, ports, stack):
        def node(name):
            if name in GROUND:
                return "0"
            if name in global_nodes:
                return name
            return ports.get(name, prefix + name)

        for line in body:
            tokens = line.tokens
            name, letter = tokens[0], tokens[0][0]
            path = prefix + name

            if letter in WIRES:
                if len(tokens) < WIRES[letter]:
                    line.fail(f"cannot parse the {letter.upper()} line of {name}, too few words")
                continue

            names = positional(line, tokens)
            if letter == "x":
                if len(names) < 2:
                    line.fail(f"instance {name} names no subcircuit")
                cell, actual = names[-1], [node(net) for net in names[1:-1]]
                if cell in subcircuits:
                    subcircuit = subcircuits[cell]
                    if len(actual) != len(subcircuit.ports):
                        line.fail(f"{name} has {len(actual)} nets, .subckt {cell} has {len(subcircuit.ports)} ports")
                    if cell in stack:
                        line.fail(f".subckt {cell} instantiates itself")
                    # A port named gnd or 0 is ground inside, so its net outside stays unconnected.
                    bound = {port: net for port, net in zip(subcircuit.ports, actual) if port not in GROUND}
                    expand(subcircuit.body, path + ".", bound, stack + (cell,))
                elif cell in LEAVES:
                    leaf = LEAVES[cell]
                    if len(actual) != len(leaf.ports):
                        line.fail(f"{name} has {len(actual)} nets, {cell} has {len(leaf.ports)} ports")
                    add(line, path, cell, leaf, actual)
                else:
                    line.fail(f"{name} calls subcircuit {cell}, which is neither defined nor a kit device")
            elif letter == "m":
                if len(names) != 6:
                    line.fail(f"MOS {name} needs d g s b and a model")
                add(line, path, "mos", MOS, [node(net) for net in names[1:5]])
            elif letter == "d":
                if len(names) < 4:
                    line.fail(f"diode {name} needs two nets and a model")
                add(line, path, "diode", DIODE, [node(net) for net in names[1:3]])
            else:
                line.fail(f"element {name} ({letter.upper()} line) is not supported")

    expand(top, "", {}, ())
    if not devices:
        raise StressError("the netlist holds no device under stress")
    if not wells:
        raise StressError("the netlist holds no well net")
    return Circuit(devices, wells)


def read_netlist(deck):
    return flatten(read_lines(deck, True))


# ============================================================================
# Raw files
# ============================================================================

def next_line(data, position):
    if position >= len(data):
        return None, position
    end = data.find(b"\n", position)
    end = len(data) if end < 0 else end
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def read_header(data, position, path, index):
    """Fields and variables of one plot, up to its Binary: or Values: line."""
    fields, variables = {}, None
    line, position = next_line(data, position)
    while line is not None and not line.strip():
        line, position = next_line(data, position)
    if line is None or not line.lower().startswith("title:"):
        where = "does not start" if index == 1 else f"holds data after plot {index - 1} that does not start"
        raise StressError(f"raw file {path} {where} with a Title: line")

    while True:
        line, position = next_line(data, position)
        if line is None:
            raise StressError(f"raw file {path}: header of plot {index} ends before its data")
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key:
            raise StressError(f"raw file {path}: cannot read header line {line[:60]!r} of plot {index}")
        if key in ("binary", "values"):
            break
        if key == "variables":
            variables, position = read_variables(data, position, path, index, fields)
            continue
        fields[key] = value.strip()

    for name in ("flags", "no. variables", "no. points"):
        if name not in fields:
            raise StressError(f"raw file {path}: header of plot {index} has no '{name}' field")
    if variables is None:
        raise StressError(f"raw file {path}: header of plot {index} has no variable list")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise StressError(f"raw file {path}: plot {index} holds complex data")
    if "real" not in flags:
        raise StressError(f"raw file {path}: plot {index} has flags '{fields['flags']}', not real")
    points = whole(fields["no. points"], path, "no. points", index)
    return fields.get("plotname", ""), variables, points, key, position


def whole(text, path, name, index):
    try:
        value = int(text)
    except ValueError:
        raise StressError(f"raw file {path}: '{name}' of plot {index} is {text!r}, not a whole number") from None
    if value < 0:
        raise StressError(f"raw file {path}: '{name}' of plot {index} is negative")
    return value


def read_variables(data, position, path, index, fields):
    if "no. variables" not in fields:
        raise StressError(f"raw file {path}: plot {index} lists variables before 'No. Variables'")
    count = whole(fields["no. variables"], path, "no. variables", index)
    variables = []
    for number in range(count):
        line, position = next_line(data, position)
        parts = (line or "").split()
        if len(parts) < 3 or parts[0] != str(number):
            raise StressError(f"raw file {path}: variable {number} of plot {index} is missing or garbled")
        variables.append((parts[1].lower(), parts[2].lower()))
    return variables, position


def read_ascii(data, position, path, index, points, count):
    """Values: lines, each point an index and then one value per variable."""
    needed = points * (count + 1)
    tokens = []
    while len(tokens) < needed:
        line, position = next_line(data, position)
        if line is None:
            raise StressError(f"raw file {path}: plot {index} is truncated "
                              f"after {len(tokens) // (count + 1)} of {points} points")
        tokens += line.split()
    if len(tokens) != needed:
        raise StressError(f"raw file {path}: plot {index} has extra values on its last line")
    try:
        table = np.array(tokens, dtype=np.float64).reshape(points, count + 1)
    except ValueError:
        raise StressError(f"raw file {path}: plot {index} holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise StressError(f"raw file {path}: point numbers of plot {index} are out of sequence")
    return table[:, 1:], position


def open_raw(path):
    """The raw file mapped into memory, so a large run is read a block at a time."""
    try:
        with open(path, "rb") as stream:
            if os.fstat(stream.fileno()).st_size == 0:
                raise StressError(f"raw file {path} is empty")
            return mmap.mmap(stream.fileno(), 0, access=mmap.ACCESS_READ)
    except OSError as error:
        raise StressError(f"cannot read raw file {path}: {error.strerror or error}") from None


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    data = open_raw(path)
    plots, position = [], 0
    while not BLANK_REST.match(data, position):
        index = len(plots) + 1
        name, variables, points, mode, position = read_header(data, position, path, index)
        count = len(variables)
        if mode == "binary":
            size = points * count * 8
            if len(data) - position < size:
                raise StressError(f"raw file {path}: plot {index} is truncated, "
                                  f"{len(data) - position} of {size} data bytes")
            values = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
            values = values.reshape(points, count)
            position += size
        else:
            values, position = read_ascii(data, position, path, index, points, count)

        if not variables or variables[0][0] != "time":
            raise StressError(f"raw file {path}: plot {index} ({name}) has no time vector")
        if points == 0:
            raise StressError(f"raw file {path}: plot {index} ({name}) has no points")
        columns = {}
        for column, (variable, kind) in enumerate(variables):
            match = VOLTAGE_NAME.fullmatch(variable)
            if kind == "voltage":
                columns.setdefault(match.group(1) if match else variable, []).append(column)
        plots.append(Plot(name, values, columns, {variable: column for column, (variable, _) in enumerate(variables)}))
    if not plots:
        raise StressError(f"raw file {path} is empty")
    return plots


# ============================================================================
# Measurement
# ============================================================================

class Largest:
    """Largest |difference| of each column so far, with its time, sign and plot."""

    def __init__(self, count):
        self.value = np.full(count, -1.0)
        self.time = np.zeros(count)
        self.sign = np.zeros(count)
        self.plot = np.zeros(count, dtype=int)

    def update(self, difference, times, plot):
        if difference.shape[1] == 0:
            return
        where = np.argmax(np.abs(difference), axis=0)
        picked = difference[where, np.arange(difference.shape[1])]

        # Strictly larger only, so a tie keeps the earliest point and plot
        better = np.abs(picked) > self.value
        self.value[better] = np.abs(picked[better])
        self.time[better] = times[where[better]]
        self.sign[better] = np.sign(picked[better])
        self.plot[better] = plot


def node_columns(plot, nodes, circuit, path, index):
    """Raw file column of every node, and the further columns that hold a node again."""
    missing = [node for node in nodes if node not in plot.columns]
    if missing:
        users = {}
        for device in circuit.devices:
            for node in device.terminals.values():
                users.setdefault(node, device.path)
        for node, terminal in circuit.wells.items():
            users.setdefault(node, terminal.split()[0])
        listed = ", ".join(f"{node} (of {users[node]})" for node in missing[:5])
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise StressError(f"raw file {path}: plot {index} lacks node {listed}{more}")
    columns = np.array([plot.columns[node][0] for node in nodes], dtype=np.intp)
    repeats = [(node, plot.columns[node][0], other) for node in nodes for other in plot.columns[node][1:]]
    return columns, repeats


def measure(circuit, plots, raw_path="raw file"):
    """Worst terminal pair of any device and worst well net, over every point of every plot."""
    nodes = sorted({node for device in circuit.devices for node in device.terminals.values()}
                   | set(circuit.wells))
    nodes = [node for node in nodes if node != "0"]
    column = {node: position for position, node in enumerate(nodes)}
    column["0"] = len(nodes)

    pairs = sorted({(device.terminals[a], device.terminals[b])
                    for device in circuit.devices for a, b in device.pairs})
    first = np.array([column[a] for a, _ in pairs], dtype=np.intp)
    second = np.array([column[b] for _, b in pairs], dtype=np.intp)
    well_nodes = sorted(circuit.wells)
    well_columns = np.array([column[node] for node in well_nodes], dtype=np.intp)

    # blocks of points, ground as a last column of zeros
    pair_largest, well_largest = Largest(len(pairs)), Largest(len(well_nodes))
    for index, plot in enumerate(plots, 1):
        columns, repeats = node_columns(plot, nodes, circuit, raw_path, index)
        rows = max(1, CHUNK_VALUES // max(plot.values.shape[1], len(pairs), 1))
        for start in range(0, plot.values.shape[0], rows):
            block = np.asarray(plot.values[start:start + rows])
            times = block[:, 0]
            table = np.zeros((block.shape[0], len(nodes) + 1))
            table[:, :-1] = block[:, columns]
            for node, kept, other in repeats:
                if not np.array_equal(block[:, kept], block[:, other]):
                    raise StressError(f"raw file {raw_path}: plot {index} holds node {node} twice with different values")
            if not np.all(np.isfinite(table)) or not np.all(np.isfinite(times)):
                raise StressError(f"raw file {raw_path}: plot {index} holds a value that is not finite")
            pair_largest.update(table[:, first] - table[:, second], times, index)
            well_largest.update(table[:, well_columns], times, index)

    # worst device, then the worst well, independent of the netlist order
    slot = {pair: position for position, pair in enumerate(pairs)}
    candidates = []
    for device in circuit.devices:
        for order, (a, b) in enumerate(device.pairs):
            position = slot[(device.terminals[a], device.terminals[b])]
            value = float(pair_largest.value[position])
            label = f"{b}-{a}" if pair_largest.sign[position] < 0 else f"{a}-{b}"
            worst = Worst(value, device.path, label, float(pair_largest.time[position]),
                          int(pair_largest.plot[position]))
            candidates.append(((-value, device.path, order), worst))
    stress = min(candidates, key=lambda item: item[0])[1]

    wells = [((-float(well_largest.value[position]), node),
              Worst(float(well_largest.value[position]), node, "", float(well_largest.time[position]),
                    int(well_largest.plot[position])))
             for position, node in enumerate(well_nodes)]
    well = min(wells, key=lambda item: item[0])[1]
    return stress, well


# ============================================================================
# Command
# ============================================================================

UNITS = ((1.0, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns"), (1e-12, "ps"))


def show_time(seconds):
    if seconds == 0:
        return "0 s"
    scale, unit = next(((scale, unit) for scale, unit in UNITS if abs(seconds) >= scale * 0.9995), UNITS[-1])
    return f"{seconds / scale:.6g} {unit}"


def where(worst, plot_count):
    text = f"{worst.value:.6g} V at {show_time(worst.time)}"
    if plot_count > 1:
        text += f" in plot {worst.plot} of {plot_count}"
    return text


def check(deck, raw, limit=None, figure="stress_v", wells_figure="well_v", out=None, errors=None):
    """Print the two figures and the worst device and well, return 0, 1 past the limit or 2."""
    out = out or sys.stdout
    errors = errors or sys.stderr
    try:
        circuit = read_netlist(deck)
        plots = read_raw(raw)
        stress, well = measure(circuit, plots, raw)
    except StressError as error:
        print(f"stress: {error}", file=errors)
        return 2
    except Exception as error:
        print(f"stress: check stopped on {deck} and {raw}: {error!r}", file=errors)
        return 2

    print(f"{figure} = {stress.value:.9g}", file=out)
    print(f"{wells_figure} = {well.value:.9g}", file=out)
    print(f"stress worst: {stress.where} {stress.pair} {where(stress, len(plots))}", file=out)
    print(f"well worst: {well.where} {where(well, len(plots))}", file=out)
    if limit is not None and stress.value > limit:
        print(f"stress past the {limit:g} V limit", file=out)
        return 1
    return 0


def figure_name(text):
    if not re.fullmatch(r"[A-Za-z_]\w*", text):
        raise ValueError(text)
    return text


def limit_value(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value
