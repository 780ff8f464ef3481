# ----------------------------------------------------------------------------
# test_legidle_post.py    legidle bench post script
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cases import postrun
from cases.postrun import fails, figures
from cases.rawfile import raw_text

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "legidle"


post = postrun.load_post("legidle")

VCC       = 12.0
STRESS    = 3.0        # V across every device of run.sp at rest
TAP_ERROR = 0.006      # V of every tap above k x VCC / 4
CURRENT   = 1e-9       # A through every tap source
REST_EA   = 11.99      # V of EA in the rest run
T_MOVE    = 50e-6      # s, .param t_move of run.sp
RUNS      = ("ramp", "rest")
TIME_LINE = "Total elapsed time (seconds) = 199.76 \n"
SOURCES   = ("vt1a", "vt2a", "vt3a", "vt1b", "vt2b", "vt3b")


def limits():
    """Largest value of each legidle figure that its row lets pass."""
    config = tomllib.loads((ROOT / "signoff" / "stimdrv.toml").read_text())
    return {row["figure"].split(".", 1)[1]: row["max"] for row in config["spec"]
            if row["figure"].startswith("legidle.")}


# ============================================================================
# Run folders
# ============================================================================

def scale(run):
    """Times of the ramp run, 50 us apart, and of the rest run, 5 us apart."""
    if run == "ramp":
        return np.linspace(0.0, 10.55e-3, 212)
    return np.linspace(0.0, 550e-6, 111)


def electrode(run, times):
    if run == "rest":
        return np.full(len(times), REST_EA)
    return np.interp(times, [0.0, T_MOVE, 5.05e-3, 5.55e-3, 10.55e-3], [0.0, 0.0, VCC, VCC, 0.0])


def b_target(ea):
    """B of leg A where adapt puts it, min(T3, max(EA, T1))."""
    return np.minimum(3 * VCC / 4 + TAP_ERROR, np.maximum(ea, VCC / 4 + TAP_ERROR))


def run_vectors(run, edits):
    """Vectors of one run, with edits {(run, vector): [(point, value), ...]} applied."""
    points = scale(run)
    count = len(points)
    vectors = {
        "v(vcc)":   np.full(count, VCC),
        "v(t1)":    np.full(count, VCC / 4 + TAP_ERROR),
        "v(t2)":    np.full(count, VCC / 2 + TAP_ERROR),
        "v(t3)":    np.full(count, 3 * VCC / 4 + TAP_ERROR),
        "v(xla.b)":  b_target(electrode(run, points)),
        "v(xla.st)": np.full(count, VCC - STRESS),
        "v(xlb.st)": np.full(count, VCC - STRESS),
        "v(gpa)":   np.full(count, VCC),
        "v(gpb)":   np.full(count, VCC),
        "v(ea)":    electrode(run, points),
    }
    vectors.update({f"i({source})": np.full(count, CURRENT) for source in SOURCES})
    for (name, vector), changes in edits.items():
        if name == run:
            for point, value in changes:
                vectors[vector][point] = value
    return points, vectors


def run_folder(tmp_path, edits=None):
    """A sign-off run folder: run.sp, run.log and every raw file of the bench."""
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "run.sp").write_text((CASES / "run.sp").read_text())
    (folder / "run.log").write_text("ngspice batch run\n" + TIME_LINE)
    for run in RUNS:
        (folder / f"legidle_{run}.raw").write_text(raw_text(*run_vectors(run, edits or {})))
    return folder


def rewrite(folder, run, change):
    """One raw file again, its vectors passed through change first."""
    points, vectors = run_vectors(run, {})
    change(vectors)
    (folder / f"legidle_{run}.raw").write_text(raw_text(points, vectors))


def run_post(monkeypatch, capsys, folder):
    return postrun.run_post(post, monkeypatch, capsys, folder)


def passes(monkeypatch, capsys, folder):
    code, out, errors = run_post(monkeypatch, capsys, folder)
    assert code == 0, errors
    return out.splitlines(), figures(out)


# ============================================================================
# Figures of a quiet run
# ============================================================================

