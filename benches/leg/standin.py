#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# standin.py    a leg bench run by ngspice on a netlist of the project's
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2"
TIME_LIMIT = 3600    # s for one deck

# corner: MOS section, diode section, resistor section, temperature, vdd
CORNERS = {
    "tt":      ("mos_tt", "dio_tt", "res_typ", 37, 1.2),
    "ss_cold": ("mos_ss", "dio_ss", "res_wcs", -20, 1.08),
    "ff_hot":  ("mos_ff", "dio_ff", "res_bcs", 85, 1.32),
    "sf":      ("mos_sf", "dio_tt", "res_typ", 37, 1.2),
    "fs":      ("mos_fs", "dio_tt", "res_typ", 37, 1.2),
}
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


class StandinError(Exception):
    pass


def inline(deck):
    """The deck with every .include $ROOT/... replaced by the file's text."""
    lines = []
    for line in Path(deck).read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            path = ROOT / match.group(1)
            if not path.is_file():
                raise StandinError(f"{deck}: included file {path} is missing")
            lines += path.read_text().splitlines()
        else:
            lines.append(line)
    return lines


def write_run(deck, netlist, corner, folder):
    if corner not in CORNERS:
        raise StandinError(f"unknown corner {corner}")
    pdk_root = os.environ.get("PDK_ROOT")
    models = Path(pdk_root or "") / KIT / "libs.tech" / "ngspice"
    if not pdk_root or not (models / ".spiceinit").is_file():
        raise StandinError("the kit's ngspice folder under $PDK_ROOT is missing")
    mos, diodes, resistors, temperature, vdd = CORNERS[corner]
    body = inline(deck)
    header = [
        body[0],
        f".lib {models / 'models' / 'cornerMOShv.lib'} {mos}",
        f".lib {models / 'models' / 'cornerDIO.lib'} {diodes}",
        f".lib {models / 'models' / 'cornerRES.lib'} {resistors}",
        f".temp {temperature}",
        f".param vdd = {vdd}",
        ".param vddh = 3.3",
        ".param vcc = 12.0",
        ".include cells.spice",
    ]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    shutil.copy(netlist, folder / "cells.spice")
    (folder / "run.sp").write_text("\n".join(header + body[1:]) + "\n")
    return folder / "run.sp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a leg bench deck on a netlist outside the sign-off; "
                                                 "after --, the post script and its arguments")
    parser.add_argument("deck", type=Path)
    parser.add_argument("netlist", type=Path, help="the cells' netlist, for example build/sim/leg.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True, help="run folder, emptied first")
    argv = list(sys.argv[1:] if argv is None else argv)
    post = argv[argv.index("--") + 1:] if "--" in argv else []
    args = parser.parse_args(argv[:argv.index("--")] if "--" in argv else argv)
    try:
        if not args.netlist.is_file():
            raise StandinError(f"netlist {args.netlist} is missing")
        run = write_run(args.deck, args.netlist, args.corner, args.out.resolve())
        environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1", SIGNOFF_DIR=str(run.parent),
                           SIGNOFF_CORNER=args.corner, SIGNOFF_VCC="12.0")
        with open(run.parent / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", run.name], cwd=run.parent, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=TIME_LIMIT)
        text = (run.parent / "run.log").read_text()
        if result.returncode != 0 or re.search(r"^\s*Error|aborted", text, re.MULTILINE):
            raise StandinError(f"ngspice failed, see {run.parent / 'run.log'}")
        if post:
            done = subprocess.run([sys.executable] + post, cwd=ROOT, env=environment, timeout=TIME_LIMIT)
            return done.returncode
    except (StandinError, OSError, subprocess.TimeoutExpired) as error:
        print(f"standin: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
