# ----------------------------------------------------------------------------
# netlist.py    Reader of xschem batch SPICE netlists
# ----------------------------------------------------------------------------

"""Ports, MOS instances and rppd resistors of one subcircuit in an xschem SPICE netlist.

Only the requested subcircuit is read in full. Every line of it must be a MOS
instance or an rppd of the kit inside the kit's size ranges, or a call of
another subcircuit of the file, and lengths are returned in micrometres. Lines
of other subcircuits are checked for structure only, so a hierarchical netlist
can be read one cell at a time.
"""

import codecs
import re
from dataclasses import dataclass
from decimal import MAX_EMAX, MIN_EMIN, Decimal, localcontext
from pathlib import Path

from genstack.tech import MOS_SIZES, SG13_RPPD

KIT_MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
KIT_RESISTOR_MODELS = ("rppd",)

SCALE = {
    "":    Decimal(1),
    "f":   Decimal("1e-15"),
    "p":   Decimal("1e-12"),
    "n":   Decimal("1e-9"),
    "u":   Decimal("1e-6"),
    "m":   Decimal("1e-3"),
    "k":   Decimal("1e3"),
    "meg": Decimal("1e6"),
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)
IGNORED_COMMANDS = (".include", ".inc", ".lib")
MOS_PARAMETERS = ("w", "l", "ng", "m")
RESISTOR_PARAMETERS = ("w", "l", "b", "ps", "m")
DEFAULT_SPACE = Decimal("0.18e-6")     # m, ps of the kit's rppd model when the line gives none
SUBCKT_PARAMS = re.compile(r"(?<![\w.])params\s*:", re.IGNORECASE)

# UTF-32 LE comes before UTF-16 LE, whose mark it starts with
BYTE_ORDER_MARKS = (
    (codecs.BOM_UTF8,     "UTF-8"),
    (codecs.BOM_UTF32_LE, "UTF-32"),
    (codecs.BOM_UTF32_BE, "UTF-32"),
    (codecs.BOM_UTF16_LE, "UTF-16"),
    (codecs.BOM_UTF16_BE, "UTF-16"),
)


class NetlistError(Exception):
    """A netlist that cannot be read, with the file and line at fault."""

    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        if line is None:
            super().__init__(f"{path}: {message}")
        else:
            super().__init__(f"{path}, line {line}: {message}")


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    w: float
    l: float
    fingers: int
    m: int
    d: str
    g: str
    s: str
    b: str
    line: int

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Resistor:
    """An rppd: w, l and ps in um as the line gives them, l being what the kit's LVS reads."""

    name: str
    model: str
    w: float
    l: float
    bends: int
    space: float
    m: int
    plus: str
    minus: str
    body: str
    line: int

    @property
    def nets(self):
        return (self.plus, self.minus, self.body)


@dataclass(frozen=True)
class Call:
    """An instance of another subcircuit of the same file: a placed cell."""

    name: str
    cell: str
    nets: tuple
    line: int


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple
    path: str
    line: int
    calls: tuple = ()
    resistors: tuple = ()

    def instance(self, name):
        for instance in self.instances:
            if instance.name.lower() == name.lower():
                return instance
        raise KeyError(f"{self.name} has no instance {name}")


# ============================================================================
# Numbers
# ============================================================================

def parse_number(text):
    """Value of a SPICE number with an optional scale suffix, as a Decimal."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"cannot read number {text}")
    try:
        return Decimal(match.group(1)) * SCALE[(match.group(2) or "").lower()]
    except ArithmeticError:
        raise ValueError(f"cannot read number {text}") from None


def show(value, divisor=1):
    """Short text of value / divisor for Decimals of any size, to ten digits."""
    with localcontext() as context:
        context.prec = 10
        context.Emax = MAX_EMAX
        context.Emin = MIN_EMIN
        value = (value / divisor).normalize()
        if -10 < value.adjusted() < 10:
            return format(value, "f")
        return format(value, "e")


# ============================================================================
# Lines
# ============================================================================

def strip_comment(text):
    text = text.split(";", 1)[0]
    dollar = re.search(r"(^|\s)\$", text)
    if dollar:
        text = text[:dollar.start()]
    return text.strip()


def logical_lines(path, text):
    """Yield (first line number, text) with continuations joined."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body = strip_comment(stripped)
        if stripped.startswith("+"):
            if pending is None:
                raise NetlistError(path, number, "continuation line with nothing to continue")
            pending = (pending[0], pending[1] + " " + strip_comment(stripped[1:]))
            continue
        if pending is not None:
            yield pending
        pending = (number, body) if body else None
    if pending is not None:
        yield pending


def split_tokens(text):
    """Tokens of a line, with 'name = value' closed up to 'name=value'."""
    return re.sub(r"\s*=\s*", "=", text).split()


# ============================================================================
# Instances
# ============================================================================

def parameters(path, number, name, named, known):
    """The KEY=VALUE words of an instance line as numbers, each known and given once."""
    values = {}
    for token in named:
        key, _, text = token.partition("=")
        key = key.lower()
        if key not in known:
            raise NetlistError(path, number, f"unknown parameter '{key}' on {name}")
        if key in values:
            raise NetlistError(path, number, f"parameter '{key}' given twice on {name}")
        try:
            values[key] = parse_number(text)
        except ValueError as error:
            raise NetlistError(path, number, f"{error} for {key} of {name}") from None
    return values


