# ----------------------------------------------------------------------------
# test_leg_post.py    leg bench post script and stand-in runner
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from cases import postrun
from cases.postrun import fails, figures
from cases.rawfile import raw_text
from genstack.checks import stress

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "leg"
CASES = ROOT / "tests" / "cases" / "leg"
KIT   = "ihp-sg13g2"


def load(name):
    spec = importlib.util.spec_from_file_location(f"leg_{name}", BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post    = load("post")
runner  = load("run")

PARAMS = {
    "t_init":  5e-6,
    "t_cat":   10e-6,
    "t_ano":   70e-6,
    "t_dis":   130e-6,
    "t_edge":  0.5e-9,
    "t_order": 200e-9,
}

# Ramp starts of the PWL drives of hbridge.inc, in us
RAMPS = {
    "A": {
        "vsa":  (10, 60),
        "vsb":  (70, 120),
        "vka":  (5, 70, 120, 130),
        "vkb":  (5, 10, 60, 130),
        "vden": (10.2, 59.8, 70.2, 119.8),
        "vdis": (5, 130),
    },
    "B": {
        "vsa":  (10.2, 59.8),
        "vsb":  (70.2, 119.8),
        "vka":  (5, 70, 120, 130),
        "vkb":  (5, 10, 60, 130),
        "vden": (10, 60, 70, 120),
        "vdis": (5, 130),
    },
}

PHASE     = 50e-6      # s, w_phase of hbridge.inc
T_STOP    = 150e-6
PEAK_TIME = 48.75e-6   # a coarse point, clear of every edge window
WELL_TIME = 1.25e-6
MID_TIME  = 35e-6      # t_cat + MID_PHASE
LOG_LINE  = "Total elapsed time (seconds) = 1.25 \n"


def write_deck(tmp_path, text, name="run.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def deck_text(params, title="leg post case"):
    return "\n".join([title] + [f".param {name} = {value}" for name, value in params.items()] + [".end"]) + "\n"


# ============================================================================
# Plots and raw files
# ============================================================================

def make_plot(times, voltages=None, currents=None):
    """A transient plot as read_raw returns it."""
    voltages, currents = voltages or {}, currents or {}
    table = np.column_stack([np.asarray(times, dtype=float)]
                            + [np.asarray(values, dtype=float) for values in voltages.values()]
                            + [np.asarray(values, dtype=float) for values in currents.values()])
    names = ["time"] + [f"v({node})" for node in voltages] + list(currents)
    columns = {node: [index] for index, node in enumerate(voltages, 1)}
    return stress.Plot("Transient Analysis", table, columns, {name: index for index, name in enumerate(names)})


@dataclass
class Wave:
    ea_peak:   float = 10.8      # V at PEAK_TIME
    eb_low:    float = 1.7       # V at PEAK_TIME
    vcc_peak:  float = 12.0      # V at WELL_TIME
    edge_peak: float = 10.8      # V on EA one step into the anodic edge
    step:      float = 0.25e-9   # s between points inside every edge
    icat:      float = 1e-3      # A through vrs, cathodic phase
    iano:      float = -0.9e-3   # A through vrs, anodic phase


def schedule():
    return post.edges(post.deck_params(CASES / "post.sp"))


def wave_vectors(wave, starts=None):
    """Time points and vectors of one run of the post.sp deck."""
    starts = schedule() if starts is None else starts
    coarse = 1.25e-6 + 2.5e-6 * np.arange(60)
    # Short steps go on past each ramp, as in ngspice after a breakpoint, so a ramp end
    # that reads back a little early from the raw file still gives the same step.
    fine = [start + index * wave.step for start in starts for index in range(5)]
    times = np.unique(np.concatenate([[0.0, MID_TIME, T_STOP], coarse, fine]))

    def near(time):
        return int(np.argmin(np.abs(times - time)))

    ea = np.full(len(times), 10.8)
    ea[near(PEAK_TIME)] = wave.ea_peak
    ea[near(PARAMS["t_ano"] + wave.step)] = wave.edge_peak
    eb = np.full(len(times), 1.7)
    eb[near(PEAK_TIME)] = wave.eb_low
    vcc = np.full(len(times), 12.0)
    vcc[near(WELL_TIME)] = wave.vcc_peak

    edge = PARAMS["t_edge"]
    knots = [0.0]
    levels = [0.0]
    for start, amps in ((PARAMS["t_cat"], wave.icat), (PARAMS["t_ano"], wave.iano)):
        knots += [start, start + edge, start + PHASE, start + PHASE + edge]
        levels += [0.0, amps, amps, 0.0]
    knots.append(T_STOP)
    levels.append(0.0)

    vectors = {
        "v(ea)":  ea,
        "v(eb)":  eb,
        "v(gpa)": np.full(len(times), 12.0),
        "v(gna)": np.zeros(len(times)),
        "v(snk)": np.full(len(times), 0.5),
        "v(vcc)": vcc,
        "i(vrs)": np.interp(times, knots, levels),
        "i(vt1)": np.full(len(times), -3e-6),
        "i(vt2)": np.full(len(times), -6e-6),
        "i(vt3)": np.full(len(times), -9e-6),
    }
    return times, vectors


def run_folder(tmp_path, runs, log=LOG_LINE):
    """A sign-off run folder: run.sp, run.log and one raw file per name."""
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "run.sp").write_text((CASES / "post.sp").read_text())
    if log is not None:
        (folder / "run.log").write_text("ngspice batch run\n" + log)
    for name, wave in runs.items():
        (folder / f"{name}.raw").write_text(raw_text(*wave_vectors(wave)))
    return folder


def run_post(monkeypatch, capsys, folder, *arguments):
    return postrun.run_post(post, monkeypatch, capsys, folder, *arguments)


# ============================================================================
# Deck parameters
# ============================================================================

def test_params_read_with_si_suffixes(tmp_path):
    deck = write_deck(tmp_path, "\n".join([
        "suffix case",
        ".param rs = 2.78k",
        ".PARAM Cdl=319n",
        "  .param rf   =   1meg  ",
        ".param t_edge = 0.5N",
        ".param rbig = 1e12",
        ".param ilow = -3m",
        ".param vcc = 12.0",
        ".param cpar = 4f",
        ".param t_short = 2p",
        ".param t_init = 5u",
        ".end",
    ]) + "\n")
    values = post.deck_params(deck)
    expected = {"rs": 2780.0, "cdl": 319e-9, "rf": 1e6, "t_edge": 0.5e-9, "rbig": 1e12, "ilow": -3e-3,
                "vcc": 12.0, "cpar": 4e-15, "t_short": 2e-12, "t_init": 5e-6}
    assert values == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("first, last", [("10u", "20u"), ("20u", "10u")])
def test_last_param_of_a_name_wins(tmp_path, first, last):
    deck = write_deck(tmp_path, f"order case\n.param t_cat = {first}\n.param t_ano = 70u\n"
                                f".param t_cat = {last}\n.end\n")
    assert post.deck_params(deck)["t_cat"] == pytest.approx(float(last[:-1]) * 1e-6, rel=1e-12)


def test_expression_and_control_lines_left_out(tmp_path):
    deck = write_deck(tmp_path, "\n".join([
        "expression case",
        ".param order = 1",
        ".param src_on = {order * t_order}",
        ".param a = 1 b = 2",
        ".control",
        "alterparam order = 0",
        ".endc",
        ".end",
    ]) + "\n")
    assert post.deck_params(deck) == {"order": 1.0}


def test_later_expression_hides_earlier_number(tmp_path):
    deck = write_deck(tmp_path, "stale case\n.param t_cat = 10u\n.param t_cat = {t_init * 4}\n.end\n")
    try:
        values = post.deck_params(deck)
    except post.PostError:
        return
    assert "t_cat" not in values


@pytest.mark.parametrize("name", sorted(PARAMS))
def test_missing_param_fails_edges(tmp_path, name):
    params = {key: value for key, value in PARAMS.items() if key != name}
    values = post.deck_params(write_deck(tmp_path, deck_text(params)))
    with pytest.raises(post.PostError, match=rf"no \.param .*\b{name}\b"):
        post.edges(values)


def test_garbled_param_fails_edges(tmp_path):
    params = dict(PARAMS, t_order="200x")
    values = post.deck_params(write_deck(tmp_path, deck_text(params)))
    with pytest.raises(post.PostError, match="t_order"):
        post.edges(values)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        post.deck_params(tmp_path / "absent.sp")


# ============================================================================
# Edge schedule
# ============================================================================

@pytest.mark.parametrize("order", sorted(RAMPS))
def test_default_schedule_is_every_ramp_of_one_period(order):
    expected = sorted({start for starts in RAMPS[order].values() for start in starts})
    found = [value * 1e6 for value in post.edges(PARAMS)]
    assert found == pytest.approx(expected, abs=1e-9)


def test_schedule_width_is_hbridge_phase():
    width = post.deck_params(BENCH / "hbridge.inc")["w_phase"]
    assert width == pytest.approx(PHASE, rel=1e-12)
    found = post.edges(PARAMS)
    for end in (PARAMS["t_cat"] + width, PARAMS["t_ano"] + width - PARAMS["t_order"]):
        assert min(abs(value - end) for value in found) < 1e-15, end


@pytest.mark.parametrize("names", [["t_up", "t_down"], ["t_down", "t_up"]])
def test_named_edges_sorted(names):
    params = {"t_up": 2e-6, "t_down": 6e-6, "t_edge": 1e-6}
    assert post.edges(params, names) == [2e-6, 6e-6]


def test_named_edges_ignore_default_params():
    assert post.edges({"t_up": 2e-6, "t_edge": 1e-6}, ["t_up"]) == [2e-6]


@pytest.mark.parametrize("params, names, missing", [
    ({"t_up": 2e-6}, ["t_up"], "t_edge"),
    ({"t_down": 6e-6, "t_edge": 1e-6}, ["t_up", "t_down"], "t_up"),
])
def test_named_edge_without_param_fails(params, names, missing):
    with pytest.raises(post.PostError, match=rf"no \.param {missing}$"):
        post.edges(params, names)


# ============================================================================
# Edge step
# ============================================================================

def edge_times(start, *offsets):
    """Points well before the edge, at start + each offset and well after."""
    return [start - 5e-6] + [start + offset for offset in offsets] + [start + 5e-6]


def test_step_just_past_limit_reported():
    start = 10e-6
    plot = make_plot(edge_times(start, 0.0, 0.5001e-9, 0.75e-9))
    step = post.edge_step(plot, [start], 0.5e-9)
    assert step > post.EDGE_STEP_LIMIT
    assert f"{step * 1e9:.6g}" == "0.5001"


def test_step_of_exactly_limit_reads_as_limit():
    start = 10e-6
    plot = make_plot(edge_times(start, 0.0, 0.5e-9, 0.75e-9))
    step = post.edge_step(plot, [start], 0.5e-9)
    assert step == pytest.approx(post.EDGE_STEP_LIMIT, rel=1e-9)
    assert f"{step * 1e9:.6g}" == "0.5"


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.45e-9), (0.45e-9, 0.3e-9)])
def test_largest_step_over_edges(first, second):
    times = sorted(edge_times(10e-6, 0.0, first, 2 * first) + edge_times(70e-6, 0.0, second, 2 * second))
    step = post.edge_step(make_plot(times), [10e-6, 70e-6], 0.5e-9)
    assert step == pytest.approx(0.45e-9, rel=1e-6)


