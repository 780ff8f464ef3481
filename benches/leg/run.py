#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    a leg bench run by ngspice, saving every device terminal
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from genstack.checks import stress  # noqa: E402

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

# The crossings that the design document runs once outside CI
CROSSINGS = {
    "ss_cold_res_typ": ("mos_ss", "dio_ss", "res_typ", -20, 1.08),
    "ff_hot_vdd_low":  ("mos_ff", "dio_ff", "res_typ", 85, 1.08),
    "ss_cold_res_bcs": ("mos_ss", "dio_ss", "res_bcs", -20, 1.08),
    "ff_hot_res_wcs":  ("mos_ff", "dio_ff", "res_wcs", 85, 1.32),
}
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


class RunError(Exception):
    pass


def inline(deck):
    """The deck with every .include $ROOT/... replaced by the file's text."""
    lines = []
    for line in Path(deck).read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            path = ROOT / match.group(1)
            if not path.is_file():
                raise RunError(f"{deck}: included file {path} is missing")
            lines += path.read_text().splitlines()
        else:
            lines.append(line)
    return lines


def kit_header(corner):
    """Model sections, temperature and supplies of a corner, for a run outside the sign-off."""
    table = {**CORNERS, **CROSSINGS}
    if corner not in table:
        raise RunError(f"unknown corner {corner}")
    mos, diodes, resistors, temperature, vdd = table[corner]
    models = kit_models()
    return [
        f".lib {models / 'models' / 'cornerMOShv.lib'} {mos}",
        f".lib {models / 'models' / 'cornerDIO.lib'} {diodes}",
        f".lib {models / 'models' / 'cornerRES.lib'} {resistors}",
        f".temp {temperature}",
        f".param vdd = {vdd}",
        ".param vddh = 3.3",
        ".param vcc = 12.0",
    ]


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    models = Path(pdk_root or "") / KIT / "libs.tech" / "ngspice"
    if not pdk_root or not (models / ".spiceinit").is_file():
        raise RunError("the kit's ngspice folder under $PDK_ROOT is missing")
    return models


def terminal_saves(run):
    """.save lines for every device terminal and well net of the deck, which the stress measurement reads.

    The kit's MOS add internal nodes of their own, so a plain save of all
    nodes would hold several times more than the measurement needs.
    """
    circuit = stress.read_netlist(run)
    nodes = sorted({node for device in circuit.devices for node in device.terminals.values()} | set(circuit.wells))
    nodes = [node for node in nodes if node != "0"]
    lines = []
    for start in range(0, len(nodes), 8):
        lines.append(("+ " if start else ".save ") + " ".join(f"v({node})" for node in nodes[start:start + 8]))
    return lines


def write_run(deck, header, netlist, folder, fresh=True):
    """run.sp in the run folder: the deck's title, the header, the cells, the saves and the deck."""
    body = inline(deck)
    if fresh:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
    shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")
    if Path(netlist).resolve() != (folder / "cells.spice").resolve():
        shutil.copy(netlist, folder / "cells.spice")
    if not any(line.strip().lower().startswith(".save") for line in body):
        raise RunError(f"{deck} saves nothing of its own; the terminal saves would leave out its nodes and sources")
    lines = [body[0]] + header + [".include cells.spice"] + body[1:]
    run = folder / "run.sp"
    run.write_text("\n".join(lines) + "\n")
    try:
        saves = terminal_saves(run)
    except stress.StressError as error:
        raise RunError(f"{deck}: {error}") from None
    end = next((index for index, line in enumerate(lines) if line.strip().lower() in (".control", ".end")), len(lines))
    run.write_text("\n".join(lines[:end] + saves + lines[end:]) + "\n")
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a leg bench deck in ngspice, under the sign-off or on a "
                                                 "netlist of the project's; after --, the post script and its arguments")
    parser.add_argument("deck", type=Path)
    parser.add_argument("netlist", type=Path, nargs="?",
                        help="the cells' netlist outside the sign-off, for example build/sim/leg.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, help="run folder outside the sign-off, emptied first")
    argv = list(sys.argv[1:] if argv is None else argv)
    post = argv[argv.index("--") + 1:] if "--" in argv else []
    args = parser.parse_args(argv[:argv.index("--")] if "--" in argv else argv)
    signoff = "SIGNOFF_HEADER" in os.environ
    try:
        if signoff:
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            header = [f".include {os.environ['SIGNOFF_HEADER']}"]
            environment = dict(os.environ, OMP_NUM_THREADS="1")
        else:
            if args.netlist is None or args.out is None:
                raise RunError("outside the sign-off, give the netlist and --out")
            folder, netlist = args.out.resolve(), args.netlist
            header = kit_header(args.corner)
            environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1", SIGNOFF_DIR=str(folder),
                               SIGNOFF_CORNER=args.corner, SIGNOFF_VCC="12.0")
        if not Path(netlist).is_file():
            raise RunError(f"netlist {netlist} is missing")
        run = write_run(args.deck, header, netlist, folder, fresh=not signoff)
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=TIME_LIMIT)
        text = (folder / "run.log").read_text()
        if result.returncode != 0 or re.search(r"^\s*Error|aborted|[Tt]imestep too small", text, re.MULTILINE):
            raise RunError(f"ngspice failed, see {folder / 'run.log'}")
        if post:
            done = subprocess.run([sys.executable] + post, cwd=ROOT, env=environment, timeout=TIME_LIMIT)
            return done.returncode
    except (RunError, OSError, subprocess.TimeoutExpired) as error:
        print(f"run: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
