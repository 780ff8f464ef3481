# ----------------------------------------------------------------------------
# wells.py    isolated-well check and well junction netlists
# ----------------------------------------------------------------------------

import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

from genstack import netlist, tech
from genstack.checks.drawing import InputError, Nets, load, region

READ_LAYERS = (tech.ACTIV, tech.GATPOLY, tech.CONT, tech.METAL1, tech.PSD, tech.NWELL, tech.NBULAY,
               tech.PWELL_BLOCK, tech.THICKGATEOX, tech.POLYRES)
UNNAMED     = "?"


@dataclasses.dataclass
class Device:
    kind: str            # nmos, pmos or rppd
    box: db.Box
    gate: str
    ends: tuple = ()     # nets of an rppd's heads
    end_ids: tuple = dataclasses.field(default=(), repr=False)   # their extracted nets, named or not

    def __str__(self):
        centre = self.box.center()
        if self.kind == "rppd":
            return f"rppd at ({centre.x / 1000:.2f}, {centre.y / 1000:.2f}) um, ends {' and '.join(self.ends)}"
        return f"{self.kind} at ({centre.x / 1000:.2f}, {centre.y / 1000:.2f}) um, gate {self.gate}"


@dataclasses.dataclass
class Tie:
    kind: str            # ptap or ntap
    box: db.Box
    contacts: int
    net: str             # None where no Metal1 covers a contact
    shape: db.Polygon = dataclasses.field(default=None, repr=False)
    net_id: int = None   # the extracted net, named or not


@dataclasses.dataclass
class Well:
    """A tub, an NWell or the substrate, with what sits in it."""

    kind: str            # tub, nwell or substrate
    box: db.Box          # outer edge (a tub's NWell ring, an NWell, the whole cell)
    area: int = 0        # nm2 of an NWell, or of a tub's whole outline
    perimeter: int = 0   # nm
    block: int = 0       # PWell:block width beyond the NWell edge, nm
    devices: list = dataclasses.field(default_factory=list)
    ties: list = dataclasses.field(default_factory=list)        # p-taps of a tub, n-taps of an NWell
    ring_ties: list = dataclasses.field(default_factory=list)   # n-taps in a tub's NWell ring
    name: str = ""
    body: db.Region = dataclasses.field(default_factory=db.Region, repr=False)   # the NWell itself
    hole: db.Region = dataclasses.field(default_factory=db.Region, repr=False)   # a tub's p-well

    @property
    def net(self):
        return tie_net(self.ties)

    @property
    def ring_net(self):
        return tie_net(self.ring_ties)


@dataclasses.dataclass
class Report:
    cell: str
    wells: list
    problems: list
    devices: list = dataclasses.field(default_factory=list)
    ties: list = dataclasses.field(default_factory=list)
    layers: dict = dataclasses.field(default_factory=dict, repr=False)
    net_names: set = dataclasses.field(default_factory=set, repr=False)   # every labelled net, lower case


def tie_net(ties):
    nets = sorted({tie.net for tie in ties if tie.net is not None})
    return nets[0] if len(nets) == 1 else None


def centre_of(shape):
    return shape.bbox().center()


def where(box):
    centre = box.center()
    return f"({centre.x / 1000:.2f}, {centre.y / 1000:.2f}) um"


def inside(shape, container):
    return (db.Region(shape) - container).is_empty()


# ============================================================================
# Reading the drawing
# ============================================================================