def test_step_leaving_ramp_counted():
    start = 10e-6
    plot = make_plot([0.0, start, start + 0.25e-9, start + 1e-6])
    assert post.edge_step(plot, [start], 0.5e-9) == pytest.approx(1e-6 - 0.25e-9, rel=1e-9)


@pytest.mark.parametrize("offsets, step", [((-0.1e-9, 0.5e-9), 0.6e-9), ((0.5e-9, 1e-9), 5e-6 + 0.5e-9)])
def test_step_across_an_edge_is_reported(offsets, step):
    start = 10e-6
    plot = make_plot(edge_times(start, *offsets))
    assert post.edge_step(plot, [start], 0.5e-9) == pytest.approx(step, rel=1e-6)


def test_edge_past_the_data_fails():
    plot = make_plot(edge_times(10e-6, 0.0, 0.25e-9, 0.5e-9))
    with pytest.raises(post.PostError, match=r"no time step across the edge at 20\.0000 us"):
        post.edge_step(plot, [20e-6], 0.5e-9)


def test_step_into_ramp_counted():
    start = 10e-6
    plot = make_plot(edge_times(start, -0.3e-9, 0.4e-9, 0.45e-9, 0.5e-9))
    assert post.edge_step(plot, [start], 0.5e-9) == pytest.approx(0.7e-9, rel=1e-6)


