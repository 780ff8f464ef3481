#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post.py    figures of the leg benches from their raw files
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from genstack.checks import stress
from genstack.netlist import parse_number

EDGE_STEP_LIMIT = 0.5e-9    # s, largest step allowed across an edge
TIME_TOLERANCE  = 1e-12     # s, ngspice writes breakpoint times a few 1e-20 s off
MID_PHASE       = 25e-6     # s into a phase where the stack drops are read
TIME_LINE       = re.compile(r"Total (?:CPU|elapsed) time \(seconds\) = ([0-9.eE+-]+)")
PARAM_LINE      = re.compile(r"^\.param\s+(\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)


class PostError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def deck_params(deck):
    """Numeric .param values of the deck, the last one of each name."""
    values = {}
    for line in Path(deck).read_text().splitlines():
        match = PARAM_LINE.match(line.strip())
        if match:
            # A later expression replaces an earlier number, so the name is dropped.
            try:
                values[match.group(1).lower()] = float(parse_number(match.group(2)))
            except ValueError:
                values.pop(match.group(1).lower(), None)
    return values


def edges(params, names=None):
    """Start times of every drive ramp: the named .params, or those of one period in either order."""
    needed = list(names or ("t_init", "t_cat", "t_ano", "t_dis", "t_order")) + ["t_edge"]
    missing = [name for name in needed if name not in params]
    if missing:
        raise PostError(f"the deck has no .param {', '.join(missing)}")
    if names:
        return sorted(params[name] for name in names)
    width = 50e-6
    delay = params["t_order"]
    times = [params["t_init"], params["t_dis"]]
    for start in (params["t_cat"], params["t_ano"]):
        times += [start, start + width, start + delay, start + width - delay]
    return sorted(times)


def run_seconds(log):
    """The time that ngspice reports for the whole deck (one thread)."""
    found = [float(value) for value in TIME_LINE.findall(Path(log).read_text())]
    if not found:
        raise PostError(f"{log}: no run time line")
    return found[-1]


def column(plot, name):
    if name not in plot.columns:
        raise PostError(f"plot {plot.name} has no vector {name}")
    return np.asarray(plot.values[:, plot.columns[name][0]])


def current(plot, source):
    for name, index in plot.variables.items():
        if name.lower() in (f"i({source})", f"{source}#branch"):
            return np.asarray(plot.values[:, index])
    raise PostError(f"plot {plot.name} has no current of {source}")


def finite_current(plot, source):
    """Current of a source, which must be finite at every point."""
    values = current(plot, source)
    if not np.all(np.isfinite(values)):
        raise PostError(f"{plot.name}: current of {source} holds a value that is not finite")
    return values


# ============================================================================
# Figures
# ============================================================================

def window(plot, start, stop):
    times = np.asarray(plot.values[:, 0])
    keep = (times >= start) & (times <= stop)
    return stress.Plot(plot.name, np.asarray(plot.values)[keep], plot.columns)


def edge_step(plot, times, ramp):
    """Largest time step that overlaps any edge ramp by more than the time tolerance."""
    points = np.asarray(plot.values[:, 0])
    steps = np.diff(points)
    largest = 0.0
    for start in times:
        overlap = (points[1:] > start + TIME_TOLERANCE) & (points[:-1] < start + ramp - TIME_TOLERANCE)
        if not overlap.any():
            raise PostError(f"no time step across the edge at {start * 1e6:.4f} us")
        largest = max(largest, float(steps[overlap].max()))
    return largest


def excursion(plot, vcc):
    """Largest distance of either electrode past GND or VCC, never below 0."""
    worst = 0.0
    for name in ("ea", "eb"):
        values = column(plot, name)
        worst = max(worst, float((values - vcc).max()), float((-values).max()))
    return worst


def per_run(circuit, path, params, vcc, edge_names):
    plots = stress.read_raw(path)
    if len(plots) != 1:
        raise PostError(f"{path}: {len(plots)} plots, one expected")
    plot = plots[0]
    worst, well = stress.measure(circuit, plots, path)
    by_edge, step = [], None
    if edge_names != ["none"]:
        times = edges(params, edge_names)
        for start in times:
            edge_worst, _ = stress.measure(circuit, [window(plot, start - 1e-9, start + params["t_edge"] + 2e-6)], path)
            by_edge.append((start, edge_worst))
        step = edge_step(plot, times, params["t_edge"])
    return {
        "plot": plot,
        "stress": worst,
        "well": well,
        "edges": by_edge,
        "edge_step": step,
        "excursion": excursion(plot, vcc),
    }


def charge(plot, source, start, stop):
    """Charge through a source between two times (trapezoids) and its peak current."""
    times = np.asarray(plot.values[:, 0])
    amps = current(plot, source)
    keep = (times >= start) & (times <= stop)
    times, amps = times[keep], amps[keep]
    if len(times) < 2:
        raise PostError(f"fewer than two points of {source} between {start} and {stop} s")
    area = float(np.sum(np.diff(times) * (amps[1:] + amps[:-1]) / 2))
    return area, float(np.abs(amps).max())


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a leg bench")
    parser.add_argument("pattern", help="glob of the raw files in SIGNOFF_DIR, NAME_ORDER_LOAD_CODE.raw")
    parser.add_argument("--dq", action="store_true", help="print the one-period charge at codes 1 and 6")
    parser.add_argument("--taps", action="store_true", help="print tap charge and stack drops at code 6")
    parser.add_argument("--edges", default="", help="comma list of .params that start an edge, or none")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        deck = folder / "run.sp"
        params = deck_params(deck)
        vcc = float(os.environ.get("SIGNOFF_VCC", params.get("vcc", 12.0)))
        circuit = stress.read_netlist(deck)
        raws = sorted(folder.glob(args.pattern))
        if not raws:
            raise PostError(f"no raw file {args.pattern} in {folder}")

        results, lines = {}, []
        for path in raws:
            parts = path.stem.split("_")
            if len(parts) != 4 or not parts[3].isdigit():
                raise PostError(f"{path.name} is not named NAME_ORDER_LOAD_CODE.raw")
            _, order_name, load, code = parts
            if order_name not in ("A", "B"):
                raise PostError(f"{path.name}: order {order_name} is neither A nor B")
            names = [name for name in args.edges.split(",") if name] or None
            results[(order_name, load, int(code))] = per_run(circuit, path, params, vcc, names)

        for key, result in sorted(results.items()):
            worst = result["stress"]
            lines.append(f"run order {key[0]} load {key[1]} code {key[2]}: {worst.value:.4f} V on {worst.where} "
                         f"{worst.pair} at {stress.show_time(worst.time)}, excursion {result['excursion']:.3f} V")

        for order_name in sorted({key[0] for key in results}):
            runs = {key: value for key, value in results.items() if key[0] == order_name}
            suffix = "" if len(set(key[0] for key in results)) == 1 else "_" + order_name.lower()
            worst = max((value["stress"] for value in runs.values()), key=lambda item: item.value)
            lines.append(f"stress{suffix}_v = {worst.value:.6g}")
            lines.append(f"excursion{suffix}_v = {max(value['excursion'] for value in runs.values()):.6g}")
            steps = [value["edge_step"] for value in runs.values() if value["edge_step"] is not None]
            if steps:
                lines.append(f"edge_step{suffix}_ns = {max(steps) * 1e9:.6g}")
            lines.append(f"well{suffix}_v = {max(value['well'].value for value in runs.values()):.6g}")
            edge_worst = {}
            for value in runs.values():
                for start, item in value["edges"]:
                    if start not in edge_worst or item.value > edge_worst[start].value:
                        edge_worst[start] = item
            for start, item in sorted(edge_worst.items()):
                lines.append(f"edge order {order_name} at {start * 1e6:.3f} us: {item.value:.4f} V on {item.where} {item.pair}")
            if args.dq:
                for code in (1, 6):
                    for load in sorted({key[1] for key in runs if key[2] == code}):
                        plot = runs[(order_name, load, code)]["plot"]
                        dq, _ = charge(plot, "vrs", params["t_cat"], params["t_dis"])
                        lines.append(f"dq{code}_{load}{suffix}_pc = {dq * 1e12:.6g}")

        if args.taps:
            key = next((key for key in results if key[1] == "thesis" and key[2] == 6), None)
            if key is None:
                raise PostError("no run at code 6 into the thesis load")
            plot = results[key]["plot"]
            for tap in ("vt1", "vt2", "vt3"):
                dq, peak = charge(plot, tap, 0.0, float(plot.values[-1, 0]))
                lines.append(f"q_{tap[1:]}_nc = {dq * 1e9:.6g}")
                lines.append(f"ipeak_{tap[1:]}_ma = {peak * 1e3:.6g}")
            times = np.asarray(plot.values[:, 0])
            at = int(np.argmin(np.abs(times - (params["t_cat"] + MID_PHASE))))
            lines.append(f"drop_p_v = {vcc - column(plot, 'ea')[at]:.6g}")
            lines.append(f"drop_n_v = {column(plot, 'eb')[at] - column(plot, 'snk')[at]:.6g}")

        lines.append(f"ngspice_s = {run_seconds(folder / 'run.log'):.6g}")
        print("\n".join(lines))
    except (PostError, stress.StressError, OSError, ValueError, KeyError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