def read(gds_path, cell_name):
    """Every well of a cell with its devices and ties, and the problems that no well owns."""
    layout, cell = load(gds_path, cell_name)
    layers = {layer: region(layout, cell, layer) for layer in READ_LAYERS}
    nets = Nets(layout, cell)
    problems = []

    # devices and taps; diffusion with a hole is a tap ring even where poly crosses it
    gates = layers[tech.ACTIV] & layers[tech.GATPOLY]
    crossed = layers[tech.ACTIV].interacting(gates)
    devices = []
    for polygon in crossed.each():
        if polygon.holes():
            continue
        shape = db.Region(polygon)
        kind = "pmos" if not (shape & layers[tech.PSD]).is_empty() else "nmos"
        poly = layers[tech.GATPOLY].interacting(shape)
        gate_contacts = (layers[tech.CONT] & poly) - layers[tech.ACTIV]
        gate = UNNAMED
        for contact in gate_contacts.each():
            if inside(contact, layers[tech.METAL1]):
                gate = nets.on_metal1(centre_of(contact)) or UNNAMED
                break
        devices.append(Device(kind, polygon.bbox(), gate))

    # resistors: a PolyRes body and the nets of the poly heads it touches
    for polygon in layers[tech.POLYRES].each():
        ends, end_ids = [], []
        for head in layers[tech.GATPOLY].interacting(db.Region(polygon)).each():
            net = net_id = None
            for contact in (layers[tech.CONT] & db.Region(head)).each():
                if inside(contact, layers[tech.METAL1]):
                    net = nets.on_metal1(centre_of(contact))
                    net_id = nets.identity(centre_of(contact))
                    break
            ends.append(net or UNNAMED)
            end_ids.append(net_id)
        if len(ends) != 2:
            problems.append(f"rppd at {where(polygon.bbox())} has {len(ends)} heads, not 2")
        devices.append(Device("rppd", polygon.bbox(), UNNAMED, tuple(ends), tuple(end_ids)))
    if not devices:
        problems.append("no device in the drawing")

    ties = []
    taps = [polygon for polygon in layers[tech.ACTIV].each()
            if polygon.holes() or (db.Region(polygon) & gates).is_empty()]
    for polygon in taps:
        shape = db.Region(polygon)
        doped = shape & layers[tech.PSD]
        if not doped.is_empty() and not inside(polygon, layers[tech.PSD]):
            problems.append(f"tap diffusion at {where(polygon.bbox())} is partly under pSD")
            continue
        kind = "ptap" if not doped.is_empty() else "ntap"
        cuts = layers[tech.CONT] & shape
        net = net_id = None
        for contact in cuts.each():
            if inside(contact, layers[tech.METAL1]):
                net = nets.on_metal1(centre_of(contact))
                net_id = nets.identity(centre_of(contact))
                break
        ties.append(Tie(kind, polygon.bbox(), cuts.count(), net, polygon, net_id))

    # NWells and tubs: a tub is the hole of an NWell ring that nBuLay covers
    wells = []
    for polygon in layers[tech.NWELL].each():
        body = db.Region(polygon)
        holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
        tub_holes = [hole for hole in holes if inside(hole, layers[tech.NBULAY])]
        if len(tub_holes) > 1:
            problems.append(f"NWell at {where(polygon.bbox())} closes {len(tub_holes)} tubs")
        kind = "tub" if tub_holes else "nwell"
        # a tub's junction to the substrate spans its whole outline, nBuLay included
        outline = db.Polygon(list(polygon.each_point_hull())) if tub_holes else polygon
        well = Well(kind, polygon.bbox(), outline.area(), outline.perimeter(), body=body,
                    hole=db.Region(tub_holes[0]) if tub_holes else db.Region())
        blocks = layers[tech.PWELL_BLOCK].interacting(db.Region(polygon.bbox()).sized(tech.PWB_A))
        if not blocks.is_empty():
            outer = blocks.bbox()
            box = polygon.bbox()
            well.block = min(box.left - outer.left, box.bottom - outer.bottom,
                             outer.right - box.right, outer.top - box.top)
        wells.append(well)
    substrate = Well("substrate", layers[tech.ACTIV].bbox())

    # devices into wells
    for device in devices:
        home = None
        if device.kind in ("pmos", "rppd"):
            home = next((well for well in wells if well.kind == "nwell" and inside(device.box, well.body)), None)
            if home is None:
                problems.append(f"{device} lies outside every NWell")
        else:
            home = next((well for well in wells if inside(device.box, well.hole)), None)
            if home is None:
                if any(not (db.Region(device.box) & well.body).is_empty() for well in wells):
                    problems.append(f"{device} overlaps an NWell")
                else:
                    home = substrate
        if home is not None:
            home.devices.append(device)

    # taps into wells
    for tie in ties:
        if tie.kind == "ntap":
            home = next((well for well in wells if inside(tie.shape, well.body)), None)
            if home is None:
                problems.append(f"n-tap at {where(tie.box)} lies outside every NWell")
            elif home.kind == "tub":
                home.ring_ties.append(tie)
            else:
                home.ties.append(tie)
        else:
            home = next((well for well in wells if inside(tie.shape, well.hole)), None)
            if home is None:
                if any(not (db.Region(tie.shape) & well.body).is_empty() for well in wells):
                    problems.append(f"p-tap at {where(tie.box)} overlaps an NWell")
                    continue
                home = substrate
            home.ties.append(tie)

    # names in drawing order, so the order of neighbours never changes a verdict
    wells.sort(key=lambda well: (well.box.left, well.box.bottom))
    counts = {}
    for well in wells:
        counts[well.kind] = counts.get(well.kind, 0) + 1
        well.name = f"{well.kind}{counts[well.kind]}"
    substrate.name = "substrate"
    return Report(cell_name, wells + [substrate], problems, devices, ties, layers, nets.names())


# ============================================================================
# Judging
# ============================================================================

def tie_problems(label, ties):
    if not ties:
        return [f"no {label}"]
    problems = []
    for tie in ties:
        if tie.contacts == 0:
            problems.append(f"{label} at {where(tie.box)} has no contact")
        elif tie.net is None:
            problems.append(f"{label} at {where(tie.box)} has no Metal1 over its contacts")
    nets = sorted({tie.net for tie in ties if tie.net is not None})
    if len(nets) > 1:
        problems.append(f"{label}s on different nets: {', '.join(nets)}")
    return problems