def size_counts(path, number, name, values, least, positive=False):
    """The counts named in least as whole numbers, once w and l are found (above zero if positive)."""
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(path, number, f"{name} has no {key}")
        if positive and values[key] <= 0:
            raise NetlistError(path, number, f"{key} of {name} must be positive")
    counts = {}
    for key, lowest in least.items():
        value = values.get(key, Decimal(lowest))
        if value != value.to_integral_value() or value < lowest:
            raise NetlistError(path, number, f"{key} of {name} must be a whole number of {lowest} or more")
        counts[key] = int(value)
    return counts


def parse_instance(path, number, tokens):
    positional = [token for token in tokens if "=" not in token]
    named = [token for token in tokens if "=" in token]
    if tokens[:len(positional)] != positional:
        raise NetlistError(path, number, f"cannot parse '{' '.join(tokens)}', parameters must follow the model")
    if len(positional) < 2:
        raise NetlistError(path, number, f"cannot parse '{' '.join(tokens)}'")
    name, *nets, model = positional
    if model.lower() in KIT_RESISTOR_MODELS:
        return parse_resistor(path, number, name, nets, model.lower(), named)
    if model.lower() not in KIT_MOS_MODELS:
        raise NetlistError(path, number, f"unsupported instance '{name}' (model '{model}')")
    if name[0].lower() not in "xm":
        raise NetlistError(path, number, f"'{name}' is not a subcircuit or MOS instance")
    if len(nets) != 4:
        raise NetlistError(path, number, f"{name} has {len(nets)} nets, a MOS needs 4 (d g s b)")

    # X comes from the symbol's spiceprefix and is not part of the schematic
    # name. An M line is a plain SPICE MOS and keeps its name as written.
    if name[0].lower() == "x":
        name = name[1:]
        if not name:
            raise NetlistError(path, number, "instance without a name")

    values = parameters(path, number, name, named, MOS_PARAMETERS)
    counts = size_counts(path, number, name, values, {"ng": 1, "m": 1}, positive=True)
    check_size(path, number, name, model.lower(), values["w"], values["l"], counts["ng"])
    width, length = (float(values[key] * 1000000) for key in ("w", "l"))

    d, g, s, b = nets
    return Instance(
        name=name,
        model=model.lower(),
        w=width,
        l=length,
        fingers=counts["ng"],
        m=counts["m"],
        d=d, g=g, s=s, b=b,
        line=number,
    )


def parse_resistor(path, number, name, nets, model, named):
    if name[0].lower() != "x":
        raise NetlistError(path, number, f"'{name}' is not a subcircuit instance, as the kit's {model} needs")
    if len(nets) != 3:
        raise NetlistError(path, number, f"{name} has {len(nets)} nets, an {model} needs 3 (plus minus body)")
    name = name[1:]
    if not name:
        raise NetlistError(path, number, "instance without a name")

    values = parameters(path, number, name, named, RESISTOR_PARAMETERS)
    counts = size_counts(path, number, name, values, {"b": 0, "m": 1})
    space = values.get("ps", DEFAULT_SPACE)
    check_resistor(path, number, name, model, values["w"], values["l"], space, counts["b"])

    plus, minus, body = nets
    width, length, space = (float(value * 1000000) for value in (values["w"], values["l"], space))
    return Resistor(name=name, model=model, w=width, l=length, bends=counts["b"], space=space, m=counts["m"],
                    plus=plus, minus=minus, body=body, line=number)


def check_resistor(path, number, name, model, width, length, space, bends):
    """Hold w, l, ps and b to the ranges of the kit's rppd (lengths in metres)."""
    nanometre = Decimal("1e-9")
    micrometre = Decimal("1e-6")
    for key, value, low, high in (("w", width, "min_width", "max_width"),
                                  ("l", length, "min_length", "max_length"),
                                  ("ps", space, "min_space", "max_space")):
        low, high = SG13_RPPD[low] * nanometre, SG13_RPPD[high] * nanometre
        if not low <= value <= high:
            raise NetlistError(
                path, number,
                f"{key} of {name} is {show(value, micrometre)} um, out of range "
                f"{show(low, micrometre)} to {show(high, micrometre)} um for {model}",
            )
    if bends > SG13_RPPD["max_bends"]:
        raise NetlistError(path, number, f"b of {name} is {bends}, out of range 0 to {SG13_RPPD['max_bends']} for {model}")


