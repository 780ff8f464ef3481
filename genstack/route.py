# ----------------------------------------------------------------------------
# route.py    shape sets, ports, contact and via arrays, straps, labels
# ----------------------------------------------------------------------------

import dataclasses
import math

import klayout.db as db

from . import tech

SIDES = {"N": db.Vector(0, 1), "S": db.Vector(0, -1), "E": db.Vector(1, 0), "W": db.Vector(-1, 0)}
METALS = (tech.METAL1, tech.METAL2, tech.METAL3)
PIN_LAYERS = {tech.METAL1: (tech.METAL1_PIN, tech.METAL1_TEXT),
              tech.METAL2: (tech.METAL2_PIN, tech.METAL2_TEXT),
              tech.METAL3: (tech.METAL3_PIN, tech.METAL3_TEXT)}


class RouteError(ValueError):
    pass


@dataclasses.dataclass
class Label:
    text: str
    layer: tuple
    x: int
    y: int


@dataclasses.dataclass
class Ring:
    name: str
    kind: str        # ptap or ntap
    net: str
    box: db.Box      # outer edge of the tap diffusion
    width: int
    devices: list


@dataclasses.dataclass
class Port:
    """A pin of a cell: its metal, its box, and the cell edge its exit reaches (None inside the cell)."""

    layer: tuple
    box: db.Box
    side: str = None

    def transformed(self, trans):
        side = None
        if self.side is not None:
            turned = trans * SIDES[self.side]      # a vector turns but does not move
            side = next(name for name, vector in SIDES.items() if vector == turned)
        return Port(self.layer, self.box.transformed(trans), side)


@dataclasses.dataclass
class Instance:
    """A cell placed as a GDS instance."""

    name: str
    cell: str
    art: "Art"
    trans: db.Trans


class Art:
    """Shapes by layer in nm, with the labels, rings, device boxes and placed cells drawn among them."""

    def __init__(self):
        self.regions = {}
        self.labels = []
        self.rings = []
        self.devices = {}
        self.ports = {}
        self.instances = []

    def add(self, layer, shape):
        region = self.regions.setdefault(layer, db.Region())
        region.insert(shape)
        return shape

    def box(self, layer, left, bottom, right, top):
        return self.add(layer, db.Box(left, bottom, right, top))

    def region(self, layer):
        """This cell's own shapes on a layer, without those of placed cells."""
        return self.regions.get(layer, db.Region()).dup()

    def flat(self, layer):
        """The shapes on a layer with those of every placed cell, in this cell's frame."""
        found = self.region(layer)
        for instance in self.instances:
            found.insert(instance.art.flat(layer).transformed(instance.trans))
        return found

    def layers(self):
        """Every layer drawn here or in a placed cell."""
        found = set(self.regions)
        for instance in self.instances:
            found |= instance.art.layers()
        return found

    def bbox(self, *layers):
        found = db.Box()
        for layer, region in self.regions.items():
            if not layers or layer in layers:
                found += region.bbox()
        for instance in self.instances:
            found += instance.art.bbox(*layers).transformed(instance.trans)
        return found

    def label(self, text, layer, x, y):
        self.labels.append(Label(text, layer, x, y))

    def carry(self, other, trans, prefix, nets=None):
        """Bring the rings and device boxes of a placed shape set into this frame.

        nets maps the ports of a placed cell to this cell's nets; a ring on a
        net inside the placed cell is listed under PREFIX/NET.
        """
        for ring in other.rings:
            net = ring.net if nets is None else nets.get(ring.net, prefix + ring.net)
            self.rings.append(Ring(prefix + ring.name, ring.kind, net, ring.box.transformed(trans), ring.width,
                                   [prefix + name for name in ring.devices]))
        for name, box in other.devices.items():
            self.devices[prefix + name] = box.transformed(trans)

    def place(self, other, dx, dy, prefix="", trans=None):
        """Copy another shape set into this one, flat, moved by (dx, dy) or by a transformation."""
        move = trans if trans is not None else db.Trans(dx, dy)
        for layer, region in other.regions.items():
            self.regions.setdefault(layer, db.Region()).insert(region.transformed(move))
        for label in other.labels:
            point = move * db.Point(label.x, label.y)
            self.labels.append(Label(label.text, label.layer, point.x, point.y))
        for instance in other.instances:
            self.instances.append(Instance(prefix + instance.name, instance.cell, instance.art, move * instance.trans))
        self.carry(other, move, prefix)
        return move

    def place_cell(self, name, cell, other, trans, nets=None):
        """Place another cell as an instance; its rings and devices are carried up under NAME/."""
        self.instances.append(Instance(name, cell, other, trans))
        self.carry(other, trans, name + "/", nets)
        return {port: one.transformed(trans) for port, one in other.ports.items()}


# ============================================================================
# Current density
# ============================================================================

def capacity_ma(layer, width):
    """DC current a line of the given width (nm) may carry on a metal."""
    limits = tech.CURRENT[layer]
    if width <= limits["narrow"]:
        return limits["fixed_ma"]
    return limits["ma_per_um"] * width / 1000


def width_for(layer, peak_ma):
    """Narrowest line on a 10 nm step, at least the rule minimum, that carries the peak current."""
    minimum = tech.M1_A if layer == tech.METAL1 else tech.MN_A
    width = max(minimum, 10 * math.ceil(minimum / 10))
    while capacity_ma(layer, width) < peak_ma:
        width += 10
    return width


