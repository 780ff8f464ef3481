# ----------------------------------------------------------------------------
# kitlvs.py    the kit's KLayout LVS run on every cell
# ----------------------------------------------------------------------------

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from genstack.netlist import NetlistError, read_subckt

KIT_SCRIPT   = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
TIME_LIMIT   = 300    # s per cell
PARALLEL     = 2
MATCH        = "INFO : Congratulations! Netlists match."
MISMATCH     = "ERROR : Netlists don't match"
LOG_HEADER   = "# Logfile created on "
SHELL_SAFE   = re.compile(r"[\w./+-]+")
LOG_LINE     = re.compile(r"\d{4}-\d\d-\d\d \d\d:\d\d:\d\d [+-]\d{4}: Memory Usage \(\d+K\) : (?P<message>.*)")

# The kit's reader ignores ng and the default simplify merges parallel
# fingers, so a wrong finger count would still match. Every finger is
# therefore written as its own device and the run keeps them apart.
KIT_OPTIONS  = ("--run_mode=deep", "--no_simplify", "--top_lvl_pins")


class InputError(Exception):
    pass


@dataclass
class Verdict:
    cell: str
    passed: bool
    reason: str
    seconds: float = 0.0
    compared: list = field(default_factory=list)
    uncompared: list = field(default_factory=list)


# ============================================================================
# Schematic netlist for the kit's reader
# ============================================================================

def decimal_text(value):
    return f"{Decimal(repr(value)).normalize():f}"


def finger_width(instance, path):
    width_nm = Decimal(repr(instance.w)) * 1000 / instance.fingers
    if width_nm != width_nm.to_integral_value():
        raise InputError(f"{path}, line {instance.line}: W of {instance.name} does not split "
                         f"into {instance.fingers} fingers of whole nm")
    return f"{(width_nm / 1000).normalize():f}u"


