# ----------------------------------------------------------------------------
# test_legphase_post.py    legphase bench post script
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
CASES = ROOT / "tests" / "cases" / "legphase"


post = postrun.load_post("legphase")

VCC       = 12.0
STRESS    = 3.0        # V across every device of run.sp
T3        = 9.0        # V of T3 throughout
CURRENT   = 1e-9       # A through every tap source
ERROR     = 1e-3       # mean electrode current below code x 0.5 mA, relative
UNIT      = 0.5e-3     # A of electrode current per code
CODES     = (1, 2, 3)
RAWS      = ["legphase_1.raw", "legphase_2.raw", "legphase_3.raw"]
TIME_LINE = "Total CPU time (seconds) = 412.318 \n"
SOURCES   = ("vt1a", "vt2a", "vt3a", "vt1b", "vt2b", "vt3b")
PARAMS    = ("t_first", "w_phase", "t_gap", "t_order", "t_settle")

# Every 1 us, and 0.1 us either side of each window edge. The windows of
# run.sp run from 44 us to 49.8 us and from 56 us to 61.8 us.
TIMES_US = np.array(sorted([*range(63), 43.9, 44.1, 49.7, 49.9, 55.9, 56.1, 61.7, 61.9]))
COUNT    = len(TIMES_US)
PHASES   = {"cat": (40.0, 50.0), "ano": (52.0, 62.0)}     # us, source turned on


def limits():
    """Largest value of each legphase figure that its row lets pass."""
    config = tomllib.loads((ROOT / "signoff" / "stimdrv.toml").read_text())
    return {row["figure"].split(".", 1)[1]: row["max"] for row in config["spec"]
            if row["figure"].startswith("legphase.")}


# ============================================================================
# Run folders
# ============================================================================

def point(time):
    """Index of the point at time, in us."""
    return int(np.flatnonzero(np.isclose(TIMES_US, time))[0])


def level(kind, amps):
    """Edits that hold i(vrs) at amps while the sources of a phase are on."""
    start, stop = PHASES[kind]
    return [(time, amps) for time in TIMES_US if start <= time < stop]


def electrode_current(code):
    """Through vrs, EA to EB: out of EA in the cathodic phase, into it in the anodic one."""
    values = np.zeros(len(TIMES_US))
    for kind, sign in (("cat", 1.0), ("ano", -1.0)):
        start, stop = PHASES[kind]
        values[(TIMES_US >= start) & (TIMES_US < stop)] = sign * code * UNIT * (1 - ERROR)
    return values


def run_vectors(code, edits):
    """Vectors of one code, with edits {(code, vector): [(time, value), ...]} applied."""
    count = len(TIMES_US)
    vectors = {
        "v(vcc)":    np.full(count, VCC),
        "v(t1)":     np.full(count, VCC / 4),
        "v(t2)":     np.full(count, VCC / 2),
        "v(t3)":     np.full(count, T3),
        "v(xla.st)": np.full(count, VCC - STRESS),
        "v(xlb.st)": np.full(count, VCC - STRESS),
        "v(gpa)":    np.full(count, VCC),
        "v(gpb)":    np.full(count, VCC),
        "i(vrs)":    electrode_current(code),
    }
    vectors.update({f"i({source})": np.full(count, CURRENT) for source in SOURCES})
    for (name, vector), changes in edits.items():
        if name == code:
            for time, value in changes:
                vectors[vector][point(time)] = value
    return TIMES_US * 1e-6, vectors


def run_folder(tmp_path, edits=None):
    """A sign-off run folder: run.sp, run.log and every raw file of the bench."""
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "run.sp").write_text((CASES / "run.sp").read_text())
    (folder / "run.log").write_text("ngspice batch run\n" + TIME_LINE)
    for code in CODES:
        (folder / f"legphase_{code}.raw").write_text(raw_text(*run_vectors(code, edits or {})))
    return folder


def rewrite(folder, code, change=None, keep=None):
    """One raw file again, its vectors passed through change and its points thinned to keep."""
    times, vectors = run_vectors(code, {})
    if change:
        change(vectors)
    if keep is not None:
        times = times[keep]
        vectors = {name: values[keep] for name, values in vectors.items()}
    (folder / f"legphase_{code}.raw").write_text(raw_text(times, vectors))