def test_every_figure(tmp_path, monkeypatch, capsys):
    lines, values = passes(monkeypatch, capsys, run_folder(tmp_path))
    assert values == pytest.approx({
        "stress_v":       STRESS,
        "tap_error_v":    TAP_ERROR,
        "tap_current_ua": CURRENT * 1e6,
        "b_track_v":      0.0,
        "ngspice_s":      199.76,
    }, rel=1e-9, abs=1e-12)
    assert "stress worst: xla.xp g-d in legidle_ramp.raw at 0 s, EA = 0 V" in lines


def test_every_run_is_expected():
    assert post.RAWS == ["legidle_ramp.raw", "legidle_rest.raw"]


# ============================================================================
# Limits of the rows
# ============================================================================

# figure, run, vector, point, value set, figure printed
LIMIT_CASES = {
    "stress past":    ("stress_v",       "ramp", "v(xla.st)", 100, VCC - 3.301,         3.301),
    "stress inside":  ("stress_v",       "ramp", "v(xla.st)", 100, VCC - 3.299,         3.299),
    "error past":     ("tap_error_v",    "rest", "v(t3)",    50,  3 * VCC / 4 + 0.101, 0.101),
    "error inside":   ("tap_error_v",    "rest", "v(t3)",    50,  3 * VCC / 4 - 0.099, 0.099),
    "current past":   ("tap_current_ua", "ramp", "i(vt2a)",  150, 1.01e-6,             1.01),
    "current inside": ("tap_current_ua", "ramp", "i(vt2a)",  150, -0.99e-6,            0.99),
}


def test_rows_hold_the_limits():
    assert limits() == {"stress_v": 3.3, "tap_error_v": 0.1, "tap_current_ua": 1.0}


@pytest.mark.parametrize("case", sorted(LIMIT_CASES))
def test_figure_on_its_side_of_the_limit(tmp_path, monkeypatch, capsys, case):
    figure, run, vector, point, value, printed = LIMIT_CASES[case]
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, {(run, vector): [(point, value)]}))
    assert values[figure] == pytest.approx(printed, rel=1e-9)
    assert (values[figure] > limits()[figure]) == case.endswith("past")


# ============================================================================
# Power-up of VCC
# ============================================================================

def test_taps_before_t_move_are_not_judged(tmp_path, monkeypatch, capsys):
    # point 0 of either run lies at 0 s, while VCC still rises
    edits = {("ramp", "v(t2)"): [(0, VCC / 2 + 0.5)], ("rest", "i(vt1b)"): [(0, 50e-6)]}
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, edits))
    assert values["tap_error_v"] == pytest.approx(TAP_ERROR, rel=1e-9)
    assert values["tap_current_ua"] == pytest.approx(CURRENT * 1e6, rel=1e-9)


def test_taps_from_t_move_are_judged(tmp_path, monkeypatch, capsys):
    # point 1 of the ramp run lies at t_move, point 10 of the rest run at 50 us
    edits = {("ramp", "v(t2)"): [(1, VCC / 2 + 0.5)], ("rest", "i(vt1b)"): [(10, 50e-6)]}
    lines, values = passes(monkeypatch, capsys, run_folder(tmp_path, edits))
    assert values["tap_error_v"] == pytest.approx(0.5, rel=1e-9)
    assert values["tap_current_ua"] == pytest.approx(50.0, rel=1e-9)
    assert "tap error worst: t2 in legidle_ramp.raw at 50 us, EA = 0 V" in lines


def test_stress_during_power_up_counts(tmp_path, monkeypatch, capsys):
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, {("rest", "v(xlb.st)"): [(0, VCC - 3.4)]}))
    assert values["stress_v"] == pytest.approx(3.4, rel=1e-9)


# ============================================================================
# Greatest over runs, devices, taps and sources
# ============================================================================

