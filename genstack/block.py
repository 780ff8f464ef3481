# ----------------------------------------------------------------------------
# block.py    block descriptions and the build of their layouts
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db

from . import analog, netlist, stack, tech, views
from .route import (METALS, SIDES, Art, Port, RouteError, capacity_ma, cuts_for, pad, pin, via_array,
                    via_stack, width_for)
from .wells import HIGH_WELL, TIE, device, grow, guard_ring, place_device


@dataclasses.dataclass
class Block:
    """A cell drawn from its schematic netlist.

    devices names the schematic's instances from the supply end of the stack; the
    netlist gives every size. plan gives the highest voltage of each level's well,
    and guards the nets of n-tap guard rings outside the substrate ring.
    """

    cell: str
    devices: list
    plan: stack.SupplyPlan
    substrate: str = "GND"
    well: str = None
    guards: tuple = ()


class BlockError(ValueError):
    pass


def load(path):
    """The BLOCK of a description module in blocks/."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such block description")
    spec = importlib.util.spec_from_file_location(f"blocks_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    block = getattr(module, "BLOCK", None)
    if not isinstance(block, (Block, Composed)):
        raise BlockError(f"{path}: defines no BLOCK")
    if block.cell != path.stem:
        raise BlockError(f"{path}: describes {block.cell}, not {path.stem}")
    return block


def instances(block, subcircuit, source):
    found = {instance.name: instance for instance in subcircuit.instances}
    missing = [name for name in block.devices if name not in found]
    extra = [name for name in found if name not in block.devices]
    if missing or extra:
        raise BlockError(f"{source}: {block.cell} and its description differ: "
                         f"missing {', '.join(missing) or 'none'}, not described {', '.join(extra) or 'none'}")
    if block.substrate not in subcircuit.ports:
        raise BlockError(f"{source}: {block.cell} has no port {block.substrate} for its substrate ring")
    return [found[name] for name in block.devices]


BLOCKS = Path(__file__).resolve().parents[1] / "blocks"


class Library:
    """The cells of the library, each drawn once from its description and its own netlist."""

    def __init__(self, blocks, netlists):
        self.blocks, self.netlists = Path(blocks), Path(netlists)
        self.drawn = {}

    def __call__(self, cell, parent, instance):
        if cell not in self.drawn:
            path = self.blocks / f"{cell}.py"
            if not path.is_file():
                raise BlockError(f"{parent}: {instance} places {cell}, which is not a cell of the library "
                                 f"(no {path})")
            block = load(path)
            source = self.netlists / f"{cell}.spice"
            art = draw(block, source, self)
            self.drawn[cell] = (art, netlist.read_subckt(source, cell).ports)
        return self.drawn[cell]


def draw(block, netlist_path, library=None):
    if isinstance(block, Composed):
        if library is None:
            library = Library(BLOCKS, Path(netlist_path).parent)
        return compose(block, netlist_path, library)
    subcircuit = netlist.read_subckt(netlist_path, block.cell)
    if subcircuit.resistors:
        names = ", ".join(resistor.name for resistor in subcircuit.resistors)
        raise BlockError(f"{netlist_path}: {block.cell} is a stack, which draws no rppd ({names})")
    art = stack.draw(instances(block, subcircuit, netlist_path), block.plan, block.substrate, block.well, block.guards)
    unlabelled = [port for port in subcircuit.ports if port not in art.ports]
    if unlabelled:
        raise BlockError(f"{block.cell}: ports with no pin in the layout: {', '.join(unlabelled)}")
    return art


# ============================================================================
# Composed blocks: placed cells and devices joined by routed nets
# ============================================================================

PLACE_GRID = 10          # nm, positions given in a description
CHANNEL_MARGIN = 300     # nm from a row's outline to the nearest track (Mn.e from the exits that end there)
TRACK_SPACE = 300        # nm between tracks and between spines (Mn.e)
SPINE_MARGIN = 600       # nm from the rows to the nearest spine
EDGE_MARGIN = 1000       # nm from the routing to the block edge, where the pins end
PIN_LENGTH = 1000        # nm of a pin along its strap
LINK_OVERLAP = 100       # nm a link between two exits runs onto each
ORIENTS = {"R0": db.Trans.R0, "R180": db.Trans.R180, "MX": db.Trans.M0, "MY": db.Trans.M90}
SPACE = {tech.METAL1: tech.M1_E, tech.METAL2: tech.MN_E, tech.METAL3: tech.MN_E}
ROUTE_LAYER = tech.METAL2       # tracks, and the straps of side ports
CROSS_LAYER = tech.METAL3       # spines and every vertical strap
OPPOSITE = {"N": "S", "S": "N", "E": "W", "W": "E"}


@dataclasses.dataclass
class Net:
    """A net of a composed block.

    ports names what it joins as INSTANCE.PORT (d, g and s for a MOS, p and m for
    an rppd).
    peak_ma is the largest current any of its straps carries; the strap width
    follows from it unless width (nm) is given. pin is the block edge where the
    net is a port of the block, and pin_x (um from the block's left) places an
    N or S pin that leaves a track.
    """

    ports: tuple
    peak_ma: float
    pin: str = None
    width: int = None
    pin_x: float = None


@dataclasses.dataclass
class Composed:
    """A block placed from cells of the library and devices of its schematic.

    rows lists the placed instances from the bottom row up, each as NAME,
    NAME:ORIENT or NAME:ORIENT@X (X in um from the block's left, on the
    placement grid). channels gives the tracks of the channel above each row,
    from the bottom; the last row may have none. left and right are vertical spines beside
    the rows, from the rows outward. reach says which channel a port inside a
    cell, or a side port with a neighbour in the way, turns to (N or S). plan
    gives the highest voltage of each well net of a device. substrate names the
    net of a p-tap ring around the whole block.
    """

    cell: str
    rows: list
    nets: dict
    channels: list = ()
    left: tuple = ()
    right: tuple = ()
    reach: dict = dataclasses.field(default_factory=dict)
    plan: dict = dataclasses.field(default_factory=dict)
    substrate: str = None


@dataclasses.dataclass
class Item:
    """One placed instance: a library cell or a device of the block's schematic."""

    name: str
    row: int
    orient: str
    x: int               # nm, or None to follow the one before
    art: Art = None
    cell: str = None     # library cell, None for a device
    device: object = None
    outline: db.Box = None
    ports: dict = None   # port name: (net, Port) in the block's frame
    trans: db.Trans = None


@dataclasses.dataclass
class Strap:
    net: str
    layer: tuple
    box: db.Box


class Plan:
    """Geometry of one composed block while it is routed."""

    def __init__(self, block):
        self.block = block
        self.straps = []
        self.vias = []          # (net, box, lower, upper, peak, where)
        self.tracks = {}        # (channel, net): [y_bottom, y_top, x_low, x_high]
        self.spines = {}        # (side, net): [x_left, x_right, y_low, y_high]
        self.edges = []         # (net, layer, box, side, pin): straps that run on to the block edge
        self.side_straps = {}   # (net, side): the first strap from a side port to a spine
        self.ring_ties = []     # (net, port, side): side ports of the substrate net that run to its ring


def parse_item(block, text, row):
    match = re.fullmatch(r"([A-Za-z_]\w*)(?::(\w+))?(?:@(-?[\d.]+))?", text)
    if not match:
        raise BlockError(f"{block.cell}: cannot read the placement '{text}' (NAME, NAME:ORIENT or NAME:ORIENT@X)")
    name, orient, x = match.group(1), match.group(2) or "R0", match.group(3)
    if orient not in ORIENTS:
        raise BlockError(f"{block.cell}: {name} has orientation {orient}, not one of {', '.join(ORIENTS)}")
    if x is not None:
        x = round(float(x) * 1000)
        if x % PLACE_GRID:
            raise BlockError(f"{block.cell}: {name} at x = {x / 1000:g} um is off the {PLACE_GRID} nm placement grid")
    return Item(name, row, orient, x)


def items_of(block, subcircuit, source):
    """The placed instances, each named once and each instance of the schematic placed."""
    items, seen = [], {}
    for row, texts in enumerate(block.rows):
        for text in texts:
            item = parse_item(block, text, row)
            if item.name in seen:
                raise BlockError(f"{block.cell}: {item.name} is placed twice")
            seen[item.name] = item
            items.append(item)
    members = {one.name: one for one in subcircuit.instances + subcircuit.resistors + subcircuit.calls}
    for item in items:
        if item.name not in members:
            raise BlockError(f"{block.cell}: {item.name} is placed but {source} has no instance {item.name}")
    unplaced = [name for name in members if name not in seen]
    if unplaced:
        raise BlockError(f"{block.cell}: {', '.join(unplaced)} of {source} not placed")
    return items, members


def device_art(block, item, instance):
    """A device of the block's own schematic, drawn in its well."""
    if isinstance(instance, netlist.Resistor):
        return resistor_art(block, item, instance)
    kind = stack.WELL_OF.get(instance.model)
    if kind is None:
        raise BlockError(f"{block.cell}: {item.name} is a {instance.model}, not an hv MOS")
    if instance.b != instance.s:
        raise BlockError(f"{block.cell}: {item.name} has its bulk on {instance.b}, not on its source {instance.s}")
    well_net = instance.d if kind == "tub" else instance.s
    if well_net not in block.plan:
        raise BlockError(f"{block.cell}: the supply plan gives no highest voltage for {well_net}, the well net of {item.name}")
    drawn = device(stack.MODELS_BY_NAME[instance.model], stack.nm(instance.w * instance.m), stack.nm(instance.l),
                   instance.fingers * instance.m)
    placed = place_device(item.name, drawn, kind, instance.s, instance.d, block.plan[well_net] > HIGH_WELL)
    ports = {"s": Port(tech.METAL2, placed.source, "W"), "d": Port(tech.METAL2, placed.drain, "E"),
             "g": Port(tech.METAL2, placed.gate, "N")}
    nets = {"s": instance.s, "d": instance.d, "g": instance.g}
    return placed, ports, nets


def resistor_art(block, item, instance):
    """An rppd of the block's own schematic in its NWell, tied to its upper end.

    The body must sit on one end, and the supply plan must give that end as
    the well's highest voltage and put the other end no higher.
    """
    if instance.m != 1:
        raise BlockError(f"{block.cell}: {item.name} has m={instance.m}, and each rppd must be its own instance")
    if instance.body not in (instance.plus, instance.minus):
        raise BlockError(f"{block.cell}: {item.name} has its body on {instance.body}, on neither of its ends "
                         f"{instance.plus} and {instance.minus}")
    upper = instance.body
    lower = instance.minus if upper == instance.plus else instance.plus
    if upper not in block.plan:
        raise BlockError(f"{block.cell}: the supply plan gives no highest voltage for {upper}, the well net of {item.name}")
    if lower in block.plan and block.plan[lower] > block.plan[upper]:
        raise BlockError(f"{block.cell}: {item.name} has its body on {upper} ({block.plan[upper]:g} V), below its "
                         f"other end {lower} ({block.plan[lower]:g} V) in the supply plan")
    try:
        drawn = analog.rppd_of(instance)
    except ValueError as error:
        raise BlockError(f"{block.cell}: {item.name}: {error}") from None
    placed = analog.place_resistor(item.name, drawn, instance.plus, instance.minus, upper,
                                   block.plan[upper] > HIGH_WELL)
    ports = {"p": Port(tech.METAL2, placed.plus, "W"), "m": Port(tech.METAL2, placed.minus, "E")}
    nets = {"p": instance.plus, "m": instance.minus}
    return placed, ports, nets


def draw_item(block, item, member, library):
    """Draw one item in its orientation; its ports carry the nets the schematic gives them."""
    orient = db.Trans(ORIENTS[item.orient])
    if isinstance(member, netlist.Call):
        item.cell = member.cell
        item.art, cell_ports = library(member.cell, block.cell, item.name)
        if len(cell_ports) != len(member.nets):
            raise BlockError(f"{block.cell}: {item.name} has {len(member.nets)} nets, {member.cell} has {len(cell_ports)} ports")
        nets = dict(zip(cell_ports, member.nets))
        boundary = item.art.region(tech.BOUNDARY).bbox()
        if boundary.empty():
            raise BlockError(f"{block.cell}: {member.cell} has no boundary to place it by")
        missing = [name for name in cell_ports if name not in item.art.ports]
        if missing:
            raise BlockError(f"{block.cell}: {member.cell} has no pin for {', '.join(missing)}")
        ports = dict(item.art.ports)
        item.outline = boundary.transformed(orient)
    else:
        placed, ports, nets = device_art(block, item, member)
        item.art, item.device = placed.art, placed
        item.outline = placed.outline.transformed(orient)
    item.ports = {name: (nets[name], port.transformed(orient)) for name, port in ports.items()}
    item.trans = orient


def device_gap(left, right):
    """Space between the outlines of two devices in a row: the well rules, as in a stack."""
    return outline_gap(moved_placed(left), moved_placed(right))


def row_gap(lower, upper):
    """Space between the outlines of two devices in rows one above the other: the row rules turned upright."""
    upright = db.Trans(db.Trans.R270)
    return outline_gap(moved_placed(lower, upright), moved_placed(upper, upright))


def outline_gap(a, b):
    gap = stack.well_gap(a, b)
    return gap - (a.outline.right - a.well.right) - (b.well.left - b.outline.left)


def moved_placed(item, turn=None):
    placed = item.device
    orient = db.Trans(ORIENTS[item.orient])
    if turn is not None:
        orient = turn * orient
    return dataclasses.replace(placed, outline=placed.outline.transformed(orient), well=placed.well.transformed(orient),
                               buried=placed.buried.transformed(orient) if not placed.buried.empty() else db.Box())


def row_rise(below, members_of_row):
    """How far a row must rise so that its devices keep the well rules from every device below it."""
    rise = 0
    for item in members_of_row:
        if item.device is None:
            continue
        for other in below:
            if other.device is None:
                continue
            gap = row_gap(other, item)
            if item.outline.left - other.outline.right >= gap or other.outline.left - item.outline.right >= gap:
                continue
            rise = max(rise, other.outline.top + gap - item.outline.bottom)
    return tech.snap_up(rise)


def check_overlaps(block, items):
    for index, one in enumerate(items):
        for other in items[index + 1:]:
            overlap = one.outline & other.outline
            if not overlap.empty() and overlap.width() > 0 and overlap.height() > 0:
                raise BlockError(f"{block.cell}: {one.name} overlaps {other.name} by "
                                 f"{overlap.width() / 1000:g} x {overlap.height() / 1000:g} um")


# ============================================================================
# Nets of the description against the schematic
# ============================================================================

def check_nets(block, items, subcircuit, source):
    """Every port on the net the schematic gives it, each named once; returns port ref: net."""
    by_name = {item.name: item for item in items}
    schematic = {f"{item.name}.{port}": net for item in items for port, (net, _) in item.ports.items()}
    named = {}
    for net_name, net in block.nets.items():
        if net.pin is not None and net.pin not in SIDES:
            raise BlockError(f"{block.cell}: net {net_name} has its pin on side {net.pin}, not N, S, E or W")
        for ref in net.ports:
            instance, _, port = ref.partition(".")
            if instance not in by_name:
                raise BlockError(f"{block.cell}: net {net_name} names port {ref}, but {instance} is not placed")
            if ref not in schematic:
                raise BlockError(f"{block.cell}: net {net_name} names port {ref}, which {instance} does not have")
            if ref in named:
                raise BlockError(f"{block.cell}: port {ref} is named twice, on net {named[ref]} and on net {net_name}")
            named[ref] = net_name
            if schematic[ref] != net_name:
                raise BlockError(f"{block.cell}: net {net_name} names port {ref}, which {source} puts on {schematic[ref]}")
    members = {}
    for ref, net in schematic.items():
        members.setdefault(net, []).append(ref)
    for net_name, refs in members.items():
        if len(refs) < 2 and net_name not in subcircuit.ports:
            continue
        for ref in refs:
            if ref not in named:
                raise BlockError(f"{block.cell}: net {net_name} is left open at port {ref}")
    for port in subcircuit.ports:
        if port not in block.nets:
            raise BlockError(f"{block.cell}: net {port} is a port of {block.cell} but the description has no such net")
        if block.nets[port].pin is None:
            raise BlockError(f"{block.cell}: net {port} is a port of {block.cell} but has no pin side")
    for net_name, net in block.nets.items():
        if net.pin is not None and net_name not in subcircuit.ports:
            raise BlockError(f"{block.cell}: net {net_name} has a pin but is no port of {block.cell}")
    return named


def net_width(block, name, layer):
    """Width of the straps of a net on a layer; a stated width too narrow for the peak stops the build.

    A strap is at least as wide as its current needs and wide enough that the
    square where two straps cross holds the vias for that current.
    """
    net = block.nets[name]
    first = net.ports[0] if net.ports else "its pin"
    carrying = width_for(layer, net.peak_ma)
    needed = carrying
    while via_array(Art(), tech.VIA2, db.Box(0, 0, needed, needed)) < cuts_for(tech.VIA2, net.peak_ma):
        needed += 10
    if net.width is None:
        return needed
    if net.width < carrying:
        raise BlockError(f"{block.cell}: net {name}: a strap of {net.width / 1000:g} um on "
                         f"{tech.LAYER_NAMES[layer]} carries {capacity_ma(layer, net.width):g} mA, "
                         f"less than the {net.peak_ma:g} mA peak, from port {first}")
    if net.width < needed:
        held = via_array(Art(), tech.VIA2, db.Box(0, 0, net.width, net.width))
        raise BlockError(f"{block.cell}: net {name}: a strap of {net.width / 1000:g} um leaves room for {held} vias "
                         f"where it crosses another, {held * tech.CUT_CURRENT_MA[tech.VIA2]:g} mA against the "
                         f"{net.peak_ma:g} mA peak, from port {first}")
    return net.width


def check_port(block, ref, net, port, across):
    peak = block.nets[net].peak_ma
    if capacity_ma(port.layer, across) < peak:
        raise BlockError(f"{block.cell}: net {net}: port {ref} is {across / 1000:g} um wide on "
                         f"{tech.LAYER_NAMES[port.layer]}, {capacity_ma(port.layer, across):g} mA "
                         f"against the net's {peak:g} mA peak")


# ============================================================================
# Rows and channels
# ============================================================================

def lay_rows(block, rows, plan):
    """Set each row on the channel below it and give every track its height."""
    base = 0
    for row, members_of_row in enumerate(rows):
        if not members_of_row:
            raise BlockError(f"{block.cell}: row {row} places nothing")
        cursor = previous = None
        lowest = min((one.outline.bottom for one in members_of_row if one.device is not None), default=0)
        for item in members_of_row:
            if item.x is not None:
                left = item.x
            elif previous is None:
                left = 0
            elif item.device is not None and previous.device is not None:
                left = cursor + device_gap(previous, item)
            else:
                left = cursor
            lift = -lowest if item.device is not None else -item.outline.bottom
            shift(item, db.Vector(left - item.outline.left, base + lift))
            cursor, previous = item.outline.right, item

        # An empty or narrow channel leaves the rows closer than the wells allow.
        rise = row_rise([one for lower in rows[:row] for one in lower], members_of_row)
        if rise:
            for item in members_of_row:
                shift(item, db.Vector(0, rise))
        members_of_row.sort(key=lambda one: one.outline.left)
        top = max(one.outline.top for one in members_of_row)
        nets = list(block.channels[row]) if row < len(block.channels) else []
        y = top + CHANNEL_MARGIN
        for net in nets:
            lane(block, plan.tracks, (row, net), net, f"channel {row} has a track for {net}",
                 f"channel {row} has two tracks for {net}")
            width = net_width(block, net, ROUTE_LAYER)
            plan.tracks[(row, net)] = {"y": (y, y + width), "x": None}
            y += width + TRACK_SPACE
        base = (y - TRACK_SPACE if nets else top) + CHANNEL_MARGIN
    if len(block.channels) > len(rows):
        raise BlockError(f"{block.cell}: {len(block.channels)} channels for {len(rows)} rows")
    check_overlaps(block, [item for members_of_row in rows for item in members_of_row])


def shift(item, move):
    item.trans = db.Trans(move) * item.trans
    item.outline = item.outline.moved(move)
    item.ports = {name: (net, Port(port.layer, port.box.moved(move), port.side)) for name, (net, port) in item.ports.items()}


def lane(block, lanes, key, net, what, twice):
    """A track or spine must carry a net of the description, once."""
    if net not in block.nets:
        raise BlockError(f"{block.cell}: {what}, which is no net of the description")
    if key in lanes:
        raise BlockError(f"{block.cell}: {twice}")


def lay_spines(block, items, plan):
    for side, nets in (("W", block.left), ("E", block.right)):
        edge = (min(item.outline.left for item in items) - SPINE_MARGIN if side == "W"
                else max(item.outline.right for item in items) + SPINE_MARGIN)
        for net in nets:
            lane(block, plan.spines, (side, net), net, f"a spine for {net}", f"two spines for {net} on side {side}")
            width = net_width(block, net, CROSS_LAYER)
            x = (edge - width, edge) if side == "W" else (edge, edge + width)
            plan.spines[(side, net)] = {"x": x, "y": None}
            edge = x[0] - TRACK_SPACE if side == "W" else x[1] + TRACK_SPACE


def widen(span, low, high):
    return [low, high] if span is None else [min(span[0], low), max(span[1], high)]


# ============================================================================
# Straps from the ports
# ============================================================================

def connect(block, rows, plan):
    """Plan a strap from every port of every net to its track, spine, neighbour or edge."""
    located = {f"{item.name}.{name}": (item, net, port) for members_of_row in rows for item in members_of_row
               for name, (net, port) in item.ports.items()}
    linked = set()
    for net_name, net in block.nets.items():
        for ref in net.ports:
            if ref in linked:
                continue
            item, _, port = located[ref]
            side = port.side
            if side in ("N", "S"):
                check_port(block, ref, net_name, port, port.box.width())
                channel = item.row if side == "N" else item.row - 1
                if (channel, net_name) in plan.tracks:
                    vertical(block, plan, ref, net_name, port, port.box.center().x, channel)
                elif (channel < 0 or channel >= len(block.channels)) and net.pin == side:
                    plan.edges.append((net_name, port.layer, port.box, side, True))
                else:
                    raise BlockError(f"{block.cell}: net {net_name} is left open at port {ref}: "
                                     f"no track of {net_name} in the channel {'above' if side == 'N' else 'below'} it")
                continue
            if side in ("E", "W"):
                check_port(block, ref, net_name, port, port.box.height())
                members_of_row = rows[item.row]
                index = members_of_row.index(item)
                step = 1 if side == "E" else -1
                neighbour = members_of_row[index + step] if 0 <= index + step < len(members_of_row) else None
                if neighbour is not None:
                    facing = [(name, other) for name, (other_net, other) in neighbour.ports.items()
                              if other_net == net_name and other.side == OPPOSITE[side]
                              and f"{neighbour.name}.{name}" in net.ports]
                    if facing:
                        name, other = facing[0]
                        joined = link(block, plan, ref, net_name, port, other, side)
                        linked.add(f"{neighbour.name}.{name}")
                        if len(net.ports) > 2 or net.pin is not None:
                            turn(block, plan, ref, item, net_name, joined)
                        continue
                elif (side, net_name) in plan.spines:
                    to_spine(block, plan, net_name, port, side)
                    continue
                elif net_name == block.substrate:
                    plan.ring_ties.append((net_name, port, side))
                    continue
                elif net.pin == side:
                    plan.edges.append((net_name, port.layer, port.box, side, True))
                    continue
            turn(block, plan, ref, item, net_name, port)


def turn(block, plan, ref, item, net, port):
    """A side port with a neighbour in the way, or a port inside a cell, rises or falls to a channel."""
    direction = block.reach.get(ref)
    if direction is None:
        direction = "N" if (item.row, net) in plan.tracks else "S"
    if direction not in ("N", "S"):
        raise BlockError(f"{block.cell}: port {ref} reaches {direction}, not N or S")
    channel = item.row if direction == "N" else item.row - 1
    if (channel, net) not in plan.tracks:
        raise BlockError(f"{block.cell}: net {net} is left open at port {ref}: no track of {net} in the channel "
                         f"{'above' if direction == 'N' else 'below'} it")
    width = net_width(block, net, CROSS_LAYER)
    if port.side == "E":
        x = port.box.right - width // 2
    elif port.side == "W":
        x = port.box.left + width // 2
    else:
        x = tech.snap(port.box.center().x)
    vertical(block, plan, ref, net, port, x, channel)


def vertical(block, plan, ref, net, port, x, channel):
    width = net_width(block, net, CROSS_LAYER)
    track = plan.tracks[(channel, net)]
    bottom, top = track["y"]
    x = tech.snap(x - width // 2)
    if port.box.bottom >= top:
        box = db.Box(x, bottom, x + width, port.box.top)
    else:
        box = db.Box(x, port.box.bottom, x + width, top)
    plan.straps.append(Strap(net, CROSS_LAYER, box))
    if port.layer != CROSS_LAYER:
        plan.vias.append((net, box & port.box, port.layer, CROSS_LAYER, f"port {ref}"))
    plan.vias.append((net, db.Box(box.left, bottom, box.right, top), ROUTE_LAYER, CROSS_LAYER,
                      f"the track of {net} in channel {channel}"))
    track["x"] = widen(track["x"], box.left, box.right)


def link(block, plan, ref, net, port, other, side):
    """Two facing side ports of one net, joined straight across the gap."""
    left, right = (port, other) if side == "E" else (other, port)
    bottom, top = max(left.box.bottom, right.box.bottom), min(left.box.top, right.box.top)
    if capacity_ma(port.layer, top - bottom) < block.nets[net].peak_ma:
        raise BlockError(f"{block.cell}: net {net}: port {ref} meets its neighbour over {max(top - bottom, 0) / 1000:g} um, "
                         f"too little for {block.nets[net].peak_ma:g} mA")
    if left.layer != right.layer:
        raise BlockError(f"{block.cell}: net {net}: port {ref} faces a port on another metal")
    box = db.Box(left.box.right - LINK_OVERLAP, bottom, right.box.left + LINK_OVERLAP, top)
    plan.straps.append(Strap(net, port.layer, box))
    return Port(port.layer, box, None)


def to_spine(block, plan, net, port, side):
    spine = plan.spines[(side, net)]
    height = max(port.box.height(), width_for(port.layer, block.nets[net].peak_ma))
    centre = tech.snap(port.box.center().y)
    bottom, top = centre - height // 2, centre - height // 2 + height
    if side == "W":
        box = db.Box(spine["x"][0], bottom, port.box.left, top)
    else:
        box = db.Box(port.box.right, bottom, spine["x"][1], top)
    plan.straps.append(Strap(net, port.layer, box))
    plan.vias.append((net, db.Box(spine["x"][0], bottom, spine["x"][1], top), port.layer, CROSS_LAYER,
                      f"the {side} spine of {net}"))
    spine["y"] = widen(spine["y"], bottom, top)
    plan.side_straps.setdefault((net, side), box)


def join_spines(block, plan):
    """Every track of a net with a spine runs to the spine."""
    for (channel, net), track in plan.tracks.items():
        bottom, top = track["y"]
        for side in ("W", "E"):
            spine = plan.spines.get((side, net))
            if spine is None:
                continue
            track["x"] = widen(track["x"], *spine["x"])
            spine["y"] = widen(spine["y"], bottom, top)
            plan.vias.append((net, db.Box(spine["x"][0], bottom, spine["x"][1], top), ROUTE_LAYER, CROSS_LAYER,
                              f"the {side} spine of {net} in channel {channel}"))
        if track["x"] is None:
            raise BlockError(f"{block.cell}: the track of {net} in channel {channel} joins nothing")
    for (side, net), spine in plan.spines.items():
        if spine["y"] is None:
            raise BlockError(f"{block.cell}: the {side} spine of {net} joins nothing")


# ============================================================================
# Edge, pins and the drawing
# ============================================================================

def keep_out_of(item):
    """What a substrate ring must keep clear of around a device."""
    placed = item.device
    box = grow(placed.outline, tech.PWB_F).transformed(item.trans)
    box += grow(placed.well, tech.NW_F).transformed(item.trans)
    if not placed.buried.empty():
        box += grow(placed.buried, tech.NBL_F).transformed(item.trans)
    return box


def free_x(block, plan, items, net, width, bottom, top):
    """The leftmost place for a vertical pin strap that keeps clear of every other vertical strap, its own net's too."""
    others = db.Region()
    for strap in plan.straps:
        if strap.layer == CROSS_LAYER:
            others.insert(strap.box)
    for item in items:
        others.insert(item.art.flat(CROSS_LAYER).transformed(item.trans))
    for spine in plan.spines.values():
        others.insert(db.Box(spine["x"][0], spine["y"][0], spine["x"][1], spine["y"][1]))
    space = SPACE[CROSS_LAYER]
    left = min(item.outline.left for item in items)
    right = max(item.outline.right for item in items)
    for x in range(tech.snap_up(left), right - width, 50):
        box = db.Box(x - space, bottom, x + width + space, top)
        if not others.interacting(db.Region(box)).count():
            return x
    raise BlockError(f"{block.cell}: no room for the pin strap of {net}")


def finish(block, items, plan, subcircuit):
    art = Art()
    for item in items:
        if item.cell is not None:
            art.place_cell(item.name, item.cell, item.art, item.trans,
                           {port: net for port, (net, _) in item.ports.items()})
        else:
            art.place(item.art, 0, 0, trans=item.trans)
    inner = db.Box()
    for item in items:
        inner += item.outline
    for strap in plan.straps:
        inner += strap.box
    for track in plan.tracks.values():
        inner += db.Box(track["x"][0], track["y"][0], track["x"][1], track["y"][1])
    for spine in plan.spines.values():
        inner += db.Box(spine["x"][0], spine["y"][0], spine["x"][1], spine["y"][1])
    pins = []
    if block.substrate is not None:
        keep_out = db.Box()
        for item in items:
            keep_out += keep_out_of(item) if item.device is not None else item.outline
        keep_out += grow(inner, TRACK_SPACE)
        keep_out = db.Box(tech.snap_down(keep_out.left), tech.snap_down(keep_out.bottom),
                          tech.snap_up(keep_out.right), tech.snap_up(keep_out.top))
        ring, outside = guard_ring(art, "guard", block.substrate, keep_out, list(art.devices))
        boundary = grow(outside, PIN_LENGTH)
        pins.append((block.substrate, tech.METAL1, db.Box(boundary.left, ring.bottom, ring.left + TIE, ring.bottom + TIE), "W"))
        for net, port, side in plan.ring_ties:
            height = max(port.box.height(), width_for(port.layer, block.nets[net].peak_ma))
            centre = tech.snap(port.box.center().y)
            bottom, top = centre - height // 2, centre - height // 2 + height
            band = (db.Box(ring.left, bottom, ring.left + TIE, top) if side == "W"
                    else db.Box(ring.right - TIE, bottom, ring.right, top))
            plan.straps.append(Strap(net, port.layer, db.Box(band.left, bottom, port.box.left, top) if side == "W"
                                     else db.Box(port.box.right, bottom, band.right, top)))
            if port.layer != tech.METAL1:
                plan.vias.append((net, band, tech.METAL1, port.layer, "the substrate ring"))
        for (channel, net), track in plan.tracks.items():
            if net == block.substrate:
                bottom, top = track["y"]
                track["x"] = widen(track["x"], ring.left, ring.left + TIE)
                plan.vias.append((net, db.Box(ring.left, bottom, ring.left + TIE, top), tech.METAL1, ROUTE_LAYER,
                                  "the substrate ring"))
    else:
        boundary = grow(inner, EDGE_MARGIN)

    def to_edge(net, layer, box, side):
        if side == "W":
            strap = db.Box(boundary.left, box.bottom, box.right, box.top)
            tip = db.Box(boundary.left, box.bottom, boundary.left + PIN_LENGTH, box.top)
        elif side == "E":
            strap = db.Box(box.left, box.bottom, boundary.right, box.top)
            tip = db.Box(boundary.right - PIN_LENGTH, box.bottom, boundary.right, box.top)
        elif side == "N":
            strap = db.Box(box.left, box.bottom, box.right, boundary.top)
            tip = db.Box(box.left, boundary.top - PIN_LENGTH, box.right, boundary.top)
        else:
            strap = db.Box(box.left, boundary.bottom, box.right, box.top)
            tip = db.Box(box.left, boundary.bottom, box.right, boundary.bottom + PIN_LENGTH)
        plan.straps.append(Strap(net, layer, strap))
        pins.append((net, layer, tip, side))

    edged = set()
    for net, layer, box, side, _ in plan.edges:
        if net not in edged:
            to_edge(net, layer, box, side)
            edged.add(net)
    for net_name, net in block.nets.items():
        if net.pin is None or net_name in edged or net_name == block.substrate:
            continue
        tracks = sorted((channel, track) for (channel, name), track in plan.tracks.items() if name == net_name)
        if net.pin in ("W", "E") and tracks:
            track = tracks[0][1]
            to_edge(net_name, ROUTE_LAYER, db.Box(track["x"][0], track["y"][0], track["x"][1], track["y"][1]), net.pin)
        elif net.pin in ("W", "E") and (net_name, net.pin) in plan.side_straps:
            to_edge(net_name, plan_layer(plan, net_name, plan.side_straps[(net_name, net.pin)]),
                    plan.side_straps[(net_name, net.pin)], net.pin)
        elif net.pin in ("N", "S") and tracks:
            channel, track = tracks[-1] if net.pin == "N" else tracks[0]
            width = net_width(block, net_name, CROSS_LAYER)
            bottom, top = track["y"]
            span = (bottom, boundary.top) if net.pin == "N" else (boundary.bottom, top)
            if net.pin_x is not None:
                x = boundary.left + round(net.pin_x * 1000)
                if x % PLACE_GRID:
                    raise BlockError(f"{block.cell}: the pin of {net_name} at x = {net.pin_x:g} um is off the placement grid")
            else:
                x = free_x(block, plan, items, net_name, width, *span)
            box = db.Box(x, span[0], x + width, span[1])
            track["x"] = widen(track["x"], box.left, box.right)
            plan.vias.append((net_name, db.Box(box.left, bottom, box.right, top), ROUTE_LAYER, CROSS_LAYER,
                              f"the pin of {net_name}"))
            to_edge(net_name, CROSS_LAYER, box, net.pin)
        else:
            raise BlockError(f"{block.cell}: net {net_name} has no track or side port to carry its pin to side {net.pin}")

    for (channel, net), track in plan.tracks.items():
        plan.straps.append(Strap(net, ROUTE_LAYER, db.Box(track["x"][0], track["y"][0], track["x"][1], track["y"][1])))
    for (side, net), spine in plan.spines.items():
        plan.straps.append(Strap(net, CROSS_LAYER, db.Box(spine["x"][0], spine["y"][0], spine["x"][1], spine["y"][1])))

    # vias: metal on each level, and enough cuts for the peak current
    for net, box, lower, upper, where in plan.vias:
        first, last = sorted((METALS.index(lower), METALS.index(upper)))
        for level in range(first, last + 1):
            plan.straps.append(Strap(net, METALS[level], pad(METALS[level], box) if first < level < last else box))
        fewest = via_stack(art, box, lower, upper)
        needed = max(cuts_for(tech.VIA1, block.nets[net].peak_ma), 1)
        if fewest is not None and fewest < needed:
            raise BlockError(f"{block.cell}: net {net}: {fewest} vias at {where} carry "
                             f"{fewest * tech.CUT_CURRENT_MA[tech.VIA2]:g} mA against the net's {block.nets[net].peak_ma:g} mA peak")
    check_clearance(block, items, plan)
    for strap in plan.straps:
        art.add(strap.layer, strap.box)
    for net, layer, box, side in pins:
        pin(art, net, layer, box, side)
    art.add(tech.BOUNDARY, boundary)
    unlabelled = [port for port in subcircuit.ports if port not in art.ports]
    if unlabelled:
        raise BlockError(f"{block.cell}: ports with no pin in the layout: {', '.join(unlabelled)}")
    return art


def plan_layer(plan, net, box):
    for strap in plan.straps:
        if strap.net == net and strap.box == box:
            return strap.layer
    raise BlockError(f"no strap of {net} at {box}")


def check_clearance(block, items, plan):
    """Straps of different nets, and straps and the placed cells, keep the metal spacing."""
    by_layer = {}
    for strap in plan.straps:
        by_layer.setdefault(strap.layer, {}).setdefault(strap.net, db.Region()).insert(strap.box)
    for layer, nets in by_layer.items():
        space = SPACE[layer]
        names = sorted(nets)
        for index, one in enumerate(names):
            grown = nets[one].merged().sized(space - 1)
            for other in names[index + 1:]:
                touch = grown & nets[other]
                if not touch.is_empty():
                    box = touch.bbox()
                    raise BlockError(f"{block.cell}: nets {one} and {other} come closer than {space / 1000:g} um on "
                                     f"{tech.LAYER_NAMES[layer]} near ({box.center().x / 1000:g}, {box.center().y / 1000:g}) um")
        for item in items:
            shapes = item.art.flat(layer).transformed(item.trans).merged()
            if shapes.is_empty():
                continue
            for net, region in nets.items():
                own = db.Region()
                for name, (port_net, port) in item.ports.items():
                    if port_net == net and port.layer == layer:
                        own.insert(port.box)
                foreign = shapes.not_interacting(own) if not own.is_empty() else shapes
                touch = region.merged().sized(space - 1) & foreign
                if not touch.is_empty():
                    box = touch.bbox()
                    raise BlockError(f"{block.cell}: net {net} runs into {item.name} on {tech.LAYER_NAMES[layer]} near "
                                     f"({box.center().x / 1000:g}, {box.center().y / 1000:g}) um")


def compose(block, netlist_path, library):
    """Draw a composed block from its description and its schematic netlist."""
    subcircuit = netlist.read_subckt(netlist_path, block.cell)
    items, members = items_of(block, subcircuit, netlist_path)
    plan = Plan(block)
    rows = [[item for item in items if item.row == row] for row in range(len(block.rows))]
    for item in items:
        draw_item(block, item, members[item.name], library)
    lay_rows(block, rows, plan)
    check_nets(block, items, subcircuit, netlist_path)
    lay_spines(block, items, plan)
    connect(block, rows, plan)
    join_spines(block, plan)
    return finish(block, items, plan, subcircuit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m genstack build", description="draw cells from their block descriptions")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--blocks", default="blocks", type=Path)
    parser.add_argument("--netlists", default="build/netlist", type=Path)
    parser.add_argument("--out", default="build/gds", type=Path)
    args = parser.parse_args(argv)
    library = Library(args.blocks, args.netlists)
    try:
        for cell in args.cells:
            block = load(args.blocks / f"{cell}.py")
            art = draw(block, args.netlists / f"{cell}.spice", library)
            path = views.write_gds(art, cell, args.out / f"{cell}.gds")
            box = art.bbox()
            print(f"{cell}: {box.width() / 1000:g} um x {box.height() / 1000:g} um -> {path}")
    except (BlockError, netlist.NetlistError, stack.StackError, RouteError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0

