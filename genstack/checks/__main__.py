# ----------------------------------------------------------------------------
# __main__.py    command line for the project checks
# ----------------------------------------------------------------------------

import argparse
import sys

from genstack.checks import rings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m genstack.checks")
    commands = parser.add_subparsers(dest="command", required=True)
    ring_command = commands.add_parser("rings", help="guard-ring closure of every *.rings.json in a folder")
    ring_command.add_argument("folder", help="folder holding CELL.gds and CELL.rings.json")
    arguments = parser.parse_args(argv)

    if arguments.command == "rings":
        return rings.check_folder(arguments.folder)
    return 2


if __name__ == "__main__":
    sys.exit(main())
