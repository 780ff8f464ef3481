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
RAWS    = ["legidle_ramp.raw", "legidle_rest.raw"]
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


def steady_points(plot, start):
    """Points of a plot from time start on."""
    points = np.nonzero(np.asarray(plot.values[:, 0]) >= start)[0]
    if len(points) == 0:
        raise leg.PostError(f"{plot.name} ends before {stress.show_time(start)}")
    return points


def largest(plots, names, values, start):
    """Greatest value from time start on, over every plot and name, with its name, plot and point."""
    best = None
    for plot in plots:
        steady = steady_points(plot, start)
        for name in names:
            found = values(plot, name)
            point = int(steady[np.argmax(found[steady])])
            if best is None or found[point] > best[0]:
                best = (float(found[point]), name, plot, point)
    return best


def at(plot, point):
    """Where a point lies: its time and the electrode voltage then."""
    time = float(plot.values[point, 0])
    return f"at {stress.show_time(time)}, EA = {tapgen.column(plot, 'ea')[point]:.4g} V"


def b_track(plot, start):
    """Largest distance of leg A's B from min(T3, max(EA, T1)) from time start on."""
    steady = steady_points(plot, start)
    t1, t3, ea, b = (tapgen.column(plot, name)[steady] for name in ("t1", "t3", "ea", "xla.b"))
    return float(np.abs(b - np.minimum(t3, np.maximum(ea, t1))).max())


def point_of(plot, time):
    return int(np.argmin(np.abs(np.asarray(plot.values[:, 0]) - time)))


def main(argv=None):
    argparse.ArgumentParser(description="figures of the legidle bench").parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        circuit = stress.read_netlist(folder / "run.sp")
        missing = [name for name in RAWS if not (folder / name).is_file()]
        if missing:
            raise leg.PostError(f"no raw file {', '.join(missing)} in {folder}; the bench writes {', '.join(RAWS)}")
        plots = [tapgen.one_plot(folder / name) for name in RAWS]
        params = leg.deck_params(folder / "run.sp")
        if "t_move" not in params:
            raise leg.PostError("the deck has no .param t_move")

        # The taps are judged once VCC has settled, from t_move on.
        worst, name, _ = tapgen.worst_of(circuit, plots)
        error = largest(plots, TAPS, tap_error, params["t_move"])
        current = largest(plots, SOURCES, lambda plot, name: np.abs(leg.finite_current(plot, name)),
                          params["t_move"])
        plot = plots[RAWS.index(name)]
        lines = [
            f"stress_v = {worst.value:.6g}",
            f"tap_error_v = {error[0]:.6g}",
            f"tap_current_ua = {current[0] * 1e6:.6g}",
            f"b_track_v = {b_track(plots[0], params['t_move']):.6g}",
            f"stress worst: {worst.where} {worst.pair} in {name} {at(plot, point_of(plot, worst.time))}",
            f"tap error worst: {error[1]} in {error[2].name} {at(error[2], error[3])}",
            f"tap current worst: {current[1]} in {current[2].name} {at(current[2], current[3])}",
            f"ngspice_s = {leg.run_seconds(folder / 'run.log'):.6g}",
        ]
        print("\n".join(lines))
    except ERRORS as error:
        print(f"post: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