def test_step_after_ramp_end_left_out():
    start = 10e-6
    end = np.nextafter(start + 0.5e-9, 0.0)
    plot = make_plot([0.0, start, start + 0.25e-9, end, start + 1e-6])
    assert post.edge_step(plot, [start], 0.5e-9) == pytest.approx(0.25e-9, rel=1e-6)


# ============================================================================
# Electrode excursion
# ============================================================================

@pytest.mark.parametrize("ea, eb", [
    ([6.0, 12.3, 6.0], [6.0, -0.5, 6.0]),
    ([6.0, -0.5, 6.0], [6.0, 12.3, 6.0]),
    ([6.0, 12.5, 6.0], [6.0, -0.3, 6.0]),
    ([6.0, -0.3, 6.0], [6.0, 12.5, 6.0]),
])
def test_excursion_takes_worst_electrode(ea, eb):
    plot = make_plot([0.0, 1e-6, 2e-6], {"ea": ea, "eb": eb})
    assert post.excursion(plot, 12.0) == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("ea, eb, worst", [
    ([0.2, 6.0, 11.9], [11.8, 6.0, 0.1], 0.0),
    ([0.0, 6.0, 12.0], [12.0, 6.0, 0.0], 0.0),
    ([6.0, 12.001, 6.0], [6.0, 6.0, 6.0], 0.001),
    ([6.0, 6.0, 6.0], [6.0, -0.001, 6.0], 0.001),
])
def test_excursion_at_rails(ea, eb, worst):
    plot = make_plot([0.0, 1e-6, 2e-6], {"ea": ea, "eb": eb})
    assert post.excursion(plot, 12.0) == pytest.approx(worst, abs=1e-12)
    assert post.excursion(plot, 12.0) >= 0.0


