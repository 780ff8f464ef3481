#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    stack on-resistance and CPU time benches
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
KIT = "ihp-sg13g2"

CURRENT = 3e-3          # A through every stack
FACTOR = 1.6            # largest simulated to calculated ratio either way
EDGE_STEP_MAX = 0.5e-9  # s, largest step across a G1 edge
EDGE_COUNT = 4
PHASE_CURRENT_TOLERANCE = 0.01
TIMEOUT = 900           # s per ngspice run


class BenchError(Exception):
    pass


# ============================================================================
# Corners and cells
# ============================================================================

CORNERS = {
    "tt":      {"lib": "mos_tt", "diodes": "dio_tt", "temp": 37.0,  "spread": "target"},
    "ss_cold": {"lib": "mos_ss", "diodes": "dio_ss", "temp": -20.0, "spread": "worst"},
}

PORTS = {
    "stack_n4": ["SNK", "G1", "G2", "G3", "G4", "n12", "n23", "n34", "EL", "GND"],
    "stack_p4": ["VCC", "G1", "G2", "G3", "G4", "p12", "p23", "p34", "EL", "GND"],
}

# Design sizes, kept apart from the netlist so that a wrong device in the
# netlist shows up as a ratio instead of moving both figures together.
SIZES = {
    "stack_n4": {"kind": "nmos", "w": 200e-6, "l": 0.6e-6},
    "stack_p4": {"kind": "pmos", "w": 400e-6, "l": 0.5e-6},
}

# ============================================================================
# Process figures of the hv devices at 27 C
# ============================================================================
# Threshold magnitudes in V, saturation currents in uA/um. Threshold and
# saturation current are both the short-channel figures, because the
# mobility is derived from that one device. The field_ entries place the
# effective vertical field, (VGS + field_vt x VT) / (6 tox), on the
# universal mobility curve mu0 / (1 + (E / field_e0) ^ field_nu).

PROCESS = {
    "nmos": {
        "vt":        {"target": 0.70,  "worst": 0.77},    # VTNHV10x045
        "idsat":     {"target": 560.0, "worst": 480.0},   # IDSNHV045
        "l_test":    0.45e-6,
        "leff_test": 0.31e-6,                             # LEFFNHV045
        "tox":       7.5e-9,                              # TGOX1PW
        "vsat":      1.0e5,                               # m/s
        "field_vt":  1.0,
        "field_e0":  0.9e8,                               # V/m
        "field_nu":  1.85,
    },
    "pmos": {
        "vt":        {"target": 0.65,  "worst": 0.71},    # VTPHV10x04
        "idsat":     {"target": 240.0, "worst": 190.0},   # IDSPHV04
        "l_test":    0.40e-6,
        "leff_test": 0.30e-6,                             # LEFFPHV04
        "tox":       7.3e-9,                              # TGOX1NW
        "vsat":      8.0e4,                               # m/s
        "field_vt":  1.5,
        "field_e0":  0.45e8,                              # V/m
        "field_nu":  1.0,
    },
}

TEST_VOLTAGE = 3.3      # VGS = VDS of the saturation current test
SPEC_TEMP = 27.0
EPS_OX = 3.9 * 8.854e-12
MOBILITY_EXPONENT = -1.5
VT_TEMPCO = -1.0e-3     # V/K on the threshold magnitude

# bias as in ron.cir
N_SOURCE = 1.0
N_GATE = 3.3
P_SUPPLY = 12.0
P_GATE1 = 9.9
P_MIDDLE_VSG = 1.5

# ============================================================================
# Figures
# ============================================================================

