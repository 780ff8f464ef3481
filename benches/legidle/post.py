#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post.py    stress, tap error and tap current of idle legs
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

from genstack.checks import stress

BENCHES = Path(__file__).resolve().parents[1]
HOLDS   = (8, 9, 10, 11)
RUNS    = (["up", "down"] + [f"op_{hold}_{start}" for hold in HOLDS for start in ("intended", "latched")]
           + ["rest"])
RAWS    = [f"legidle_{run}.raw" for run in RUNS]
TAPS    = ("t1", "t2", "t3")
SOURCES = ("vt1a", "vt2a", "vt3a", "vt1b", "vt2b", "vt3b")


def bench_post(name):
    spec = importlib.util.spec_from_file_location(f"{name}_post", BENCHES / name / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


leg    = bench_post("leg")
tapgen = bench_post("tapgen")
ERRORS = (leg.PostError, tapgen.PostError, stress.StressError, OSError, ValueError)


# ============================================================================
# Figures
# ============================================================================

def tap_error(plot, tap):
    return np.abs(tapgen.column(plot, tap) - (TAPS.index(tap) + 1) * tapgen.column(plot, "vcc") / 4)


def tap_current(plot, source):
    values = leg.current(plot, source)
    if not np.all(np.isfinite(values)):
        raise leg.PostError(f"{plot.name}: current of {source} holds a value that is not finite")
    return np.abs(values)


def largest(plots, names, values):
    """Greatest value over every point of every plot and name, with its name, plot and point."""
    best = None
    for plot in plots:
        for name in names:
            found = values(plot, name)
            point = int(np.argmax(found))
            if best is None or found[point] > best[0]:
                best = (float(found[point]), name, plot, point)
    return best


def at(plot, scale):
    """Where a point lies: a time in the rest run, the electrode voltage in the others."""
    if plot.name == "legidle_rest.raw":
        return f"at {stress.show_time(scale)}"
    return f"at EA = {scale:.4g} V"


def main(argv=None):
    argparse.ArgumentParser(description="figures of the legidle bench").parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        circuit = stress.read_netlist(folder / "run.sp")
        missing = [name for name in RAWS if not (folder / name).is_file()]
        if missing:
            raise leg.PostError(f"no raw file {', '.join(missing)} in {folder}; the bench writes {', '.join(RAWS)}")
        plots = [tapgen.one_plot(folder / name) for name in RAWS]

        worst, name, _ = tapgen.worst_of(circuit, plots)
        error = largest(plots, TAPS, tap_error)
        current = largest(plots, SOURCES, tap_current)
        lines = [
            f"stress_v = {worst.value:.6g}",
            f"tap_error_v = {error[0]:.6g}",
            f"tap_current_ua = {current[0] * 1e6:.6g}",
            f"stress worst: {worst.where} {worst.pair} in {name} {at(plots[RAWS.index(name)], worst.time)}",
            f"tap error worst: {error[1]} in {error[2].name} {at(error[2], error[2].values[error[3], 0])}",
            f"tap current worst: {current[1]} in {current[2].name} {at(current[2], current[2].values[current[3], 0])}",
            f"ngspice_s = {leg.run_seconds(folder / 'run.log'):.6g}",
        ]
        print("\n".join(lines))
    except ERRORS as error:
        print(f"post: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