def edit_deck(folder, pattern, new):
    deck = folder / "run.sp"
    text, count = re.subn(pattern, new, deck.read_text(), flags=re.MULTILINE)
    assert count == 1
    deck.write_text(text)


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
        "stress_v":          STRESS,
        "tap_current_ua":    CURRENT * 1e6,
        "current_error_pct": ERROR * 100,
        "t3_low_v":          T3,
        "ngspice_s":         412.318,
    }, rel=1e-9)
    assert "tap current worst: vt1a in cat1" in lines


def test_line_per_phase(tmp_path, monkeypatch, capsys):
    lines, _ = passes(monkeypatch, capsys, run_folder(tmp_path))
    phases = [line.split(":")[0] for line in lines if re.match(r"(cat|ano)\d: ", line)]
    assert phases == ["cat1", "ano1", "cat2", "ano2", "cat3", "ano3"]
    assert ("ano3: stress 3.0000 V (xla.xp g-d), tap 0.001 uA (vt1a), T3 low 9.0000 V, "
            "current 1.49850 mA (-0.100 %)") in lines


def test_taps_line_gives_every_source(tmp_path, monkeypatch, capsys):
    lines, _ = passes(monkeypatch, capsys, run_folder(tmp_path, {(2, "i(vt2b)"): [(46.0, -35e-9)]}))
    assert "cat2 taps: vt1a 1 nA, vt2a 1 nA, vt3a 1 nA, vt1b 1 nA, vt2b 35 nA, vt3b 1 nA" in lines
    assert "ano2 taps: vt1a 1 nA, vt2a 1 nA, vt3a 1 nA, vt1b 1 nA, vt2b 1 nA, vt3b 1 nA" in lines


def test_every_run_is_expected():
    assert post.RAWS == RAWS


# ============================================================================
# Limits of the rows
# ============================================================================

# figure, code, vector, edits, figure printed
LIMIT_CASES = {
    "stress past":     ("stress_v",          2, "v(xla.st)", [(46, VCC - 3.301)],                3.301),
    "stress inside":   ("stress_v",          2, "v(xlb.st)", [(59, VCC - 3.299)],                3.299),
    "tap past":        ("tap_current_ua",    3, "i(vt2b)",   [(57, -1.01e-6)],                   1.01),
    "tap inside":      ("tap_current_ua",    1, "i(vt3a)",   [(48, 0.99e-6)],                    0.99),
    "current past":    ("current_error_pct", 1, "i(vrs)",    level("cat", UNIT * 1.00501),       0.501),
    "current inside":  ("current_error_pct", 3, "i(vrs)",    level("ano", -3 * UNIT * 0.99501),  0.499),
}


def test_rows_hold_the_limits():
    assert limits() == {"stress_v": 3.3, "tap_current_ua": 1.0, "current_error_pct": 0.5}


@pytest.mark.parametrize("case", sorted(LIMIT_CASES))
def test_figure_on_its_side_of_the_limit(tmp_path, monkeypatch, capsys, case):
    figure, code, vector, changes, printed = LIMIT_CASES[case]
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, {(code, vector): changes}))
    assert values[figure] == pytest.approx(printed, rel=1e-9)
    assert (values[figure] > limits()[figure]) == case.endswith("past")


# ============================================================================
# Phase windows
# ============================================================================

def spike(time):
    """Every judged vector off its quiet value at one point of the code 2 run."""
    return {
        (2, "v(xla.st)"): [(time, VCC - 3.5)],
        (2, "i(vt1a)"):   [(time, 20e-6)],
        (2, "v(t3)"):     [(time, 8.5)],
        (2, "i(vrs)"):    [(time, 0.0)],
    }


@pytest.mark.parametrize("time, judged", [
    (43.9, False),      # before the cathodic window
    (44.1, True),
    (49.7, True),
    (49.9, False),      # source stack turning off
    (51.0, False),      # gap
    (55.9, False),      # before the anodic window
    (56.1, True),
    (61.7, True),
    (61.9, False),      # source stack turning off
])
def test_window_edges(tmp_path, monkeypatch, capsys, time, judged):
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, spike(time)))
    assert values["stress_v"] == pytest.approx(3.5 if judged else STRESS, rel=1e-9)
    assert values["tap_current_ua"] == pytest.approx(20.0 if judged else CURRENT * 1e6, rel=1e-9)
    assert values["t3_low_v"] == pytest.approx(8.5 if judged else T3, rel=1e-9)
    assert (values["current_error_pct"] > ERROR * 100 + 1e-6) == judged


@pytest.mark.parametrize("time", [44.0, 56.0])
def test_point_on_window_start_is_judged(tmp_path, monkeypatch, capsys, time):
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, spike(time)))
    assert values["stress_v"] == pytest.approx(3.5, rel=1e-9)


