# ----------------------------------------------------------------------------
# __main__.py    command line of genstack
# ----------------------------------------------------------------------------

import sys

from . import block, junctions

COMMANDS = {"build": block.main, "junctions": junctions.main}

if len(sys.argv) < 2 or sys.argv[1] not in COMMANDS:
    print(f"usage: python3 -m genstack {{{'|'.join(COMMANDS)}}} ...", file=sys.stderr)
    sys.exit(2)
sys.exit(COMMANDS[sys.argv[1]](sys.argv[2:]))