@pytest.mark.parametrize("missing", ["ea", "eb"])
def test_excursion_needs_both_electrodes(missing):
    voltages = {name: [6.0, 6.0] for name in ("ea", "eb") if name != missing}
    with pytest.raises(post.PostError, match=rf"no vector {missing}"):
        post.excursion(make_plot([0.0, 1e-6], voltages), 12.0)


# ============================================================================
# Charge
# ============================================================================

CHARGE_TIMES = [0.0, 1e-6, 3e-6, 4e-6, 6e-6]
CHARGE_AMPS  = [0.0, 2e-3, 2e-3, 0.0, 0.0]


def test_charge_of_trapezoid():
    # 0.5 * 1 us * 2 mA + 2 us * 2 mA + 0.5 * 1 us * 2 mA
    plot = make_plot(CHARGE_TIMES, currents={"i(vrs)": CHARGE_AMPS})
    area, peak = post.charge(plot, "vrs", 0.0, 6e-6)
    assert area == pytest.approx(6e-9, rel=1e-12)
    assert peak == pytest.approx(2e-3, rel=1e-12)


def test_charge_inside_window():
    plot = make_plot(CHARGE_TIMES, currents={"i(vrs)": CHARGE_AMPS})
    assert post.charge(plot, "vrs", 1e-6, 3e-6)[0] == pytest.approx(4e-9, rel=1e-12)
    assert post.charge(plot, "vrs", 0.5e-6, 3.5e-6)[0] == pytest.approx(4e-9, rel=1e-12)


def test_charge_of_branch_vector():
    plot = make_plot(CHARGE_TIMES, currents={"vrs#branch": [-value for value in CHARGE_AMPS]})
    area, peak = post.charge(plot, "vrs", 0.0, 6e-6)
    assert area == pytest.approx(-6e-9, rel=1e-12)
    assert peak == pytest.approx(2e-3, rel=1e-12)


@pytest.mark.parametrize("amps", [[0.0, 2e-3, -3e-3, 0.0], [0.0, -3e-3, 2e-3, 0.0],
                                  [0.0, 3e-3, -2e-3, 0.0], [0.0, -2e-3, 3e-3, 0.0]])
def test_peak_is_largest_magnitude(amps):
    plot = make_plot([0.0, 1e-6, 2e-6, 3e-6], currents={"i(vt1)": amps})
    assert post.charge(plot, "vt1", 0.0, 3e-6)[1] == pytest.approx(3e-3, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(1e-6, 1e-6), (1.5e-6, 2.5e-6), (7e-6, 8e-6)])
def test_charge_needs_two_points(start, stop):
    plot = make_plot(CHARGE_TIMES, currents={"i(vrs)": CHARGE_AMPS})
    with pytest.raises(post.PostError, match="fewer than two points of vrs"):
        post.charge(plot, "vrs", start, stop)


def test_charge_without_source_fails():
    plot = make_plot(CHARGE_TIMES, currents={"i(vrs)": CHARGE_AMPS})
    with pytest.raises(post.PostError, match="no current of vt2"):
        post.charge(plot, "vt2", 0.0, 6e-6)


# ============================================================================
# Run time
# ============================================================================

@pytest.mark.parametrize("lines, seconds", [
    (["Total CPU time (seconds) = 1.5 ", "Total elapsed time (seconds) = 2.25 "], 2.25),
    (["Total elapsed time (seconds) = 2.25 ", "Total CPU time (seconds) = 1.5 "], 1.5),
    (["Total elapsed time (seconds) = 3e+01"], 30.0),
])
def test_run_seconds_from_last_line(tmp_path, lines, seconds):
    log = tmp_path / "run.log"
    log.write_text("Circuit: leg\n" + "\n".join(lines) + "\nNote: Simulation executed from .control section\n")
    assert post.run_seconds(log) == pytest.approx(seconds)


@pytest.mark.parametrize("text", [
    "",
    "Total analysis time (seconds) = 0.2\n",
    "Total elapsed time (seconds) = \n",
    "Total elapsed time (seconds) = fast\n",
])
def test_run_seconds_without_line_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(post.PostError, match="no run time line"):
        post.run_seconds(log)


def test_run_seconds_garbled_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 1.2.3\n")
    with pytest.raises(ValueError):
        post.run_seconds(log)


def test_run_seconds_without_log_fails(tmp_path):
    with pytest.raises(OSError):
        post.run_seconds(tmp_path / "run.log")


# ============================================================================
# Post script runs
# ============================================================================

def test_figures_of_one_order(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"legorder_A_thesis_6": Wave(ea_peak=12.4, eb_low=-0.2, vcc_peak=12.1)})
    code, out, errors = run_post(monkeypatch, capsys, folder, "legorder_*.raw")
    assert code == 0, errors
    values = figures(out)
    assert values == pytest.approx({
        "stress_v":     12.4,
        "excursion_v":  0.4,
        "edge_step_ns": 0.25,
        "well_v":       12.1,
        "ngspice_s":    1.25,
    })
    assert "run order A load thesis code 6: 12.4000 V on xna d-g at 48.75 us, excursion 0.400 V" in out
    edge_lines = [line for line in out.splitlines() if line.startswith("edge order A at ")]
    assert [line.split()[4] for line in edge_lines] == \
        ["5.000", "10.000", "10.200", "59.800", "60.000", "70.000", "70.200", "119.800", "120.000", "130.000"]