# ============================================================================
# Direction of the electrode current
# ============================================================================

@pytest.mark.parametrize("code, kind, amps, shown", [
    (2, "ano", 2 * UNIT, "ano2: .* current -1.00000 mA \\(-200.000 %\\)"),
    (3, "cat", -3 * UNIT, "cat3: .* current -1.50000 mA \\(-200.000 %\\)"),
])
def test_reversed_current_is_an_error(tmp_path, monkeypatch, capsys, code, kind, amps, shown):
    lines, values = passes(monkeypatch, capsys, run_folder(tmp_path, {(code, "i(vrs)"): level(kind, amps)}))
    assert values["current_error_pct"] == pytest.approx(200.0, rel=1e-9)
    assert f"current worst: {kind}{code}" in lines
    assert any(re.fullmatch(shown, line) for line in lines)


# ============================================================================
# Greatest over phases, runs and sources
# ============================================================================

# code, vector, time, device, phase
STRESS_PLACES = {
    "phases": [(1, "v(xla.st)", 46, "xla.xp", "cat1"), (1, "v(xlb.st)", 58, "xlb.xp", "ano1")],
    "runs":   [(2, "v(xlb.st)", 47, "xlb.xp", "cat2"), (3, "v(xla.st)", 45, "xla.xp", "cat3")],
}


@pytest.mark.parametrize("places", sorted(STRESS_PLACES))
@pytest.mark.parametrize("first, second", [(3.6, 3.5), (3.5, 3.6)])
def test_stress_names_its_phase(tmp_path, monkeypatch, capsys, places, first, second):
    one, other = STRESS_PLACES[places]
    edits = {(one[0], one[1]): [(one[2], VCC - first)], (other[0], other[1]): [(other[2], VCC - second)]}
    lines, values = passes(monkeypatch, capsys, run_folder(tmp_path, edits))
    assert values["stress_v"] == pytest.approx(3.6, rel=1e-9)
    _, _, time, device, phase = one if first > second else other
    assert f"stress worst: {device} g-d in {phase} at {time} us" in lines


# code, source, time, phase
TAP_PLACES = {
    "sources": [(2, "vt3a", 57, "ano2"), (2, "vt1b", 59, "ano2")],
    "phases":  [(1, "vt2b", 45, "cat1"), (3, "vt2b", 60, "ano3")],
}


@pytest.mark.parametrize("places", sorted(TAP_PLACES))
@pytest.mark.parametrize("first, second", [(-76e-6, 70e-6), (70e-6, -76e-6)])
def test_tap_current_names_its_source_and_phase(tmp_path, monkeypatch, capsys, places, first, second):
    one, other = TAP_PLACES[places]
    edits = {(one[0], f"i({one[1]})"): [(one[2], first)], (other[0], f"i({other[1]})"): [(other[2], second)]}
    lines, values = passes(monkeypatch, capsys, run_folder(tmp_path, edits))
    assert values["tap_current_ua"] == pytest.approx(76.0, rel=1e-9)
    _, source, _, phase = one if abs(first) > abs(second) else other
    assert f"tap current worst: {source} in {phase}" in lines


@pytest.mark.parametrize("first, second", [(0.8, 0.7), (0.7, 0.8)])
def test_current_error_names_its_phase(tmp_path, monkeypatch, capsys, first, second):
    edits = {
        (2, "i(vrs)"): level("cat", 2 * UNIT * (1 + first / 100)),
        (1, "i(vrs)"): level("ano", -UNIT * (1 - second / 100)),
    }
    lines, values = passes(monkeypatch, capsys, run_folder(tmp_path, edits))
    assert values["current_error_pct"] == pytest.approx(0.8, rel=1e-9)
    assert f"current worst: {'cat2' if first > second else 'ano1'}" in lines


# ============================================================================
# Input errors
# ============================================================================