def cuts_for(cut, peak_ma):
    return max(1, math.ceil(peak_ma / tech.CUT_CURRENT_MA[cut] - 1e-9))


# ============================================================================
# Contact and via arrays
# ============================================================================

def cut_positions(start, stop, size, space, margin):
    """Centred cut positions (lower edges) along one axis inside [start, stop]."""
    room = stop - start - 2 * margin
    count = max(0, (room + space) // (size + space))
    if count == 0:
        return []
    used = count * size + (count - 1) * space
    first = tech.snap_down(start + margin + (room - used) // 2)
    return [first + n * (size + space) for n in range(count)]


def cut_array(art, layer, box, size, space, margin_x, margin_y):
    """Fill a box with square cuts; returns how many were drawn."""
    xs = cut_positions(box.left, box.right, size, space, margin_x)
    ys = cut_positions(box.bottom, box.top, size, space, margin_y)
    for x in xs:
        for y in ys:
            art.box(layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def contacts(art, box, margin_x=tech.CNT_C, margin_y=tech.CNT_C):
    return cut_array(art, tech.CONT, box, tech.CNT_A, tech.CNT_B, margin_x, margin_y)


# cut: metal below, metal above, size, space, space in arrays over 3 x 3, end cap
CUTS = {
    tech.VIA1: (tech.METAL1, tech.METAL2, tech.V1_A, tech.V1_B, tech.V1_B1, tech.V1_C1),
    tech.VIA2: (tech.METAL2, tech.METAL3, tech.VN_A, tech.VN_B, tech.VN_B1, tech.VN_C1),
}


def via_array(art, cut, box, margin_x=None, margin_y=None):
    """Cuts of one via layer in a box that both metals cover; the margins give the metal end caps.

    A cut that would come too close to one already drawn is left out, so two
    arrays of one net may overlap. Returns the cuts inside the box.
    """
    _, _, size, space, wide_space, cap = CUTS[cut]
    margin_x = cap if margin_x is None else margin_x
    margin_y = cap if margin_y is None else margin_y
    xs = cut_positions(box.left, box.right, size, space, margin_x)
    ys = cut_positions(box.bottom, box.top, size, space, margin_y)
    if len(xs) > 3 and len(ys) > 3:
        space = wide_space
        xs = cut_positions(box.left, box.right, size, space, margin_x)
        ys = cut_positions(box.bottom, box.top, size, space, margin_y)
    drawn = art.regions.get(cut, db.Region())
    near = drawn.interacting(db.Region(box.enlarged(space + size, space + size))) if not drawn.is_empty() else db.Region()
    for x in xs:
        for y in ys:
            one = db.Box(x, y, x + size, y + size)
            if near.is_empty() or near.interacting(db.Region(one.enlarged(wide_space - 1, wide_space - 1))).is_empty():
                art.add(cut, one)
    return art.regions.get(cut, db.Region()).inside(db.Region(box)).count()


def vias1(art, box, margin_x=tech.V1_C1, margin_y=tech.V1_C1):
    """Via1 cuts in a box that Metal1 and Metal2 both cover."""
    return via_array(art, tech.VIA1, box, margin_x, margin_y)


MIN_AREA = {tech.METAL1: tech.M1_D, tech.METAL2: tech.MN_D, tech.METAL3: tech.MN_D}


def pad(layer, box):
    """A metal pad over a box, lengthened along its longer side to the layer's least area."""
    if box.area() >= MIN_AREA[layer]:
        return box
    if box.width() >= box.height():
        grow_by = tech.snap_up((MIN_AREA[layer] / box.height() - box.width()) / 2)
        return box.enlarged(grow_by, 0)
    grow_by = tech.snap_up((MIN_AREA[layer] / box.width() - box.height()) / 2)
    return box.enlarged(0, grow_by)


def via_stack(art, box, lower, upper):
    """Metal on every layer from lower to upper over a box, and the cuts between them.

    Returns the fewest cuts of any level, or None where lower and upper are the same metal.
    """
    first, last = sorted((METALS.index(lower), METALS.index(upper)))
    fewest = None
    for level in range(first, last + 1):
        art.add(METALS[level], pad(METALS[level], box) if first < level < last else box)
    for cut, (below, above, *_rest) in CUTS.items():
        if first <= METALS.index(below) and METALS.index(above) <= last:
            count = via_array(art, cut, box)
            fewest = count if fewest is None else min(fewest, count)
    return fewest


def strap(art, layer, box, via_box=None):
    """A metal strap; where via_box is given, Via1 cuts join Metal1 and Metal2 there."""
    art.add(layer, box)
    if via_box is not None:
        art.add(tech.METAL1, via_box)
        art.add(tech.METAL2, via_box)
        if vias1(art, via_box) == 0:
            raise ValueError(f"no room for a via in {via_box}")


def pin(art, name, layer, box, side=None):
    """A port: a pin shape and a label at its centre, on the metal's own pin and text layers.

    side names the cell edge that the pin reaches, or None for a pin inside the cell.
    """
    pin_layer, text_layer = PIN_LAYERS[layer]
    art.add(layer, box)
    art.add(pin_layer, box)
    centre = box.center()
    art.label(name, text_layer, centre.x, centre.y)
    art.ports[name] = Port(layer, box, side)