@pytest.mark.parametrize("first, second", [(3.6, 3.5), (3.5, 3.6)])
def test_stress_names_its_run(tmp_path, monkeypatch, capsys, first, second):
    edits = {("ramp", "v(xla.st)"): [(100, VCC - first)], ("rest", "v(xlb.st)"): [(50, VCC - second)]}
    lines, values = passes(monkeypatch, capsys, run_folder(tmp_path, edits))
    assert values["stress_v"] == pytest.approx(3.6, rel=1e-9)
    expected = ("stress worst: xla.xp g-d in legidle_ramp.raw at 5 ms, EA = 11.88 V" if first > second
                else "stress worst: xlb.xp g-d in legidle_rest.raw at 250 us, EA = 11.99 V")
    assert expected in lines


@pytest.mark.parametrize("first, second", [(0.2, 0.15), (0.15, 0.2)])
def test_tap_error_names_its_tap(tmp_path, monkeypatch, capsys, first, second):
    edits = {("rest", "v(t1)"): [(20, VCC / 4 - first)], ("rest", "v(t3)"): [(20, 3 * VCC / 4 + second)]}
    lines, values = passes(monkeypatch, capsys, run_folder(tmp_path, edits))
    assert values["tap_error_v"] == pytest.approx(0.2, rel=1e-9)
    tap = "t1" if first > second else "t3"
    assert f"tap error worst: {tap} in legidle_rest.raw at 100 us, EA = 11.99 V" in lines


@pytest.mark.parametrize("first, second", [(0.3, 0.25), (0.25, 0.3)])
def test_tap_error_names_its_run(tmp_path, monkeypatch, capsys, first, second):
    edits = {("ramp", "v(t2)"): [(160, VCC / 2 + first)], ("rest", "v(t2)"): [(40, VCC / 2 + second)]}
    lines, values = passes(monkeypatch, capsys, run_folder(tmp_path, edits))
    assert values["tap_error_v"] == pytest.approx(0.3, rel=1e-9)
    expected = ("tap error worst: t2 in legidle_ramp.raw at 8 ms, EA = 6.12 V" if first > second
                else "tap error worst: t2 in legidle_rest.raw at 200 us, EA = 11.99 V")
    assert expected in lines


def test_tap_error_follows_vcc(tmp_path, monkeypatch, capsys):
    # VCC 0.4 V low at one point with the taps where they were
    edits = {("rest", "v(vcc)"): [(20, VCC - 0.4)]}
    lines, values = passes(monkeypatch, capsys, run_folder(tmp_path, edits))
    assert values["tap_error_v"] == pytest.approx(0.3 + TAP_ERROR, rel=1e-9)
    assert "tap error worst: t3 in legidle_rest.raw at 100 us, EA = 11.99 V" in lines


@pytest.mark.parametrize("first, second", [(-76e-6, 70e-6), (70e-6, -76e-6)])
def test_tap_current_names_its_source_and_run(tmp_path, monkeypatch, capsys, first, second):
    edits = {("ramp", "i(vt3a)"): [(80, first)], ("rest", "i(vt1b)"): [(30, second)]}
    lines, values = passes(monkeypatch, capsys, run_folder(tmp_path, edits))
    assert values["tap_current_ua"] == pytest.approx(76.0, rel=1e-9)
    expected = ("tap current worst: vt3a in legidle_ramp.raw at 4 ms, EA = 9.48 V" if abs(first) > abs(second)
                else "tap current worst: vt1b in legidle_rest.raw at 150 us, EA = 11.99 V")
    assert expected in lines


# ============================================================================
# B of leg A
# ============================================================================

@pytest.mark.parametrize("point, offset, printed", [(100, -0.4, 0.4), (150, 0.25, 0.25), (0, 1.0, 0.0)])
def test_b_track_from_t_move(tmp_path, monkeypatch, capsys, point, offset, printed):
    # point 0 lies before t_move and is not judged
    times = scale("ramp")
    value = b_target(electrode("ramp", times))[point] + offset
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, {("ramp", "v(xla.b)"): [(point, value)]}))
    assert values["b_track_v"] == pytest.approx(printed, rel=1e-9, abs=1e-12)


def test_b_track_reads_the_ramp_run_alone(tmp_path, monkeypatch, capsys):
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, {("rest", "v(xla.b)"): [(50, 5.0)]}))
    assert values["b_track_v"] == pytest.approx(0.0, abs=1e-12)