def check_size(path, number, name, model, width, length, fingers):
    """Hold w per finger, l and ng to the kit's ranges (w and l in metres)."""
    size = MOS_SIZES[model]
    nanometre = Decimal("1e-9")
    micrometre = Decimal("1e-6")

    if fingers > size["max_fingers"]:
        raise NetlistError(
            path, number,
            f"ng of {name} is {show(Decimal(fingers))}, out of range 1 to {size['max_fingers']} for {model}",
        )

    low, high = (size[key] * nanometre for key in ("min_width", "max_width"))
    if not low * fingers <= width <= high * fingers:
        raise NetlistError(
            path, number,
            f"w/ng of {name} is {show(width, micrometre * fingers)} um, out of range "
            f"{show(low, micrometre)} to {show(high, micrometre)} um per finger for {model}",
        )

    low, high = (size[key] * nanometre for key in ("min_length", "max_length"))
    if not low <= length <= high:
        raise NetlistError(
            path, number,
            f"l of {name} is {show(length, micrometre)} um, out of range "
            f"{show(low, micrometre)} to {show(high, micrometre)} um for {model}",
        )


# ============================================================================
# Reader
# ============================================================================

def decode(path, data):
    """Text of a netlist file, refusing any byte-order mark by name."""
    for mark, encoding in BYTE_ORDER_MARKS:
        if data.startswith(mark):
            bytes_text = mark.hex(" ").upper()
            raise NetlistError(path, 1, f"file starts with a {encoding} byte-order mark ({bytes_text})")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise NetlistError(path, None, f"cannot read file ({error})") from None

    for number, line in enumerate(text.splitlines(), 1):
        if "\ufeff" in line:
            raise NetlistError(path, number, "byte-order mark (U+FEFF) inside the file")
    return text


def read_subckt(path, cell):
    """Read subcircuit `cell` from the SPICE netlist at `path`."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise NetlistError(path, None, f"cannot read file ({error.strerror or error})") from None
    text = decode(path, data)

    if not text.strip():
        raise NetlistError(path, None, "file is empty")

    found = None
    current = None
    defined = {}
    last_line = len(text.splitlines())
    for number, line in logical_lines(path, text):
        tokens = split_tokens(line)
        keyword = tokens[0].lower()

        if keyword == ".end":
            last_line = number
            break
        if keyword in IGNORED_COMMANDS:
            continue

        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(path, number, f".subckt inside .subckt {current['name']}")
            if len(tokens) < 2:
                raise NetlistError(path, number, ".subckt without a name")
            name, ports = tokens[1], tokens[2:]
            params = SUBCKT_PARAMS.search(" ".join(ports))
            if params:
                raise NetlistError(path, number, f"'{params.group(0)}' on .subckt {name} is not supported")
            if any("=" in port for port in ports):
                raise NetlistError(path, number, f"parameters on .subckt {name} are not supported")
            if len(set(port.lower() for port in ports)) != len(ports):
                raise NetlistError(path, number, f"repeated port on .subckt {name}")
            current = {"name": name, "ports": ports, "line": number, "instances": [], "resistors": []}
            if name.lower() == cell.lower() and found is not None:
                raise NetlistError(path, number, f".subckt {name} defined twice")
            continue

        if keyword == ".ends":
            if current is None:
                raise NetlistError(path, number, ".ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != current["name"].lower()):
                raise NetlistError(path, number, f"'{line}' does not close .subckt {current['name']}")
            if current["name"].lower() == cell.lower():
                found = current
            defined[current["name"].lower()] = current
            current = None
            continue

        if keyword.startswith("."):
            raise NetlistError(path, number, f"cannot parse '{line}'")
        if current is None:
            raise NetlistError(path, number, f"cannot parse '{line}' outside a .subckt")
        if not keyword[0].isalpha():
            raise NetlistError(path, number, f"cannot parse '{line}'")
        if current["name"].lower() == cell.lower():
            positional = [token for token in tokens if "=" not in token]
            kit_models = KIT_MOS_MODELS + KIT_RESISTOR_MODELS
            if len(positional) == len(tokens) and tokens[0][0].lower() == "x" and tokens[-1].lower() not in kit_models:
                instance = Call(name=tokens[0][1:], cell=tokens[-1], nets=tuple(tokens[1:-1]), line=number)
            else:
                instance = parse_instance(path, number, tokens)
            every = current["instances"] + current["resistors"] + current.setdefault("calls", [])
            if any(other.name.lower() == instance.name.lower() for other in every):
                raise NetlistError(path, number, f"instance {instance.name} appears twice")
            kind = "calls" if isinstance(instance, Call) else "resistors" if isinstance(instance, Resistor) else "instances"
            current[kind].append(instance)

    if current is not None:
        raise NetlistError(path, current["line"], f".subckt {current['name']} has no .ends")
    if found is None:
        raise NetlistError(path, last_line, f"no .subckt {cell} up to this line")
    for call in found.get("calls", []):
        callee = defined.get(call.cell.lower())
        if callee is None:
            raise NetlistError(path, call.line, f"unsupported instance '{call.name}' (model '{call.cell}')")
        if len(call.nets) != len(callee["ports"]):
            raise NetlistError(path, call.line, f"{call.name} has {len(call.nets)} nets, "
                                                f".subckt {callee['name']} has {len(callee['ports'])} ports")
    return Subcircuit(
        name=found["name"],
        ports=tuple(found["ports"]),
        instances=tuple(found["instances"]),
        path=str(path),
        line=found["line"],
        calls=tuple(found.get("calls", [])),
        resistors=tuple(found["resistors"]),
    )