def kit_lines(source, cell, written):
    """The subcircuit of `cell` with one M line per finger and one R line per rppd, after those of the cells it places."""
    try:
        subckt = read_subckt(source, cell)
    except NetlistError as error:
        raise InputError(str(error)) from None
    if not subckt.instances and not subckt.calls and not subckt.resistors:
        raise InputError(f"{source}: .subckt {cell} has no device for the kit's LVS to compare")
    lines = []
    for call in subckt.calls:
        if call.cell.lower() not in written:
            lines += kit_lines(source, call.cell, written)
    lines += [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for instance in subckt.instances:
        width = finger_width(instance, source)
        length = decimal_text(instance.l)
        lines.append(f"* {instance.name} w={decimal_text(instance.w)}u l={length}u "
                     f"ng={instance.fingers} m={instance.m}")
        nets = " ".join(instance.nets)
        for index in range(1, instance.fingers * instance.m + 1):
            lines.append(f"M{instance.name}_{index} {nets} {instance.model} w={width} l={length}u")
    for resistor in subckt.resistors:
        sizes = (f"w={decimal_text(resistor.w)}u l={decimal_text(resistor.l)}u "
                 f"ps={decimal_text(resistor.space)}u b={resistor.bends}")
        lines.append(f"* {resistor.name} {sizes} m={resistor.m}")
        for index in range(1, resistor.m + 1):
            lines.append(f"R{resistor.name}_{index} {' '.join(resistor.nets)} {resistor.model} {sizes}")
    for call in subckt.calls:
        lines.append(f"X{call.name} {' '.join(call.nets)} {call.cell}")
    lines.append(f".ends {subckt.name}")
    written.add(cell.lower())
    return lines


def write_kit_netlist(source, cell, target):
    """Rewrite the xschem netlist of `cell` with one M line per finger, placed cells first."""
    lines = [f"* {cell} for the kit's LVS reader, one device per finger"]
    lines += kit_lines(source, cell, set())
    lines.append(".end")
    Path(target).write_text("\n".join(lines) + "\n")
    return read_subckt(source, cell)


def read_verdict(log_path):
    """(passed, reason) from the layout log that run_lvs.py had klayout write."""
    log_path = Path(log_path)
    try:
        text = log_path.read_text(encoding="utf-8")
    except FileNotFoundError:
        return False, f"run_lvs.py wrote no log {log_path}"
    except (OSError, UnicodeDecodeError) as error:
        return False, f"cannot read log {log_path} ({getattr(error, 'strerror', None) or error})"

    lines = text.splitlines()
    if not lines or not lines[0].startswith(LOG_HEADER):
        return False, f"log {log_path} does not start with a new-log header"

    matches = mismatches = 0
    for number, line in enumerate(lines[1:], 2):
        parsed = LOG_LINE.fullmatch(line)
        if parsed is None:
            return False, f"log {log_path}, line {number}: cannot parse '{line[:80]}'"
        matches += parsed["message"] == MATCH
        mismatches += parsed["message"] == MISMATCH

    if matches and mismatches:
        return False, f"log {log_path} holds both a match and a mismatch"
    if mismatches:
        return False, "netlists don't match"
    if matches > 1:
        return False, f"log {log_path} holds {matches} match lines"
    if not matches:
        return False, f"log {log_path} holds no verdict"
    return True, "netlists match"


def read_extracted_pins(path, cell):
    """Pins of .SUBCKT `cell` in the extracted netlist that run_lvs.py wrote."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read extracted netlist {path} ({getattr(error, 'strerror', None) or error})")

    header = None
    for line in text.splitlines():
        if header is not None:
            if not line.startswith("+"):
                break
            header += line[1:].split()
            continue
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].upper() == ".SUBCKT" and tokens[1].lower() == cell.lower():
            header = tokens[2:]
    if header is None:
        raise InputError(f"extracted netlist {path} has no .SUBCKT {cell}")
    return header


# ============================================================================
# One cell
# ============================================================================

def kit_script(pdk_root):
    if not pdk_root:
        raise InputError("PDK_ROOT is not set")
    script = Path(pdk_root) / KIT_SCRIPT
    if not script.is_file():
        raise InputError(f"the kit's LVS script {script} does not exist")
    return script


def run_kit(command, folder, time_limit):
    """Return code of run_lvs.py, or None after the time limit."""
    with open(folder / "run_lvs.out", "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            return process.wait(timeout=time_limit)
        except subprocess.TimeoutExpired:
            # run_lvs.py starts klayout through a shell, so the whole group goes.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return None


def check_cell(cell, gds_dir, netlist_dir, run_root, pdk_root=None, time_limit=TIME_LIMIT):
    start = time.monotonic()

    def verdict(passed, reason, **extra):
        return Verdict(cell, passed, reason, time.monotonic() - start, **extra)

    gds = Path(gds_dir).resolve() / f"{cell}.gds"
    folder = Path(run_root).resolve() / cell
    try:
        script = kit_script(pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT"))
        if shutil.which("klayout") is None:
            raise InputError("klayout is not on PATH, and run_lvs.py calls it by name")
        if not gds.is_file():
            raise InputError(f"layout {gds} does not exist")

        # run_lvs.py hands its paths to the shell unquoted.
        for path in (gds, folder):
            if not SHELL_SAFE.fullmatch(str(path)):
                raise InputError(f"path {path} holds characters that run_lvs.py would pass unquoted to the shell")

        # Fresh run folder
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        netlist = folder / f"{cell}.kit.spice"
        subckt = write_kit_netlist(Path(netlist_dir) / f"{cell}.spice", cell, netlist)
    except InputError as error:
        return verdict(False, str(error))

    command = [sys.executable, str(script), f"--layout={gds}", f"--netlist={netlist}",
               f"--run_dir={folder}", f"--topcell={cell}", *KIT_OPTIONS]
    code = run_kit(command, folder, time_limit)
    if code is None:
        return verdict(False, f"no verdict within {time_limit} s")
    if code != 0:
        return verdict(False, f"run_lvs.py exited with {code}, see {folder / 'run_lvs.out'}")

    # The deck names its log and netlist after the layout file up to its first dot.
    stem = gds.name.split(".")[0]
    passed, reason = read_verdict(folder / f"{stem}.log")
    if not passed:
        if reason == "netlists don't match":
            reason += f", see {folder / (stem + '.lvsdb')}"
        return verdict(False, reason)

    try:
        pins = read_extracted_pins(folder / f"{stem}_extracted.cir", cell)
    except InputError as error:
        return verdict(False, str(error))
    compared = {pin.lower() for pin in pins}
    uncompared = [port for port in subckt.ports if port.lower() not in compared]
    return verdict(True, reason, compared=pins, uncompared=uncompared)


# ============================================================================
# Command line
# ============================================================================

def describe(verdict):
    if not verdict.passed:
        return f"kitlvs {verdict.cell} FAIL: {verdict.reason}"
    text = f"kitlvs {verdict.cell} pass ({verdict.seconds:.1f} s), compared pins {' '.join(verdict.compared)}"
    if verdict.uncompared:
        text += f", not compared {' '.join(verdict.uncompared)}"
    return text


def check_cells(cells, gds_dir, netlist_dir, run_root, out=None, pdk_root=None, time_limit=TIME_LIMIT):
    out = out or sys.stdout
    if not cells:
        print("kitlvs: no cell given", file=out)
        return 1
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        print(f"kitlvs: {' '.join(repeated)} given more than once", file=out)
        return 1

    def run(cell):
        try:
            return check_cell(cell, gds_dir, netlist_dir, run_root, pdk_root, time_limit)
        except Exception as error:
            return Verdict(cell, False, f"check stopped: {error!r}")

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        verdicts = list(pool.map(run, cells))

    for verdict in verdicts:
        print(describe(verdict), file=out)
    passed = sum(verdict.passed for verdict in verdicts)
    print(f"kitlvs: {passed} pass, {len(verdicts) - passed} fail", file=out)
    return 0 if passed == len(verdicts) else 1