@pytest.mark.parametrize("name", RAWS)
def test_missing_raw_fails(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    fails(run_post(monkeypatch, capsys, folder),
          rf"no raw file {re.escape(name)} in .*; the bench writes legphase_1\.raw, legphase_2\.raw, legphase_3\.raw")


@pytest.mark.parametrize("name", ["run.sp", "run.log"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    fails(run_post(monkeypatch, capsys, folder), re.escape(name))


def test_log_without_time_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text("ngspice batch run\n")
    fails(run_post(monkeypatch, capsys, folder), r"no run time line")


@pytest.mark.parametrize("name", PARAMS)
def test_deck_without_param_fails(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path)
    edit_deck(folder, rf"^\.param {name} .*\n", "")
    fails(run_post(monkeypatch, capsys, folder), rf"the deck has no \.param {name}$")


@pytest.mark.parametrize("value", [
    "0",
    "-1u",
    "12u",
    "9.8u",
])
def test_t_settle_outside_the_phase_fails(tmp_path, monkeypatch, capsys, value):
    folder = run_folder(tmp_path)
    edit_deck(folder, r"^\.param t_settle .*$", f".param t_settle = {value}")
    fails(run_post(monkeypatch, capsys, folder), r"t_settle must lie between the phase start and the source")


def test_run_ending_before_the_anodic_window_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    rewrite(folder, 3, keep=TIMES_US <= 61.0)
    fails(run_post(monkeypatch, capsys, folder),
          r"legphase_3\.raw ends at 61 us, before the anodic window ends at 61\.8 us")


@pytest.mark.parametrize("kind, start, stop, kept", [("cat", 44, 49.8, 47.0), ("ano", 56, 61.8, 58.0)])
def test_window_of_one_point_fails(tmp_path, monkeypatch, capsys, kind, start, stop, kept):
    folder = run_folder(tmp_path)
    rewrite(folder, 2, keep=(TIMES_US < start - 0.05) | (TIMES_US > stop) | (TIMES_US == kept))
    fails(run_post(monkeypatch, capsys, folder),
          rf"legphase_2\.raw holds fewer than two points from {start} us to {stop} us")


@pytest.mark.parametrize("code, vector, pattern", [
    (3, "i(vt2b)",   r"plot legphase_3\.raw has no current of vt2b"),
    (1, "i(vrs)",    r"plot legphase_1\.raw has no current of vrs"),
    (2, "v(t3)",     r"legphase_2\.raw has no vector t3"),
    (1, "v(xlb.st)", r"legphase_1\.raw: plot 1 lacks node xlb\.st \(of xlb\.xp\)"),
    (2, "v(t1)",     r"legphase_2\.raw: plot 1 lacks node t1 \(of xtg\.xp\)"),
])
def test_raw_without_vector_fails(tmp_path, monkeypatch, capsys, code, vector, pattern):
    folder = run_folder(tmp_path)
    rewrite(folder, code, lambda vectors: vectors.pop(vector))
    fails(run_post(monkeypatch, capsys, folder), pattern)


@pytest.mark.parametrize("code, vector, value, pattern", [
    (1, "v(xla.st)", np.inf,  r"legphase_1\.raw: plot 1 holds a value that is not finite"),
    (2, "i(vt3a)",   np.nan,  r"legphase_2\.raw: current of vt3a holds a value that is not finite"),
    (3, "i(vrs)",    -np.inf, r"legphase_3\.raw: current of vrs holds a value that is not finite"),
    (1, "v(t3)",     np.nan,  r"legphase_1\.raw: vector t3 holds a value that is not finite"),
])
def test_value_not_finite_fails(tmp_path, monkeypatch, capsys, code, vector, value, pattern):
    folder = run_folder(tmp_path, {(code, vector): [(58, value)]})
    fails(run_post(monkeypatch, capsys, folder), pattern)


def test_raw_with_two_plots_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    path = folder / "legphase_2.raw"
    path.write_text(path.read_text() * 2)
    fails(run_post(monkeypatch, capsys, folder), r"legphase_2\.raw: 2 plots, one expected")



@pytest.mark.parametrize("old, new, pattern", [
    (f"No. Points: {COUNT}", f"No. Points: {COUNT}x", rf"'no\. points' of plot 1 is '{COUNT}x'"),
    (f"No. Points: {COUNT}", f"No. Points: {COUNT + 1}", rf"plot 1 is truncated after {COUNT} of {COUNT + 1} points"),
    ("\nVariables:\n", "\nVariable list:\n", r"cannot read header line '\\t0\\ttime\\ttime'"),
    ("\t1.200000000000000e+01\n", "\t1.2000000000000.00e+01\n", r"holds a value that is not a number"),
])
def test_garbled_raw_fails(tmp_path, monkeypatch, capsys, old, new, pattern):
    folder = run_folder(tmp_path)
    path = folder / "legphase_1.raw"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    fails(run_post(monkeypatch, capsys, folder), rf"legphase_1\.raw.*{pattern}")
