# ----------------------------------------------------------------------------
# junctions.py    well junctions placed into a simulation netlist
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from . import netlist, stack
from .devices import MODELS
from .wells import BLOCK_WIDTH, device, place_device

HEADER = "* {cell}: simulation netlist with well junctions, written by python3 -m genstack junctions"


class JunctionError(ValueError):
    pass


# ============================================================================
# Planned wells of a cell without layout
# ============================================================================

def planned(subcircuit, high=()):
    """A CELL_wells subcircuit of the wells genstack would draw for each device.

    Every NMOS gets the tub and every PMOS the NWell of genstack.wells, sized
    for its W, L and fingers. A tub whose NWell ring (the drain) or an NWell
    (the source) sits on a net in `high` gets the PWell:block ring.
    """
    lines = [f".subckt {subcircuit.name}_wells {' '.join(subcircuit.ports)}"]
    for instance in subcircuit.instances:
        kind = stack.MODELS_BY_NAME.get(instance.model)
        if kind is None:
            raise JunctionError(f"{subcircuit.path}, line {instance.line}: {instance.name} is no hv MOS")
        if instance.b != instance.s:
            raise JunctionError(f"{subcircuit.path}, line {instance.line}: {instance.name} has its bulk off its source")
        drawn = device(kind, stack.nm(instance.w * instance.m), stack.nm(instance.l), instance.fingers * instance.m)
        well_kind = stack.WELL_OF[MODELS[kind]]
        ring_net = instance.d if well_kind == "tub" else instance.s
        placed = place_device(instance.name, drawn, well_kind, instance.s, instance.d, ring_net in high)
        box = placed.well
        block = f"{BLOCK_WIDTH / 1000:.3f}u" if ring_net in high else "0.000u"
        sizes = f"l={box.width() / 1000:.4f}u w={box.height() / 1000:.4f}u xd={block}"
        if well_kind == "tub":
            lines.append(f"X{instance.name} {instance.s} {instance.d} GND isolbox {sizes}")
        else:
            lines.append(f"X{instance.name} {instance.s} GND ddnwpsub {sizes}")
    if "GND" not in subcircuit.ports:
        raise JunctionError(f"{subcircuit.path}: {subcircuit.name} has no GND port for the substrate")
    lines.append(f".ends {subcircuit.name}_wells")
    return "\n".join(lines) + "\n"


# ============================================================================
# Insertion
# ============================================================================

def subckt_names(text):
    return {match.group(1).lower(): match.group(1)
            for match in re.finditer(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def body(fragment, cell):
    """The junction lines of a CELL_wells fragment, whose nets are the cell's own."""
    lines = [line for line in fragment.splitlines() if line.strip() and not line.startswith("*")]
    if not lines or lines[0].split()[:2] != [".subckt", f"{cell}_wells"] or lines[-1].split()[:1] != [".ends"]:
        raise JunctionError(f"the fragment of {cell} is no single {cell}_wells subcircuit")
    inner = lines[1:-1]
    if not inner or any(not line[:1] in "xX" for line in inner):
        raise JunctionError(f"the fragment of {cell} holds a line that is no junction instance")
    return [line.split(None, 1)[0] + "_well " + line.split(None, 1)[1] for line in inner]


def insert(text, fragments):
    """The netlist with the junction lines of each cell in `fragments` placed inside its subcircuit.

    Each junction instance gains a _well suffix on its name. Because the lines sit
    inside the cell, they reach its internal nets as well as its ports.
    """
    out, current, done = [], None, set()
    known = {cell.lower(): cell for cell in fragments}
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            current = known.get(words[1].lower())
        elif keyword == ".ends" and current is not None:
            if current in done:
                raise JunctionError(f".subckt {current} is defined twice")
            out += body(fragments[current], current)
            done.add(current)
            current = None
        out.append(line)
    missing = sorted(set(fragments) - done)
    if missing:
        raise JunctionError(f"no .subckt {', '.join(missing)} in the netlist")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m genstack junctions",
                                     description="place well junctions into a simulation netlist")
    parser.add_argument("netlist", type=Path, help="netlist of the cell, with its subcells")
    parser.add_argument("cell")
    parser.add_argument("--drawn", action="append", default=[], type=Path, metavar="CELL.wells.spice",
                        help="junctions written from a cell's GDS")
    parser.add_argument("--planned", action="append", default=[], metavar="CELL",
                        help="a subcell without layout: its junctions come from the wells genstack would draw")
    parser.add_argument("--high", action="append", default=[], metavar="NET",
                        help="a net of a planned subcell that passes 9.9 V")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        if args.cell.lower() not in subckt_names(text):
            raise JunctionError(f"{args.netlist}: no .subckt {args.cell}")
        fragments = {}
        for path in args.drawn:
            fragment = path.read_text()
            names = list(subckt_names(fragment).values())
            if len(names) != 1 or not names[0].endswith("_wells"):
                raise JunctionError(f"{path}: holds no single CELL_wells subcircuit")
            fragments[names[0][:-len("_wells")]] = fragment
        for cell in args.planned:
            fragments[cell] = planned(netlist.read_subckt(args.netlist, cell), set(args.high))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(HEADER.format(cell=args.cell) + "\n" + insert(text, fragments))
    except (OSError, JunctionError, netlist.NetlistError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: junctions of {', '.join(sorted(fragments))} -> {args.out}")
    return 0