def test_excursion_figure_never_below_zero(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"legorder_A_thesis_6": Wave()})
    code, out, errors = run_post(monkeypatch, capsys, folder, "legorder_*.raw")
    assert code == 0, errors
    assert figures(out)["excursion_v"] == 0.0


def test_orders_get_suffixes(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"legorder_A_thesis_6": Wave(ea_peak=11.5),
                                   "legorder_B_thesis_6": Wave(ea_peak=11.9)})
    code, out, errors = run_post(monkeypatch, capsys, folder, "legorder_*.raw")
    assert code == 0, errors
    values = figures(out)
    assert set(values) == {f"{name}_{order}_{unit}" for name, unit in
                           (("stress", "v"), ("excursion", "v"), ("edge_step", "ns"), ("well", "v"))
                           for order in "ab"} | {"ngspice_s"}
    assert values["stress_a_v"] == pytest.approx(11.5)
    assert values["stress_b_v"] == pytest.approx(11.9)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_run_picked(tmp_path, monkeypatch, capsys, swap):
    low = Wave(ea_peak=11.5, eb_low=-0.1, vcc_peak=12.1, step=0.25e-9)
    high = Wave(ea_peak=12.6, eb_low=-0.7, vcc_peak=12.3, step=0.4e-9)
    first, second = (high, low) if swap else (low, high)
    folder = run_folder(tmp_path, {"legorder_A_thesis_1": first, "legorder_A_thesis_6": second})
    code, out, errors = run_post(monkeypatch, capsys, folder, "legorder_*.raw")
    assert code == 0, errors
    values = figures(out)
    assert values["stress_v"] == pytest.approx(12.6)
    assert values["excursion_v"] == pytest.approx(0.7)
    assert values["well_v"] == pytest.approx(12.3)
    assert values["edge_step_ns"] == pytest.approx(0.4)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_each_edge_picked(tmp_path, monkeypatch, capsys, swap):
    peaks = (11.0, 11.4)[::-1] if swap else (11.0, 11.4)
    folder = run_folder(tmp_path, {"legorder_B_thesis_1": Wave(edge_peak=peaks[0]),
                                   "legorder_B_norf_1": Wave(edge_peak=peaks[1])})
    code, out, errors = run_post(monkeypatch, capsys, folder, "legorder_*.raw")
    assert code == 0, errors
    assert "edge order B at 70.000 us: 11.4000 V on xna d-g" in out.splitlines()
    assert "edge order B at 10.000 us: 10.8000 V on xna d-g" in out.splitlines()


def test_one_period_charge(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {
        "legorder_A_thesis_1": Wave(icat=0.5e-3, iano=-0.45e-3),
        "legorder_A_thesis_6": Wave(icat=3e-3, iano=-2.9e-3),
        "legorder_A_norf_6":   Wave(icat=3e-3, iano=-3.2e-3),
        "legorder_A_thesis_4": Wave(icat=2e-3, iano=-1e-3),
    })
    code, out, errors = run_post(monkeypatch, capsys, folder, "legorder_*.raw", "--dq")
    assert code == 0, errors
    values = figures(out)
    assert {name for name in values if name.startswith("dq")} == {"dq1_thesis_pc", "dq6_norf_pc", "dq6_thesis_pc"}
    assert values["dq1_thesis_pc"] == pytest.approx((0.5e-3 - 0.45e-3) * PHASE * 1e12, rel=1e-6)
    assert values["dq6_thesis_pc"] == pytest.approx((3e-3 - 2.9e-3) * PHASE * 1e12, rel=1e-6)
    assert values["dq6_norf_pc"] == pytest.approx((3e-3 - 3.2e-3) * PHASE * 1e12, rel=1e-6)


def test_taps_and_drops(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"legstress_B_rs_6": Wave(), "legstress_B_thesis_6": Wave()})
    code, out, errors = run_post(monkeypatch, capsys, folder, "legstress_*.raw", "--taps")
    assert code == 0, errors
    values = figures(out)
    for tap, amps in (("t1", 3e-6), ("t2", 6e-6), ("t3", 9e-6)):
        assert values[f"q_{tap}_nc"] == pytest.approx(-amps * T_STOP * 1e9, rel=1e-9)
        assert values[f"ipeak_{tap}_ma"] == pytest.approx(amps * 1e3, rel=1e-9)
    assert values["drop_p_v"] == pytest.approx(12.0 - 10.8)
    assert values["drop_n_v"] == pytest.approx(1.7 - 0.5)