RON_FIGURES = (
    ["vds_n%d_v" % k for k in range(1, 5)] + ["ron_n4_ohm"]
    + ["vsd_p%d_v" % k for k in range(1, 5)] + ["ron_p4_ohm"]
    + ["vsd_p%d_fixed_v" % k for k in range(1, 5)] + ["ron_p4_fixed_ohm"]
)
PERIOD_FIGURES = ["i_cat_ma", "i_ano_ma", "timepoints"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*=\s*(" + NUMBER + r")\s*$")
NAME_START = re.compile(r"^\s*([A-Za-z_]\w*)(.*)$")
ERROR_LINE = re.compile(
    r"error|aborted|timestep too small|singular matrix|no convergence"
    r"|failed|not found|unknown subckt|can't find|cannot open|ignored|not a valid",
    re.IGNORECASE)
# ngspice moves on to its next homotopy after these two, and a final failure
# prints its own error line.
HOMOTOPY_LINE = re.compile(r"^\s*Warning: (?:Dynamic|True) gmin stepping failed\s*$")
CPU_LINE = re.compile(r"^\s*Total (?:CPU|elapsed) time \(seconds\) = (" + NUMBER + r")\s*$")
ANALYSIS_LINE = re.compile(r"^\s*Total analysis time \(seconds\) = (" + NUMBER + r")\s*$")


def parse_figures(text, names):
    """Return {name: value} for every expected name printed as name = number."""
    found = {}
    for line in text.splitlines():
        match = NAME_START.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        value = FIGURE_LINE.match(match.group(2))
        if not value:
            raise BenchError("garbled figure line: %r" % line.strip())
        number = float(value.group(1))
        if not math.isfinite(number):
            raise BenchError("figure %s is not finite" % name)
        if name in found:
            raise BenchError("figure %s printed twice" % name)
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return found


def parse_seconds(text, pattern, what):
    values = [float(m.group(1)) for m in map(pattern.match, text.splitlines()) if m]
    if len(values) != 1:
        raise BenchError("expected one %s line, found %d" % (what, len(values)))
    return values[0]


def error_lines(text):
    return [line.strip() for line in text.splitlines()
            if ERROR_LINE.search(line) and not HOMOTOPY_LINE.match(line)]


def within_factor(simulated, calculated, factor=FACTOR):
    if not (math.isfinite(simulated) and math.isfinite(calculated)):
        return False
    if simulated <= 0 or calculated <= 0:
        return False
    ratio = simulated / calculated
    return 1.0 / factor <= ratio <= factor


# ============================================================================
# Calculation from the process figures
# ============================================================================

def device_model(kind, spread):
    figures = PROCESS[kind]
    vt = figures["vt"][spread]
    idsat = figures["idsat"][spread]     # uA/um is A/m
    cox = EPS_OX / figures["tox"]
    overdrive = TEST_VOLTAGE - vt

    # velocity-saturated saturation current gives the field Ec from idsat
    ec_length = figures["vsat"] * cox * overdrive ** 2 / idsat - overdrive
    if ec_length <= 0:
        raise BenchError("%s saturation current above the velocity limit" % kind)
    ec = ec_length / figures["leff_test"]
    model = {
        "vt": vt,
        "cox": cox,
        "mobility": 2.0 * figures["vsat"] / ec,
        "vsat": figures["vsat"],
        "length_loss": figures["l_test"] - figures["leff_test"],
        "tox": figures["tox"],
        "field_vt": figures["field_vt"],
        "field_e0": figures["field_e0"],
        "field_nu": figures["field_nu"],
    }
    model["field_test"] = field_factor(model, TEST_VOLTAGE, vt)
    return model


def field_factor(model, vgs, vt):
    """Denominator of the universal mobility curve at this gate voltage."""
    field = (vgs + model["field_vt"] * vt) / (6.0 * model["tox"])
    return 1.0 + (field / model["field_e0"]) ** model["field_nu"]


def triode_drop(model, width, length, vgs, current, temp):
    """Drain-source voltage magnitude of one device carrying current, or None."""
    kelvin = temp + 273.15
    vt = model["vt"] + VT_TEMPCO * (temp - SPEC_TEMP)
    mobility = (model["mobility"] * (kelvin / (SPEC_TEMP + 273.15)) ** MOBILITY_EXPONENT
                * model["field_test"] / field_factor(model, vgs, vt))
    leff = length - model["length_loss"]
    ec_length = 2.0 * model["vsat"] / mobility * leff
    beta = mobility * model["cox"] * width / leff
    overdrive = vgs - vt
    if overdrive <= 0:
        return None

    # I (1 + V/EcL) = beta (Vov - V/2) V, smaller root
    a = beta / 2.0
    b = -(beta * overdrive - current / ec_length)
    discriminant = b * b - 4.0 * a * current
    if discriminant < 0:
        return None
    return (-b - math.sqrt(discriminant)) / (2.0 * a)


def calculated_drops(cell, corner):
    """Drop of each device from the supply end, for the bias of ron.cir."""
    size = SIZES[cell]
    setting = CORNERS[corner]
    model = device_model(size["kind"], setting["spread"])
    drops = []
    if size["kind"] == "nmos":
        source = N_SOURCE
        for _ in range(4):
            drop = triode_drop(model, size["w"], size["l"], N_GATE - source,
                               CURRENT, setting["temp"])
            if drop is None:
                raise BenchError("%s %s: calculation leaves triode" % (cell, corner))
            drops.append(drop)
            source += drop
    else:
        source = P_SUPPLY
        for index in range(4):
            vsg = source - P_GATE1 if index == 0 else P_MIDDLE_VSG
            drop = triode_drop(model, size["w"], size["l"], vsg,
                               CURRENT, setting["temp"])
            if drop is None:
                raise BenchError("%s %s: calculation leaves triode" % (cell, corner))
            drops.append(drop)
            source -= drop
    return drops


# ============================================================================
# Netlists and runs
# ============================================================================

TOP_LEVEL_KEPT = (".option", ".options", ".param", ".global")


def read_subckt(path, cell):
    """Text of one .subckt block, with its ports checked against PORTS."""
    path = Path(path)
    if not path.is_file():
        raise BenchError("netlist missing: %s" % path)
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            start = index
            break
    if start is None:
        raise BenchError("%s: no .subckt %s" % (path, cell))
    end = None
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            end = index
            break
        if words and words[0].lower() == ".subckt":
            break
    if end is None:
        raise BenchError("%s: .subckt %s has no .ends" % (path, cell))

    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    expected = PORTS[cell]
    if [port.lower() for port in ports] != [port.lower() for port in expected]:
        raise BenchError("%s: ports %s, expected %s"
                         % (path, " ".join(ports), " ".join(expected)))

    # an extracted netlist can scale its devices from outside the block
    kept = [line for line in lines[:start] + lines[end + 1:]
            if line.split() and line.split()[0].lower() in TOP_LEVEL_KEPT]
    return "\n".join(kept + lines[start:end + 1]) + "\n"


def kit_spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise BenchError("kit .spiceinit missing under $PDK_ROOT/%s" % KIT)
    return path


def with_wells(lines, cells):
    """Each instance of a cell followed by one of its well junctions on the same nets."""
    out = []
    for line in lines:
        out.append(line)
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in cells:
            out.append(" ".join([words[0] + "_wells"] + words[1:-1] + [words[-1] + "_wells"]))
    return out


def write_deck(source, folder, corner, cells):
    """Deck with the corner, the cells and their well junctions placed under its title line."""
    setting = CORNERS[corner]
    lines = Path(source).read_text().splitlines()
    header = [
        ".lib cornerMOShv.lib %s" % setting["lib"],
        ".lib cornerDIO.lib %s" % setting["diodes"],
        ".temp %g" % setting["temp"],
    ] + [".include %s.spice" % cell for cell in cells] \
      + [".include %s.wells.spice" % cell for cell in cells]
    deck = folder / Path(source).name
    deck.write_text("\n".join(lines[:1] + header + with_wells(lines[1:], cells)) + "\n")
    return deck


def prepare(folder, corner, deck_name, subckts, wells_dir):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")
    for cell, text in subckts.items():
        (folder / (cell + ".spice")).write_text(text)
        wells = Path(wells_dir) / (cell + ".wells.spice")
        if not wells.is_file():
            raise BenchError("well junctions missing: %s" % wells)
        shutil.copy(wells, folder / wells.name)
    return write_deck(HERE / deck_name, folder, corner, list(subckts))


def run_ngspice(deck):
    """Run one deck in its own folder, return (log text, child CPU seconds)."""
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                env=environment, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice not found")
    except subprocess.TimeoutExpired:
        raise BenchError("%s: ngspice timed out after %d s" % (deck, TIMEOUT))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise BenchError("%s: ngspice exit %d" % (deck, result.returncode))
    errors = error_lines(text)
    if errors:
        raise BenchError("%s: ngspice reported: %s" % (deck, errors[0]))
    return text, cpu


def edge_step(path):
    """Largest step over which G1 moves, and the number of G1 edges."""
    samples = []
    try:
        for line in Path(path).read_text().splitlines():
            if line.strip():
                time, value = (float(word) for word in line.split()[:2])
                samples.append((time, value))
    except (OSError, ValueError) as error:
        raise BenchError("G1 samples unreadable: %s" % error)
    if len(samples) < 2:
        raise BenchError("G1 samples missing")

    largest = 0.0
    edges = 0
    moving = False
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if v1 != v0:
            largest = max(largest, t1 - t0)
            if not moving:
                edges += 1
            moving = True
        else:
            moving = False
    return largest, edges


# ============================================================================
# Benches
# ============================================================================

def bench_ron(out, corner, subckts, wells_dir):
    deck = prepare(out / corner / "ron", corner, "ron.cir", subckts, wells_dir)
    text, cpu = run_ngspice(deck)
    figures = parse_figures(text, RON_FIGURES)
    figures["cpu_s"] = cpu
    return figures


def bench_period(out, subckts, wells_dir):
    deck = prepare(out / "tt" / "period", "tt", "period.cir",
                   {"stack_n4": subckts["stack_n4"]}, wells_dir)
    text, cpu = run_ngspice(deck)
    figures = parse_figures(text, PERIOD_FIGURES)
    figures["totalcputime_s"] = parse_seconds(text, CPU_LINE, "totalcputime")
    figures["analysis_s"] = parse_seconds(text, ANALYSIS_LINE, "analysis time")
    figures["cpu_s"] = cpu
    figures["edge_step_ns"], figures["edges"] = edge_step(deck.parent / "g1.txt")
    figures["edge_step_ns"] *= 1e9
    return figures


def ron_rows(corner, figures):
    """Rows of (stack, device, simulated, calculated or None)."""
    rows = []
    for cell, label, prefix, key in (("stack_n4", "N", "vds_n%d_v", "ron_n4_ohm"),
                                      ("stack_p4", "P", "vsd_p%d_v", "ron_p4_ohm")):
        drops = calculated_drops(cell, corner)
        for index in range(4):
            simulated = figures[prefix % (index + 1)] / CURRENT
            rows.append((cell, "%s%d" % (label, index + 1), simulated,
                         drops[index] / CURRENT))
        rows.append((cell, "stack", figures[key], sum(drops) / CURRENT))
    for index in range(4):
        rows.append(("stack_p4 fixed", "P%d" % (index + 1),
                     figures["vsd_p%d_fixed_v" % (index + 1)] / CURRENT, None))
    rows.append(("stack_p4 fixed", "stack", figures["ron_p4_fixed_ohm"], None))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stack on-resistance and CPU time benches.")
    parser.add_argument("--netlist-dir", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--wells-dir", default=str(ROOT / "build" / "wells"))
    parser.add_argument("--out", default=str(ROOT / "build" / "bench" / "stacks"))
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--benches", default="ron,period")
    args = parser.parse_args(argv)

    corners = [name for name in args.corners.split(",") if name]
    benches = [name for name in args.benches.split(",") if name]
    unknown = [c for c in corners if c not in CORNERS] + \
              [b for b in benches if b not in ("ron", "period")]
    if unknown or not corners or not benches:
        parser.error("unknown or empty corner or bench list")

    out = Path(args.out).resolve()
    failures = []
    lines = []
    try:
        subckts = {cell: read_subckt(Path(args.netlist_dir) / (cell + ".spice"), cell)
                   for cell in PORTS}
        out.mkdir(parents=True, exist_ok=True)

        if "ron" in benches:
            lines.append("%-8s %-15s %-6s %10s %10s %7s %8s  %s"
                         % ("corner", "stack", "device", "sim_ohm", "calc_ohm",
                            "ratio", "drop_v", "check"))
            for corner in corners:
                figures = bench_ron(out, corner, subckts, args.wells_dir)
                for cell, device, simulated, calculated in ron_rows(corner, figures):
                    if calculated is None:
                        calc_text, ratio_text, verdict = "-", "-", "not compared"
                    else:
                        ok = within_factor(simulated, calculated)
                        calc_text = "%.2f" % calculated
                        ratio_text = "%.3f" % (simulated / calculated)
                        verdict = "pass" if ok else "FAIL"
                        if not ok:
                            failures.append("%s %s %s: sim %.2f ohm, calc %.2f ohm"
                                            % (corner, cell, device, simulated, calculated))
                    lines.append("%-8s %-15s %-6s %10.2f %10s %7s %8.4f  %s"
                                 % (corner, cell, device, simulated, calc_text,
                                    ratio_text, simulated * CURRENT, verdict))
                lines.append("%-8s ngspice CPU time %.3f s" % (corner, figures["cpu_s"]))

        if "period" in benches:
            figures = bench_period(out, subckts, args.wells_dir)
            lines.append("")
            lines.append("period (tt, stack_n4, thesis electrode model, 500 us)")
            lines.append("  ngspice totalcputime        %8.3f s" % figures["totalcputime_s"])
            lines.append("  ngspice analysis time       %8.3f s" % figures["analysis_s"])
            lines.append("  ngspice process CPU time    %8.3f s" % figures["cpu_s"])
            lines.append("  time points                 %8d" % figures["timepoints"])
            lines.append("  G1 edges found              %8d" % figures["edges"])
            lines.append("  largest step across G1      %8.3f ns" % figures["edge_step_ns"])
            lines.append("  mean current, phases 1, 2   %8.4f %8.4f mA"
                         % (figures["i_cat_ma"], figures["i_ano_ma"]))
            if figures["edges"] != EDGE_COUNT:
                failures.append("period: %d G1 edges, expected %d"
                                % (figures["edges"], EDGE_COUNT))
            if figures["edge_step_ns"] > EDGE_STEP_MAX * 1e9 * (1 + 1e-6):
                failures.append("period: step of %.3f ns across a G1 edge"
                                % figures["edge_step_ns"])
            for name in ("i_cat_ma", "i_ano_ma"):
                if abs(figures[name] / (CURRENT * 1e3) - 1) > PHASE_CURRENT_TOLERANCE:
                    failures.append("period: %s = %.4f" % (name, figures[name]))
    except BenchError as error:
        failures.append(str(error))

    print("\n".join(lines))
    if failures:
        print("\nFAIL")
        for failure in failures:
            print("  " + failure)
        return 1
    print("\nPASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
