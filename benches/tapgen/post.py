#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post.py    figures of the tapgen bench from its log and raw files
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from genstack.checks import stress

SETTLED     = 0.01      # V from the rest value that counts as recovered
TAPS        = ("t1", "t2", "t3")
RAMPS       = ("ramp_10_early", "ramp_10_late", "ramp_100_early", "ramp_100_late")
LOGGED      = ("t1_err_v", "t2_err_v", "t3_err_v", "vl_v", "i_vcc_ua", "i_vddh_ua",
               "vl_load_min_v", "vl_load_max_v")
FIGURE_LINE = re.compile(r"^figure (\w+) = (\S+)\s*$")
TIME_LINE   = re.compile(r"Total (?:CPU|elapsed) time \(seconds\) = ([0-9.eE+-]+)")
PARAM_LINE  = re.compile(r"^\.param\s+(t_edge|t_vl)\s*=\s*([0-9.]+)u\s*$", re.IGNORECASE)


class PostError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def logged(log):
    """The figures that the deck echoed, each exactly once and finite."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            name, text = match.groups()
            if name in found:
                raise PostError(f"{log}: figure {name} echoed twice")
            try:
                value = float(text)
            except ValueError:
                raise PostError(f"{log}: figure {name} is not a number: {text}") from None
            if not np.isfinite(value):
                raise PostError(f"{log}: figure {name} is not finite")
            found[name] = value
    missing = [name for name in LOGGED if name not in found]
    if missing:
        raise PostError(f"{log}: no figure {', '.join(missing)}")
    return found


def event_times(deck):
    """Start of the tap charge and of the VL step, from the deck's .param lines."""
    times = {}
    for line in Path(deck).read_text().splitlines():
        match = PARAM_LINE.match(line.strip())
        if match:
            times[match.group(1).lower()] = float(match.group(2)) * 1e-6
    if set(times) != {"t_edge", "t_vl"}:
        raise PostError(f"{deck}: t_edge and t_vl must be .params in microseconds")
    if not times["t_edge"] < times["t_vl"]:
        raise PostError(f"{deck}: the VL step must come after the tap charge")
    return times["t_edge"], times["t_vl"]


def one_plot(path):
    plots = stress.read_raw(path)
    if len(plots) != 1:
        raise PostError(f"{path}: {len(plots)} plots, one expected")
    plots[0].name = Path(path).name
    return plots[0]


def column(plot, name):
    if name not in plot.columns:
        raise PostError(f"{plot.name} has no vector {name}")
    values = np.asarray(plot.values[:, plot.columns[name][0]])
    if not np.all(np.isfinite(values)):
        raise PostError(f"{plot.name}: vector {name} holds a value that is not finite")
    return values


def worst_of(circuit, plots):
    """Worst terminal pair and well over the plots, each measured under its own file name."""
    found = [stress.measure(circuit, [plot], plot.name) for plot in plots]
    worst = max(range(len(found)), key=lambda index: (found[index][0].value, -index))
    well = max(item[1].value for item in found)
    return found[worst][0], plots[worst].name, well


# ============================================================================
# Figures
# ============================================================================

def step_response(times, values, start, stop):
    """Largest distance from the value just before start, and the time after start until it stays within SETTLED."""
    before = np.nonzero(times < start)[0]
    inside = np.nonzero((times >= start) & (times <= stop))[0]
    if len(before) == 0 or len(inside) < 2:
        raise PostError(f"too few points around {start * 1e6:.3f} us")
    rest = values[before[-1]]
    distance = np.abs(values[inside] - rest)
    outside = np.nonzero(distance > SETTLED)[0]
    if len(outside) and outside[-1] == len(inside) - 1:
        raise PostError(f"not back within {SETTLED * 1e3:g} mV by {stop * 1e6:.3f} us")
    settled = 0.0 if len(outside) == 0 else times[inside[outside[-1] + 1]] - start
    return float(distance.max()), float(settled)


def droop_figures(plot, t_edge, t_vl):
    times = np.asarray(plot.values[:, 0])
    lines, droops, settles = [], [], []
    for tap in TAPS:
        droop, settled = step_response(times, column(plot, tap), t_edge, t_vl)
        droops.append(droop)
        settles.append(settled)
        lines.append(f"{tap}_droop_v = {droop:.6g}")
    lines.append(f"tap_droop_v = {max(droops):.6g}")
    lines.append(f"tap_recover_us = {max(settles) * 1e6:.6g}")
    droop, settled = step_response(times, column(plot, "vl"), t_vl, times[-1])
    lines.append(f"vl_droop_v = {droop:.6g}")
    lines.append(f"vl_recover_us = {settled * 1e6:.6g}")
    return lines


def main(argv=None):
    argparse.ArgumentParser(description="figures of the tapgen bench").parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        deck, log = folder / "run.sp", folder / "run.log"
        figures = logged(log)
        lines = [f"{name} = {figures[name]:.6g}" for name in LOGGED]
        lines.append(f"tap_error_v = {max(abs(figures[name]) for name in LOGGED[:3]):.6g}")

        droop = one_plot(folder / "tapgen_droop.raw")
        lines += droop_figures(droop, *event_times(deck))

        ramps = [one_plot(folder / f"tapgen_{name}.raw") for name in RAMPS]
        lines.append(f"vl_peak_v = {max(float(column(plot, 'vl').max()) for plot in ramps):.6g}")
        circuit = stress.read_netlist(deck)
        worst, name, well = worst_of(circuit, ramps)
        lines.append(f"stress_v = {worst.value:.6g}")
        lines.append(f"well_v = {well:.6g}")
        lines.append(f"ramp worst: {worst.where} {worst.pair} in {name} at {stress.show_time(worst.time)}")
        worst, _, _ = worst_of(circuit, [droop])
        lines.append(f"droop_stress_v = {worst.value:.6g}")
        lines.append(f"droop worst: {worst.where} {worst.pair} at {stress.show_time(worst.time)}")

        found = TIME_LINE.findall(log.read_text())
        if not found:
            raise PostError(f"{log}: no run time line")
        lines.append(f"ngspice_s = {float(found[-1]):.6g}")
        print("\n".join(lines))
    except (PostError, stress.StressError, OSError, ValueError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