def test_named_edges_and_none(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"legorder_A_thesis_6": Wave(step=0.3e-9)})
    code, out, errors = run_post(monkeypatch, capsys, folder, "legorder_*.raw", "--edges", "t_ano,t_cat")
    assert code == 0, errors
    assert figures(out)["edge_step_ns"] == pytest.approx(0.3)
    assert [line.split()[4] for line in out.splitlines() if line.startswith("edge order")] == ["10.000", "70.000"]

    code, out, errors = run_post(monkeypatch, capsys, folder, "legorder_*.raw", "--edges", "none")
    assert code == 0, errors
    assert "edge_step_ns" not in figures(out)
    assert not any(line.startswith("edge order") for line in out.splitlines())


# ============================================================================
# Post script input errors
# ============================================================================

def test_no_raw_file_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {})
    fails(run_post(monkeypatch, capsys, folder, "legorder_*.raw"), r"no raw file legorder_\*\.raw in ")


def test_other_bench_raw_files_not_taken(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"legstress_B_thesis_6": Wave()})
    fails(run_post(monkeypatch, capsys, folder, "legorder_*.raw"), "no raw file")


def garble(text, kind):
    if kind == "text":
        return "this is not a raw file\n"
    if kind == "empty":
        return ""
    if kind == "truncated":
        return text[:len(text) * 2 // 3]
    if kind == "word":
        return text.replace("\n 3\t", "\n 3\tx", 1)
    if kind == "header":
        return text.replace("No. Points:", "Points:", 1)
    return text.replace("\t1.080000000000000e+01\n", "\tnan\n", 1)


@pytest.mark.parametrize("kind", ["text", "empty", "truncated", "word", "header", "nan"])
def test_garbled_raw_fails(tmp_path, monkeypatch, capsys, kind):
    folder = run_folder(tmp_path, {"legorder_A_thesis_1": Wave(), "legorder_A_thesis_6": Wave()})
    path = folder / "legorder_A_thesis_6.raw"
    path.write_text(garble(path.read_text(), kind))
    fails(run_post(monkeypatch, capsys, folder, "legorder_*.raw"), "raw file .*legorder_A_thesis_6.raw")


@pytest.mark.parametrize("name", ["legorder_C_thesis_6", "legorder_a_thesis_6", "legorder_AB_thesis_6"])
def test_order_other_than_a_or_b_fails(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path, {"legorder_A_thesis_6": Wave(), name: Wave()})
    fails(run_post(monkeypatch, capsys, folder, "legorder_*.raw"), rf"{name}\.raw: order .* is neither A nor B")


@pytest.mark.parametrize("name", ["legorder_A_6", "legorder_A_thesis_6_1", "legorder_A_thesis_x"])
def test_raw_name_garbled_fails(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path, {name: Wave()})
    fails(run_post(monkeypatch, capsys, folder, "legorder_*.raw"), ".")


def test_two_plots_fail(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"legorder_A_thesis_6": Wave()})
    path = folder / "legorder_A_thesis_6.raw"
    path.write_text(path.read_text() * 2)
    fails(run_post(monkeypatch, capsys, folder, "legorder_*.raw"), "2 plots, one expected")


@pytest.mark.parametrize("vector, message", [
    pytest.param("v(eb)",  "has no vector eb", id="electrode"),
    pytest.param("v(gna)", "lacks node gna",   id="device_node"),
])
def test_raw_without_a_vector_fails(tmp_path, monkeypatch, capsys, vector, message):
    folder = run_folder(tmp_path, {})
    times, vectors = wave_vectors(Wave())
    del vectors[vector]
    (folder / "legorder_A_thesis_6.raw").write_text(raw_text(times, vectors))
    fails(run_post(monkeypatch, capsys, folder, "legorder_*.raw"), message)


def test_edge_without_points_reports_the_step_across_it(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {})
    starts = [start for start in schedule() if start != PARAMS["t_dis"]]
    (folder / "legorder_A_thesis_6.raw").write_text(raw_text(*wave_vectors(Wave(), starts)))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["legorder_*.raw"]) == 0
    step = [line for line in capsys.readouterr().out.splitlines() if line.startswith("edge_step_ns")]
    assert step and float(step[0].split("=")[1]) > 0.5


def test_missing_deck_fails_run(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"legorder_A_thesis_6": Wave()})
    (folder / "run.sp").unlink()
    fails(run_post(monkeypatch, capsys, folder, "legorder_*.raw"), "run.sp")


def test_named_edge_missing_from_deck_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"legforced_A_forced_0": Wave()})
    fails(run_post(monkeypatch, capsys, folder, "legforced_*.raw", "--edges", "t_up,t_down"),
          r"no \.param t_up, t_down")


def test_garbled_supply_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"legorder_A_thesis_6": Wave()})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VCC", "twelve")
    code = post.main(["legorder_*.raw"])
    captured = capsys.readouterr()
    fails((code, captured.out, captured.err), "twelve")


LATE_ERRORS = {
    "no log":      (None, (), "run.log"),
    "no time":     ("ngspice done\n", (), "no run time line"),
    "no thesis 6": (LOG_LINE, ("--taps",), "no run at code 6 into the thesis load"),
}


