# ----------------------------------------------------------------------------
# route.py    shape sets, contact and via arrays, straps, labels
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from . import tech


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


class Art:
    """Shapes by layer in nm, with the labels, rings and device boxes drawn among them."""

    def __init__(self):
        self.regions = {}
        self.labels = []
        self.rings = []
        self.devices = {}
        self.ports = {}

    def add(self, layer, shape):
        region = self.regions.setdefault(layer, db.Region())
        region.insert(shape)
        return shape

    def box(self, layer, left, bottom, right, top):
        return self.add(layer, db.Box(left, bottom, right, top))

    def region(self, layer):
        return self.regions.get(layer, db.Region()).dup()

    def bbox(self, *layers):
        found = db.Box()
        for layer, region in self.regions.items():
            if not layers or layer in layers:
                found += region.bbox()
        return found

    def label(self, text, layer, x, y):
        self.labels.append(Label(text, layer, x, y))

    def place(self, other, dx, dy, prefix=""):
        """Copy another shape set into this one, moved by (dx, dy)."""
        move = db.Trans(dx, dy)
        for layer, region in other.regions.items():
            self.regions.setdefault(layer, db.Region()).insert(region.transformed(move))
        for label in other.labels:
            self.labels.append(Label(label.text, label.layer, label.x + dx, label.y + dy))
        for ring in other.rings:
            self.rings.append(Ring(prefix + ring.name, ring.kind, ring.net, ring.box.moved(dx, dy), ring.width,
                                   [prefix + name for name in ring.devices]))
        for name, box in other.devices.items():
            self.devices[prefix + name] = box.moved(dx, dy)
        return move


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


def vias1(art, box, margin_x=tech.V1_C1, margin_y=tech.V1_C1):
    """Via1 cuts in a box that Metal1 and Metal2 both cover; the margins give the metal end caps."""
    xs = cut_positions(box.left, box.right, tech.V1_A, tech.V1_B, margin_x)
    ys = cut_positions(box.bottom, box.top, tech.V1_A, tech.V1_B, margin_y)
    if len(xs) > 3 and len(ys) > 3:
        xs = cut_positions(box.left, box.right, tech.V1_A, 290, margin_x)
        ys = cut_positions(box.bottom, box.top, tech.V1_A, 290, margin_y)
    for x in xs:
        for y in ys:
            art.box(tech.VIA1, x, y, x + tech.V1_A, y + tech.V1_A)
    return len(xs) * len(ys)


def strap(art, layer, box, via_box=None):
    """A metal strap; where via_box is given, Via1 cuts join Metal1 and Metal2 there."""
    art.add(layer, box)
    if via_box is not None:
        art.add(tech.METAL1, via_box)
        art.add(tech.METAL2, via_box)
        if vias1(art, via_box) == 0:
            raise ValueError(f"no room for a via in {via_box}")


def pin(art, name, layer, box):
    """A port: a pin shape and a label at its centre, on the metal's own pin and text layers."""
    pin_layer = {tech.METAL1: tech.METAL1_PIN, tech.METAL2: tech.METAL2_PIN}[layer]
    text_layer = {tech.METAL1: tech.METAL1_TEXT, tech.METAL2: tech.METAL2_TEXT}[layer]
    art.add(layer, box)
    art.add(pin_layer, box)
    centre = box.center()
    art.label(name, text_layer, centre.x, centre.y)
    art.ports[name] = (layer, box)
