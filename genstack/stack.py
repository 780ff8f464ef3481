# ----------------------------------------------------------------------------
# stack.py    N-high device stacks, each device in its own well
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from . import tech
from .devices import MODELS
from .route import Art, pin
from .wells import HIGH_WELL, TIE, device, grow, guard_ring, place_device

WELL_OF = {"sg13_hv_nmos": "tub", "sg13_hv_pmos": "nwell"}
PIN_LENGTH = 1000


@dataclasses.dataclass
class SupplyPlan:
    """The highest voltage that each level of a stack can reach, from the supply end."""

    peaks: list

    def high(self, level):
        return self.peaks[level] > HIGH_WELL


class StackError(ValueError):
    pass


def chain(instances):
    """Check that each device's source is the drain of the one below it."""
    for lower, upper in zip(instances, instances[1:]):
        if upper.s != lower.d:
            raise StackError(f"{upper.name} has its source on {upper.s}, not on {lower.name}'s drain {lower.d}")


def well_gap(left, right):
    """Space between two NWells so that the PWell left between them meets NW.b1, NBL.c and NBL.d.

    A PWell:block ring takes PWell away, so its width counts against the gap.
    """
    blocked = (left.outline.right - left.well.right) + (right.well.left - right.outline.left)
    both_buried = not left.buried.empty() and not right.buried.empty()
    gap = max(tech.NW_B1, tech.NBL_D, tech.NBL_C if both_buried else 0) + blocked
    if both_buried:
        gap = max(gap, tech.NBL_C + (left.buried.right - left.well.right) + (right.well.left - right.buried.left))
    return tech.snap_up(gap)


def draw(instances, plan, substrate, well=None, guards=()):
    """Draw the devices side by side from the supply end, chained drain to source.

    Returns the shape set with its ports labelled. A well of None takes the kind that
    the model asks for (isolated tub for NMOS, NWell for PMOS); "substrate" leaves a
    single NMOS in the substrate inside the guard ring. guards names the nets of
    more n-tap guard rings, from the inside out, around the substrate ring.
    """
    if not instances:
        raise StackError("a stack needs at least one device")
    if len(plan.peaks) != len(instances):
        raise StackError(f"the supply plan gives {len(plan.peaks)} levels for {len(instances)} devices")
    chain(instances)
    placed = []
    for level, instance in enumerate(instances):
        if instance.model not in WELL_OF:
            raise StackError(f"{instance.name}: model {instance.model} is not an hv MOS")
        kind = well or WELL_OF[instance.model]
        if kind != "substrate" and instance.b != instance.s:
            raise StackError(f"{instance.name}: bulk {instance.b} must be tied to its source {instance.s}")
        if kind == "substrate" and instance.b != substrate:
            raise StackError(f"{instance.name}: a device in the substrate has its bulk on {substrate}")
        drawn = device(MODELS_BY_NAME[instance.model], nm(instance.w * instance.m), nm(instance.l), instance.fingers * instance.m)
        placed.append(place_device(instance.name, drawn, kind, instance.s, instance.d, plan.high(level)))

    # side by side, wells apart by their rules
    art, frames, cursor = Art(), [], 0
    for index, one in enumerate(placed):
        if index:
            cursor += well_gap(placed[index - 1], one) + (placed[index - 1].well.right - placed[index - 1].outline.right)
            cursor += one.outline.left - one.well.left
        dx = cursor - one.outline.left
        art.place(one.art, dx, 0)
        frames.append(dx)
        cursor = one.outline.right + dx

    # substrate guard ring
    keep_out = db.Box()
    for one, dx in zip(placed, frames):
        keep_out += grow(one.outline, tech.PWB_F).moved(dx, 0)
        keep_out += grow(one.well, tech.NW_F).moved(dx, 0)
        if not one.buried.empty():
            keep_out += grow(one.buried, tech.NBL_F).moved(dx, 0)
    keep_out = db.Box(tech.snap_down(keep_out.left), tech.snap_down(keep_out.bottom), tech.snap_up(keep_out.right), tech.snap_up(keep_out.top))
    names = [one.name for one in placed]
    ring, outside = guard_ring(art, "guard", substrate, keep_out, names)
    taps = [(substrate, ring)]
    for index, net in enumerate(guards):
        tap, outside = guard_ring(art, f"guard{index + 2}", net, outside, names, "ntap", tech.NW_F)
        taps.append((net, tap))
    ring = outside
    edge = grow(ring, PIN_LENGTH)

    # The outermost tap ring's pin runs out to the west edge; a ring inside
    # another keeps its pin on its own corner, because Metal1 cannot cross.
    tie_pins = []
    for index, (net, tap) in enumerate(taps):
        if index == len(taps) - 1:
            tie_pins.append((net, tech.METAL1, db.Box(edge.left, tap.bottom, tap.left + TIE, tap.bottom + TIE), "W"))
        else:
            tie_pins.append((net, tech.METAL1, db.Box(tap.left, tap.bottom, tap.left + PIN_LENGTH * 2, tap.bottom + TIE), None))

    # links between neighbours
    for index in range(1, len(placed)):
        left = placed[index - 1].drain.moved(frames[index - 1], 0)
        right = placed[index].source.moved(frames[index], 0)
        bottom, top = max(left.bottom, right.bottom), min(left.top, right.top)
        if top - bottom < tech.MN_A:
            raise StackError(f"{instances[index - 1].name} and {instances[index].name} have exits at different heights")
        pin(art, instances[index - 1].d, tech.METAL2, db.Box(left.right - 100, bottom, right.left + 100, top))

    # ports at the edge
    first, last = placed[0].source.moved(frames[0], 0), placed[-1].drain.moved(frames[-1], 0)
    art.box(tech.METAL2, edge.left, first.bottom, first.right, first.top)
    pin(art, instances[0].s, tech.METAL2, db.Box(edge.left, first.bottom, ring.left, first.top), "W")
    art.box(tech.METAL2, last.left, last.bottom, edge.right, last.top)
    pin(art, instances[-1].d, tech.METAL2, db.Box(ring.right, last.bottom, edge.right, last.top), "E")
    for one, dx, instance in zip(placed, frames, instances):
        gate = one.gate.moved(dx, 0)
        art.box(tech.METAL2, gate.left, gate.bottom, gate.right, edge.top)
        pin(art, instance.g, tech.METAL2, db.Box(gate.left, ring.top, gate.right, edge.top), "N")
    for net, layer, box, side in tie_pins:
        pin(art, net, layer, box, side)
    art.add(tech.BOUNDARY, edge)
    return art


MODELS_BY_NAME = {model: kind for kind, model in MODELS.items()}


def nm(micrometres):
    return tech.snap(micrometres * 1000)