@pytest.mark.parametrize("case", sorted(LATE_ERRORS))
def test_late_input_error_fails(tmp_path, monkeypatch, capsys, case):
    log, options, pattern = LATE_ERRORS[case]
    folder = run_folder(tmp_path, {"legstress_B_rs_6": Wave()}, log=log)
    code, out, errors = run_post(monkeypatch, capsys, folder, "legstress_*.raw", *options)
    assert code == 2, out + errors
    assert errors.startswith("post: ") and pattern in errors, errors


@pytest.mark.parametrize("case", sorted(LATE_ERRORS))
def test_late_input_error_prints_no_figure(tmp_path, monkeypatch, capsys, case):
    log, options, _ = LATE_ERRORS[case]
    folder = run_folder(tmp_path, {"legstress_B_rs_6": Wave()}, log=log)
    code, out, _ = run_post(monkeypatch, capsys, folder, "legstress_*.raw", *options)
    assert code == 2
    assert figures(out) == {}


# ============================================================================
# Stand-in runner
# ============================================================================

def fake_kit(tmp_path):
    models = tmp_path / "kit" / KIT / "libs.tech" / "ngspice"
    models.mkdir(parents=True)
    (models / ".spiceinit").write_text("* stand-in spiceinit\n")
    return tmp_path / "kit", models


def test_inline_replaces_root_include():
    lines = runner.inline(CASES / "order.sp")
    deck = (CASES / "order.sp").read_text().splitlines()
    at = deck.index(".include $ROOT/benches/leg/hbridge.inc")
    assert deck[at + 1] == ".include $ROOT/benches/leg/save.inc"
    included = (BENCH / "hbridge.inc").read_text().splitlines() + (BENCH / "save.inc").read_text().splitlines()
    assert lines == deck[:at] + included + deck[at + 2:]
    assert not any("$ROOT" in line for line in lines)


def test_inline_keeps_other_includes(tmp_path):
    deck = write_deck(tmp_path, "include case\n  .INCLUDE   $ROOT/tests/cases/leg/leg_cells.spice  \n"
                                ".include cells.spice\n.end\n", "deck.sp")
    cells = (CASES / "leg_cells.spice").read_text().splitlines()
    assert runner.inline(deck) == ["include case"] + cells + [".include cells.spice", ".end"]


def test_inline_missing_file_fails(tmp_path):
    deck = write_deck(tmp_path, "missing case\n.include $ROOT/tests/cases/leg/absent.inc\n.end\n", "deck.sp")
    with pytest.raises(runner.RunError, match="included file .*absent.inc is missing"):
        runner.inline(deck)


def test_write_run_header(tmp_path, monkeypatch):
    kit, models = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    deck = write_deck(tmp_path, "header case\n.param t_cat = 10u\n.include $ROOT/benches/leg/hbridge.inc\n"
                                ".save v(ea)\n.end\n", "deck.sp")
    netlist = CASES / "leg_cells.spice"
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.raw").write_text("old run\n")

    run = runner.write_run(deck, runner.kit_header("ss_cold"), netlist, folder)
    assert run == folder / "run.sp"
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "cells.spice", "run.sp"]
    assert (folder / "cells.spice").read_text() == netlist.read_text()
    lines = run.read_text().splitlines()
    assert lines[:10] == [
        "header case",
        f".lib {models / 'models' / 'cornerMOShv.lib'} mos_ss",
        f".lib {models / 'models' / 'cornerDIO.lib'} dio_ss",
        f".lib {models / 'models' / 'cornerRES.lib'} res_wcs",
        ".temp -20",
        ".param vdd = 1.08",
        ".param vddh = 3.3",
        ".param vcc = 12.0",
        ".include cells.spice",
        ".param t_cat = 10u",
    ]
    assert lines[-1] == ".end" and lines[-2].startswith(("+ v(", ".save v("))


def test_saves_cover_every_terminal(tmp_path, monkeypatch):
    """The generated saves hold every device terminal and well net of the run, and nothing else."""
    kit, _ = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    run = runner.write_run(CASES / "order.sp", runner.kit_header("tt"), CASES / "leg_cells.spice", tmp_path / "run")
    lines = run.read_text().splitlines()
    end = lines.index(".control")
    start = max(index for index in range(end) if lines[index].startswith(".save")) if end else 0
    saved = set(re.findall(r"v\(([^)]+)\)", " ".join(lines[start:end])))
    circuit = stress.read_netlist(run)
    wanted = {node for device in circuit.devices for node in device.terminals.values()} | set(circuit.wells)
    assert saved and saved == wanted - {"0"}


def test_deck_without_saves_fails(tmp_path, monkeypatch):
    kit, _ = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    deck = write_deck(tmp_path, "no save case\n.include $ROOT/benches/leg/hbridge.inc\n.end\n", "deck.sp")
    with pytest.raises(runner.RunError, match="saves nothing of its own"):
        runner.write_run(deck, runner.kit_header("tt"), CASES / "leg_cells.spice", tmp_path / "run")