def well_problems(well, substrate_devices):
    """What is wrong with one well; substrate_devices allows NMOS in the substrate."""
    problems = []
    if well.kind == "substrate":
        if well.devices and not substrate_devices:
            problems += [f"{device} sits in the substrate, not in a tub" for device in well.devices]
        if well.ties or well.devices:
            problems += tie_problems("substrate tie", well.ties)
        return problems
    if len(well.devices) > 1:
        problems.append(f"{len(well.devices)} devices share it: " + "; ".join(str(device) for device in well.devices))
    if well.kind == "tub":
        problems += tie_problems("p-tap tie", well.ties)
        problems += tie_problems("n-tap tie on its NWell ring", well.ring_ties)
    else:
        problems += tie_problems("n-tap tie", well.ties)
        # an rppd's well is tied to one of its ends, named or not
        tied = {tie.net_id for tie in well.ties if tie.net_id is not None}
        for device in well.devices:
            if device.kind == "rppd" and tied and not (tied & (set(device.end_ids) - {None})):
                problems.append(f"its tie is on {well.net or UNNAMED}, on neither end of the {device}")
    return problems


def judge(report, substrate_devices=False):
    """Lines of the verdict and whether the cell passes."""
    lines = [f"wells {report.cell}: BROKEN: {problem}" for problem in report.problems]
    passed = not report.problems
    for well in report.wells:
        if well.kind == "substrate" and not well.devices and not well.ties:
            continue
        problems = well_problems(well, substrate_devices)
        passed = passed and not problems
        nets = f"net {well.net or UNNAMED}"
        if well.kind == "tub":
            nets += f", NWell ring {well.ring_net or UNNAMED}"
        devices = "; ".join(str(device) for device in well.devices) or "no device"
        verdict = "BROKEN: " + "; ".join(problems) if problems else "own"
        lines.append(f"well {report.cell}/{well.name} {well.kind} at {where(well.box)}, {nets}, {devices}: {verdict}")
    return lines, passed


# ============================================================================
# Junctions
# ============================================================================

def equivalent_sides(area, perimeter):
    """w and l (nm) of a rectangle with the given area and perimeter."""
    half = perimeter / 2
    root = half * half - 4 * area
    if area <= 0 or root < 0:
        raise ValueError(f"no rectangle has area {area} nm2 and perimeter {perimeter} nm")
    long_side = (half + math.sqrt(root)) / 2
    return long_side, half - long_side


def junctions(report, ports):
    """A subcircuit of the well junctions with the cell's own port list.

    Each tub gets the kit's isolbox (tub, NWell ring, substrate), each other
    NWell its ddnwpsub to the substrate, sized from the drawn NWell.
    """
    substrate = next(well for well in report.wells if well.kind == "substrate")
    bulk = substrate.net
    if bulk is None or bulk == UNNAMED:
        raise ValueError(f"{report.cell}: the substrate has no tie on a named net")
    lines = [f".subckt {report.cell}_wells {' '.join(ports)}"]
    for well in report.wells:
        if well.kind == "substrate":
            continue
        nets = [well.net] if well.kind == "nwell" else [well.net, well.ring_net]
        for net in nets:
            if net is None or net == UNNAMED:
                raise ValueError(f"{report.cell}/{well.name}: its tie is on no named net")
            if net not in ports:
                raise ValueError(f"{report.cell}/{well.name}: net {net} is not a port of the cell")
        long_side, short_side = equivalent_sides(well.area, well.perimeter)
        sizes = f"l={long_side / 1000:.4f}u w={short_side / 1000:.4f}u xd={well.block / 1000:.3f}u"
        if well.kind == "tub":
            lines.append(f"X{well.name} {well.net} {well.ring_net} {bulk} isolbox {sizes}")
        else:
            lines.append(f"X{well.name} {well.net} {bulk} ddnwpsub {sizes}")
    lines.append(f".ends {report.cell}_wells")
    return "\n".join(lines) + "\n"


def write_junctions(report, netlist_path, out_path):
    subcircuit = netlist.read_subckt(netlist_path, report.cell)
    text = junctions(report, list(subcircuit.ports))
    header = (f"* {report.cell}_wells: well junctions of {report.cell}, written by"
              f" python3 -m genstack.checks wells from its GDS\n")
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(header + text)
    return out_path


# ============================================================================
# Command
# ============================================================================

def check_cells(gds_dir, cells, substrate_cells=(), netlist_dir=None, spice_dir=None, out=None):
    out = out or sys.stdout
    if not cells:
        print("wells: no cell given", file=out)
        return 1
    failed = 0
    for cell in cells:
        try:
            report = read(Path(gds_dir) / f"{cell}.gds", cell)
            lines, passed = judge(report, cell in substrate_cells)
            if spice_dir is not None:
                path = write_junctions(report, Path(netlist_dir) / f"{cell}.spice", Path(spice_dir) / f"{cell}.wells.spice")
                lines.append(f"wells {cell}: junctions -> {path}")
        except (InputError, ValueError, netlist.NetlistError) as error:
            lines, passed = [f"wells {cell}: BROKEN: {error}"], False
        except Exception as error:
            lines, passed = [f"wells {cell}: BROKEN: check stopped: {error!r}"], False
        for line in lines:
            print(line, file=out)
        failed += not passed
    print(f"wells: {len(cells) - failed} cells pass, {failed} broken", file=out)
    return 1 if failed else 0
