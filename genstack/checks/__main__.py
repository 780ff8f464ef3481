# ----------------------------------------------------------------------------
# __main__.py    command line for the project checks
# ----------------------------------------------------------------------------

import argparse
import sys

from genstack.checks import kitlvs, rings, stress, wells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m genstack.checks")
    commands = parser.add_subparsers(dest="command", required=True)
    ring_command = commands.add_parser("rings", help="guard-ring closure of every *.rings.json in a folder")
    ring_command.add_argument("folder", help="folder holding CELL.gds and CELL.rings.json")
    lvs_command = commands.add_parser("kitlvs", help="the kit's KLayout LVS of each cell")
    lvs_command.add_argument("--gds", required=True, help="folder holding CELL.gds")
    lvs_command.add_argument("--netlists", required=True, help="folder holding the xschem CELL.spice")
    lvs_command.add_argument("--run-dir", required=True, help="folder for one run folder per cell")
    lvs_command.add_argument("cells", nargs="+", metavar="CELL")
    well_command = commands.add_parser("wells", help="isolated-well check, and the well junction netlists")
    well_command.add_argument("folder", help="folder holding CELL.gds")
    well_command.add_argument("cells", nargs="+")
    well_command.add_argument("--substrate", action="append", default=[], metavar="CELL",
                              help="a cell whose NMOS may sit in the substrate")
    well_command.add_argument("--netlists", help="folder of the schematic netlists, for the port order")
    well_command.add_argument("--spice", help="folder for CELL.wells.spice")
    stress_command = commands.add_parser("stress", help="largest terminal-pair and well voltages of a run")
    stress_command.add_argument("deck", help="the ngspice deck of the run")
    stress_command.add_argument("raw", help="the raw file the run wrote")
    stress_command.add_argument("--limit", type=stress.limit_value, metavar="VOLTS",
                                help="exit 1 when a terminal pair exceeds this")
    stress_command.add_argument("--figure", type=stress.figure_name, default="stress_v")
    stress_command.add_argument("--wells-figure", type=stress.figure_name, default="well_v")
    arguments = parser.parse_args(argv)

    if arguments.command == "rings":
        return rings.check_folder(arguments.folder)
    if arguments.command == "wells":
        if bool(arguments.spice) != bool(arguments.netlists):
            parser.error("--spice and --netlists go together")
        return wells.check_cells(arguments.folder, arguments.cells, arguments.substrate,
                                 arguments.netlists, arguments.spice)
    if arguments.command == "stress":
        if arguments.figure == arguments.wells_figure:
            parser.error("--figure and --wells-figure need two names")
        return stress.check(arguments.deck, arguments.raw, arguments.limit,
                            arguments.figure, arguments.wells_figure)
    if arguments.command == "kitlvs":
        return kitlvs.check_cells(arguments.cells, arguments.gds, arguments.netlists, arguments.run_dir)
    return 2


if __name__ == "__main__":
    sys.exit(main())