def test_saves_need_a_device(tmp_path, monkeypatch):
    kit, _ = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    cells = write_deck(tmp_path, "* no device\n.subckt leg a b\nr1 a b 1k\n.ends leg\n", "cells.spice")
    deck = write_deck(tmp_path, "empty case\nxla 1 2 leg\n.save v(1)\n.end\n", "deck.sp")
    with pytest.raises(runner.RunError, match="no device under stress"):
        runner.write_run(deck, runner.kit_header("tt"), cells, tmp_path / "run")


def test_signoff_run_keeps_its_folder(tmp_path, monkeypatch):
    """Under the sign-off the run folder already holds the header and the cells, so it is not emptied."""
    kit, _ = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "header.spice").write_text("* header\n")
    cells = folder / "cells.spice"
    cells.write_text((CASES / "leg_cells.spice").read_text())
    run = runner.write_run(CASES / "order.sp", [f".include {folder / 'header.spice'}"], cells, folder, fresh=False)
    assert (folder / "header.spice").is_file()
    assert run.read_text().splitlines()[1] == f".include {folder / 'header.spice'}"


def test_unknown_corner_fails():
    with pytest.raises(runner.RunError, match="unknown corner nokit"):
        runner.kit_header("nokit")


def test_crossing_header_flips_the_resistor_corner():
    header = runner.kit_header("ss_cold_res_bcs")
    assert header[0].endswith("cornerMOShv.lib mos_ss")
    assert header[2].endswith("cornerRES.lib res_bcs")
    assert header[3] == ".temp -20"
    assert not set(runner.CROSSINGS) & set(runner.CORNERS)


@pytest.mark.parametrize("root", [None, "", "empty"])
def test_missing_kit_fails(tmp_path, monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        (tmp_path / "empty").mkdir()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root) if root else "")
    with pytest.raises(runner.RunError, match=r"ngspice folder under \$PDK_ROOT is missing"):
        runner.write_run(CASES / "order.sp", ["* header"], CASES / "leg_cells.spice", tmp_path / "run")
    assert not (tmp_path / "run" / "run.sp").exists()


def test_corner_sections_in_kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    sections = {}
    for name in ("cornerMOShv.lib", "cornerDIO.lib", "cornerRES.lib"):
        if not (models / name).is_file():
            pytest.fail(f"{name} is missing under $PDK_ROOT/{KIT}")
        sections[name] = set(re.findall(r"^\.lib\s+(\w+)\s*$", (models / name).read_text(), re.I | re.M))
    for corner, (mos, diodes, resistors, _, _) in {**runner.CORNERS, **runner.CROSSINGS}.items():
        assert mos in sections["cornerMOShv.lib"], corner
        assert diodes in sections["cornerDIO.lib"], corner
        assert resistors in sections["cornerRES.lib"], corner


@pytest.mark.parametrize("corner, netlist, pattern", [
    ("nokit", "leg_cells.spice", "unknown corner nokit"),
    ("tt", "absent.spice", "netlist .*absent.spice is missing"),
])
def test_run_input_error_fails(tmp_path, capfd, corner, netlist, pattern):
    code = runner.main([str(CASES / "order.sp"), str(CASES / netlist), "--corner", corner,
                         "--out", str(tmp_path / "run")])
    captured = capfd.readouterr()
    assert code == 2
    assert captured.out == ""
    assert captured.err.startswith("run: ") and re.search(pattern, captured.err), captured.err


def test_real_run(tmp_path, capfd):
    """One short ngspice run of hbridge.inc on the stand-in leg, then the post script."""
    folder = tmp_path / "run"
    code = runner.main([str(CASES / "order.sp"), str(CASES / "leg_cells.spice"), "--out", str(folder), "--",
                         "benches/leg/post.py", "order_*.raw", "--dq", "--taps"])
    captured = capfd.readouterr()
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    assert code == 0, captured.err + log
    values = figures(captured.out)
    for order in "ab":
        for name in ("stress", "excursion", "well"):
            assert f"{name}_{order}_v" in values, captured.out
        assert 0 < values[f"edge_step_{order}_ns"] <= 0.5
        assert values[f"well_{order}_v"] == pytest.approx(12.0, abs=1e-2)
        assert f"dq6_thesis_{order}_pc" in values

    # Every tap drives two 1 MOhm loads from t = 0 to 140 us
    for tap, volts in (("t1", 3.0), ("t2", 6.0), ("t3", 9.0)):
        assert values[f"q_{tap}_nc"] == pytest.approx(-2 * volts / 1e6 * 140e-6 * 1e9, rel=1e-3)
        assert values[f"ipeak_{tap}_ma"] == pytest.approx(2 * volts / 1e6 * 1e3, rel=1e-3)
    assert values["ngspice_s"] == pytest.approx(post.run_seconds(folder / "run.log"), rel=1e-5)
    assert len([line for line in captured.out.splitlines() if line.startswith("edge order")]) == 20