# ============================================================================
# Input errors
# ============================================================================

@pytest.mark.parametrize("name", ["legidle_ramp.raw", "legidle_rest.raw"])
def test_missing_raw_fails(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    fails(run_post(monkeypatch, capsys, folder),
          rf"no raw file {re.escape(name)} in .*; the bench writes legidle_ramp\.raw, legidle_rest\.raw")


@pytest.mark.parametrize("name", ["run.sp", "run.log"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    fails(run_post(monkeypatch, capsys, folder), re.escape(name))


def test_log_without_time_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text("ngspice batch run\n")
    fails(run_post(monkeypatch, capsys, folder), r"no run time line")


def test_deck_without_t_move_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(".param t_move = 50u\n", ""))
    fails(run_post(monkeypatch, capsys, folder), r"the deck has no \.param t_move")


def test_run_ending_before_t_move_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    times = np.linspace(0.0, 40e-6, 9)
    vectors = run_vectors("rest", {})[1]
    (folder / "legidle_rest.raw").write_text(raw_text(times, {name: values[:9] for name, values in vectors.items()}))
    fails(run_post(monkeypatch, capsys, folder), r"legidle_rest\.raw ends before 50 us")


@pytest.mark.parametrize("run, vector, pattern", [
    ("rest", "v(t1)", r"legidle_rest\.raw has no vector t1"),
    ("rest", "v(vcc)", r"legidle_rest\.raw: plot 1 lacks node vcc"),
    ("ramp", "i(vt3b)", r"plot legidle_ramp\.raw has no current of vt3b"),
    ("ramp", "v(xlb.st)", r"legidle_ramp\.raw: plot 1 lacks node xlb\.st"),
    ("ramp", "v(xla.b)", r"legidle_ramp\.raw has no vector xla\.b"),
    ("ramp", "v(ea)", r"legidle_ramp\.raw has no vector ea"),
])
def test_raw_without_vector_fails(tmp_path, monkeypatch, capsys, run, vector, pattern):
    folder = run_folder(tmp_path)
    rewrite(folder, run, lambda vectors: vectors.pop(vector))
    fails(run_post(monkeypatch, capsys, folder), pattern)


@pytest.mark.parametrize("old, new, pattern", [
    ("No. Points: 212", "No. Points: 21x", r"'no\. points' of plot 1 is '21x'"),
    ("No. Points: 212", "No. Points: 213", r"plot 1 is truncated after 212 of 213 points"),
    ("\nVariables:\n", "\nVariable list:\n", r"cannot read header line '\\t0\\ttime\\ttime'"),
    ("\t1.200000000000000e+01\n", "\t1.2000000000000.00e+01\n", r"holds a value that is not a number"),
])
def test_garbled_raw_fails(tmp_path, monkeypatch, capsys, old, new, pattern):
    folder = run_folder(tmp_path)
    path = folder / "legidle_ramp.raw"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    fails(run_post(monkeypatch, capsys, folder), rf"legidle_ramp\.raw.*{pattern}")


def test_raw_with_two_plots_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    path = folder / "legidle_rest.raw"
    path.write_text(path.read_text() * 2)
    fails(run_post(monkeypatch, capsys, folder), r"legidle_rest\.raw: 2 plots, one expected")


@pytest.mark.parametrize("run, vector, value, pattern", [
    ("ramp", "v(t1)", np.nan, r"legidle_ramp\.raw: vector t1 holds a value that is not finite"),
    ("rest", "v(xla.st)", np.inf, r"legidle_rest\.raw: plot 1 holds a value that is not finite"),
    ("rest", "i(vt2b)", -np.inf, r"legidle_rest\.raw: current of vt2b holds a value that is not finite"),
])
def test_value_not_finite_fails(tmp_path, monkeypatch, capsys, run, vector, value, pattern):
    folder = run_folder(tmp_path, {(run, vector): [(60, value)]})
    fails(run_post(monkeypatch, capsys, folder), pattern)
