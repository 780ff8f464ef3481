#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post.py    stress, tap current and electrode current of conducting legs
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

from genstack.checks import stress

BENCHES = Path(__file__).resolve().parents[1]
CODES   = (1, 2, 3)
RAWS    = [f"legphase_{code}.raw" for code in CODES]
PARAMS  = ("t_first", "w_phase", "t_gap", "t_order", "t_settle")
SOURCES = ("vt1a", "vt2a", "vt3a", "vt1b", "vt2b", "vt3b")
UNIT_A  = 0.5e-3


def bench_post(name):
    spec = importlib.util.spec_from_file_location(f"{name}_post", BENCHES / name / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


leg    = bench_post("leg")
tapgen = bench_post("tapgen")
ERRORS = (leg.PostError, tapgen.PostError, stress.StressError, OSError, ValueError)


# ============================================================================
# Phase windows
# ============================================================================

def windows(params):
    """Name, current sign, start and stop of the cathodic and the anodic window."""
    missing = [name for name in PARAMS if name not in params]
    if missing:
        raise leg.PostError(f"the deck has no .param {', '.join(missing)}")
    start = params["t_settle"]
    stop = params["w_phase"] - params["t_order"]
    if not 0 < start < stop - leg.TIME_TOLERANCE:
        raise leg.PostError("t_settle must lie between the phase start and the source stack's turn-off")
    anodic = params["t_first"] + params["w_phase"] + params["t_gap"]
    return [("cat", 1.0, params["t_first"] + start, params["t_first"] + stop),
            ("ano", -1.0, anodic + start, anodic + stop)]


def cut(plot, start, stop):
    times = np.asarray(plot.values[:, 0])
    keep = (times >= start - leg.TIME_TOLERANCE) & (times <= stop + leg.TIME_TOLERANCE)
    piece = stress.Plot(plot.name, np.asarray(plot.values)[keep], plot.columns, plot.variables)
    if len(piece.values) < 2:
        raise leg.PostError(f"{plot.name} holds fewer than two points from "
                            f"{stress.show_time(start)} to {stress.show_time(stop)}")
    return piece


# ============================================================================
# Figures of one window
# ============================================================================

def mean_current(plot):
    """Mean current through Rs, EA to EB, over the points of a window."""
    times = np.asarray(plot.values[:, 0])
    values = leg.finite_current(plot, "vrs")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (times[-1] - times[0]))


def phase_figures(circuit, plot, code, phase):
    kind, sign, start, stop = phase
    piece = cut(plot, start, stop)
    worst, _ = stress.measure(circuit, [piece], plot.name)
    currents = [(float(np.abs(leg.finite_current(piece, source)).max()), source) for source in SOURCES]
    tap = max(currents, key=lambda item: (item[0], -SOURCES.index(item[1])))
    current = sign * mean_current(piece)
    return {
        "name": f"{kind}{code}",
        "stress": worst,
        "tap": tap,
        "taps": currents,
        "t3_low": float(tapgen.column(piece, "t3").min()),
        "current": current,
        "error": (current - code * UNIT_A) / (code * UNIT_A),
    }


def greatest(found, key):
    """The phase whose key is greatest, the earlier one on a tie."""
    return max(enumerate(found), key=lambda item: (key(item[1]), -item[0]))[1]


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    argparse.ArgumentParser(description="figures of the legphase bench").parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        circuit = stress.read_netlist(folder / "run.sp")
        missing = [name for name in RAWS if not (folder / name).is_file()]
        if missing:
            raise leg.PostError(f"no raw file {', '.join(missing)} in {folder}; the bench writes {', '.join(RAWS)}")
        phases = windows(leg.deck_params(folder / "run.sp"))
        found = []
        for code, name in zip(CODES, RAWS):
            plot = tapgen.one_plot(folder / name)
            end = float(plot.values[-1, 0])
            if end < phases[-1][3]:
                raise leg.PostError(f"{name} ends at {stress.show_time(end)}, before the anodic window "
                                    f"ends at {stress.show_time(phases[-1][3])}")
            found += [phase_figures(circuit, plot, code, phase) for phase in phases]

        worst = greatest(found, lambda item: item["stress"].value)
        tap = greatest(found, lambda item: item["tap"][0])
        error = greatest(found, lambda item: abs(item["error"]))
        lines = [
            f"stress_v = {worst['stress'].value:.6g}",
            f"tap_current_ua = {tap['tap'][0] * 1e6:.6g}",
            f"current_error_pct = {abs(error['error']) * 100:.6g}",
            f"t3_low_v = {min(item['t3_low'] for item in found):.6g}",
            f"stress worst: {worst['stress'].where} {worst['stress'].pair} in {worst['name']} "
            f"at {stress.show_time(worst['stress'].time)}",
            f"tap current worst: {tap['tap'][1]} in {tap['name']}",
            f"current worst: {error['name']}",
        ]
        for item in found:
            lines.append(f"{item['name']}: stress {item['stress'].value:.4f} V ({item['stress'].where} "
                         f"{item['stress'].pair}), tap {item['tap'][0] * 1e6:.4g} uA ({item['tap'][1]}), "
                         f"T3 low {item['t3_low']:.4f} V, current {item['current'] * 1e3:.5f} mA "
                         f"({item['error'] * 100:+.3f} %)")
            lines.append(f"{item['name']} taps: " + ", ".join(f"{source} {value * 1e9:.4g} nA"
                                                            for value, source in item["taps"]))
        lines.append(f"ngspice_s = {leg.run_seconds(folder / 'run.log'):.6g}")
        print("\n".join(lines))
    except ERRORS as error:
        print(f"post: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
