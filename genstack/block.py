# ----------------------------------------------------------------------------
# block.py    block descriptions and the build of their layouts
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import importlib.util
import sys
from pathlib import Path

from . import netlist, stack, views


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
    if not isinstance(block, Block):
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


def draw(block, netlist_path):
    subcircuit = netlist.read_subckt(netlist_path, block.cell)
    art = stack.draw(instances(block, subcircuit, netlist_path), block.plan, block.substrate, block.well, block.guards)
    unlabelled = [port for port in subcircuit.ports if port not in art.ports]
    if unlabelled:
        raise BlockError(f"{block.cell}: ports with no pin in the layout: {', '.join(unlabelled)}")
    return art


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m genstack build", description="draw cells from their block descriptions")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--blocks", default="blocks", type=Path)
    parser.add_argument("--netlists", default="build/netlist", type=Path)
    parser.add_argument("--out", default="build/gds", type=Path)
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            block = load(args.blocks / f"{cell}.py")
            art = draw(block, args.netlists / f"{cell}.spice")
            path = views.write_gds(art, cell, args.out / f"{cell}.gds")
            box = art.bbox()
            print(f"{cell}: {box.width() / 1000:g} um x {box.height() / 1000:g} um -> {path}")
    except (BlockError, netlist.NetlistError, stack.StackError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0

