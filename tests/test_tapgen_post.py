# ----------------------------------------------------------------------------
# test_tapgen_post.py    tapgen bench post script
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from cases import postrun
from cases.postrun import fails, figures
from cases.rawfile import raw_text

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tapgen"


post = postrun.load_post("tapgen")

T_EDGE      = 20e-6      # s, .param t_edge of run.sp
T_VL        = 60e-6      # s, .param t_vl of run.sp
SPACING     = 0.25e-6    # s between points of every run
DROOP_END   = 100e-6
RAMP_END    = 60e-6
RAMP_START  = 5e-6
RAMP_TIME   = 10e-6
PEAK_TIME   = 30e-6      # VL peak of each ramp run
SPIKE_TIME  = 40e-6      # VCC spike of the droop run, T2 dip of a ramp run
VCC         = 12.0
VDDH        = 3.3
REST        = {"t1": 3.0, "t2": 6.0, "t3": 9.0, "vl": 3.0}
RAMPS       = ("ramp_10_early", "ramp_10_late", "ramp_100_early", "ramp_100_late")
TIME_LINE   = "Total elapsed time (seconds) = 11.425 \n"

LOGGED = {
    "t1_err_v":      0.0059,
    "t2_err_v":      0.0058,
    "t3_err_v":      0.0057,
    "vl_v":          2.994,
    "i_vcc_ua":      3.76,
    "i_vddh_ua":     2.8,
    "vl_load_min_v": 2.953,
    "vl_load_max_v": 2.994,
}


# ============================================================================
# Run folders
# ============================================================================

@dataclass(frozen=True)
class Step:
    offset:      float = 0.0     # V from rest, on every point after the event up to length
    length:      float = 0.0     # s after the event, where the first point back is placed
    tail:        float = 0.0     # V from rest after length
    tail_length: float = 0.0

    def wave(self, times, rest, start):
        values = np.full(len(times), rest)
        half = SPACING / 2
        end = start + self.length
        values[(times > start + half) & (times < end - half)] = rest + self.offset
        values[(times > end - half) & (times < end + self.tail_length - half)] = rest + self.tail
        return values


TAP_STEPS = {"t1": Step(-0.3, 2e-6), "t2": Step(0.15, 1e-6), "t3": Step(0.2, 1.5e-6)}
VL_STEP   = Step(-0.35, 0.5e-6)


@dataclass
class Run:
    logged:   dict = field(default_factory=lambda: dict(LOGGED))
    taps:     dict = field(default_factory=lambda: dict(TAP_STEPS))
    vl:       Step = VL_STEP
    vcc_peak: float = VCC                        # V of the droop run at SPIKE_TIME
    vl_peaks: tuple = (3.0, 3.01, 3.02, 3.03)    # V of each ramp run at PEAK_TIME
    t2_dips:  dict = field(default_factory=dict)  # ramp name: V of T2 at SPIKE_TIME


def grid(end):
    return np.arange(round(end / SPACING) + 1) * SPACING


def near(times, time):
    return int(np.argmin(np.abs(times - time)))


def droop_vectors(run):
    times = grid(DROOP_END)
    vcc = np.full(len(times), VCC)
    vcc[near(times, SPIKE_TIME)] = run.vcc_peak
    vectors = {"v(vcc)": vcc, "v(vddh)": np.full(len(times), VDDH)}
    for tap in ("t1", "t2", "t3"):
        vectors[f"v({tap})"] = run.taps[tap].wave(times, REST[tap], T_EDGE)
    vectors["v(vl)"] = run.vl.wave(times, REST["vl"], T_VL)
    return times, vectors


def ramp_vectors(run, name):
    times = grid(RAMP_END)
    vcc = np.interp(times, [0.0, RAMP_START, RAMP_START + RAMP_TIME, RAMP_END], [0.0, 0.0, VCC, VCC])
    vl = np.minimum(vcc, REST["vl"])
    vl[near(times, PEAK_TIME)] = run.vl_peaks[RAMPS.index(name)]
    t2 = vcc / 2
    if name in run.t2_dips:
        t2[near(times, SPIKE_TIME)] = run.t2_dips[name]
    vectors = {
        "v(vcc)":  vcc,
        "v(vddh)": np.full(len(times), VDDH),
        "v(t1)":   vcc / 4,
        "v(t2)":   t2,
        "v(t3)":   3 * vcc / 4,
        "v(vl)":   vl,
    }
    return times, vectors


def log_text(logged):
    lines = [f"figure {name} = {value}" for name, value in logged.items()]
    return "ngspice batch run\n" + "\n".join(lines) + "\n" + TIME_LINE


def run_folder(tmp_path, run=None):
    """A sign-off run folder: run.sp, run.log, the droop run and the four ramp runs."""
    run = run or Run()
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "run.sp").write_text((CASES / "run.sp").read_text())
    (folder / "run.log").write_text(log_text(run.logged))
    (folder / "tapgen_droop.raw").write_text(raw_text(*droop_vectors(run)))
    for name in RAMPS:
        (folder / f"tapgen_{name}.raw").write_text(raw_text(*ramp_vectors(run, name)))
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


def run_post(monkeypatch, capsys, folder):
    return postrun.run_post(post, monkeypatch, capsys, folder)


def passes(monkeypatch, capsys, folder):
    code, out, errors = run_post(monkeypatch, capsys, folder)
    assert code == 0, errors
    return out, figures(out)


# ============================================================================
# Figures of a good run
# ============================================================================

def test_every_figure(tmp_path, monkeypatch, capsys):
    out, values = passes(monkeypatch, capsys, run_folder(tmp_path))
    assert values == pytest.approx({
        **LOGGED,
        "tap_error_v":    0.0059,
        "t1_droop_v":     0.3,
        "t2_droop_v":     0.15,
        "t3_droop_v":     0.2,
        "tap_droop_v":    0.3,
        "tap_recover_us": 2.0,
        "vl_droop_v":     0.35,
        "vl_recover_us":  0.5,
        "vl_peak_v":      3.03,
        "stress_v":       6.0,
        "well_v":         12.0,
        "droop_stress_v": 6.0,
        "ngspice_s":      11.425,
    }, rel=1e-6)
    assert "ramp worst: xtg.xp s-g in tapgen_ramp_10_early.raw at 15 us" in out.splitlines()
    assert "droop worst: xtg.xp s-g at 0 s" in out.splitlines()


@pytest.mark.parametrize("errors, worst", [
    ((0.004, 0.002, 0.001), 0.004),
    ((0.001, 0.002, 0.004), 0.004),
    ((0.001, -0.005, 0.004), 0.005),
    ((-0.003, 0.001, 0.002), 0.003),
])
def test_tap_error_is_largest_magnitude(tmp_path, monkeypatch, capsys, errors, worst):
    logged = dict(LOGGED, t1_err_v=errors[0], t2_err_v=errors[1], t3_err_v=errors[2])
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, Run(logged=logged)))
    assert values["tap_error_v"] == pytest.approx(worst, rel=1e-9)
    assert values["t2_err_v"] == pytest.approx(errors[1], rel=1e-9)


# ============================================================================
# Droop and recovery
# ============================================================================

@pytest.mark.parametrize("droops, worst", [
    ((0.3, 0.1, 0.2), 0.3),
    ((0.2, 0.1, 0.3), 0.3),
    ((0.0, 0.25, 0.1), 0.25),
])
def test_tap_droop_is_largest(tmp_path, monkeypatch, capsys, droops, worst):
    taps = {"t1": Step(-droops[0], 2e-6), "t2": Step(droops[1], 2e-6), "t3": Step(droops[2], 2e-6)}
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, Run(taps=taps)))
    for tap, droop in zip(("t1", "t2", "t3"), droops):
        assert values[f"{tap}_droop_v"] == pytest.approx(droop, abs=1e-9)
    assert values["tap_droop_v"] == pytest.approx(worst, abs=1e-9)


def test_droop_at_rest_is_zero(tmp_path, monkeypatch, capsys):
    taps = dict(TAP_STEPS, t2=Step(0.0, 2e-6))
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, Run(taps=taps)))
    assert values["t2_droop_v"] == 0.0


def test_recovery_within_band_not_at_rest(tmp_path, monkeypatch, capsys):
    # Back to 5 mV off after 2 us, at rest only 10 us later
    taps = dict(TAP_STEPS, t1=Step(-0.3, 2e-6, -0.005, 10e-6), t2=Step(0.15, 1e-6), t3=Step(0.2, 1e-6))
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, Run(taps=taps)))
    assert values["tap_recover_us"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("lengths", [(2e-6, 1e-6, 5e-6), (5e-6, 1e-6, 2e-6)])
def test_recovery_is_slowest_tap(tmp_path, monkeypatch, capsys, lengths):
    taps = {"t1": Step(-0.3, lengths[0]), "t2": Step(0.15, lengths[1]), "t3": Step(0.2, lengths[2])}
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, Run(taps=taps)))
    assert values["tap_recover_us"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("tail, recover", [(-0.01, 2.0), (0.01, 2.0), (-0.010001, 5.0), (0.010001, 5.0)])
def test_settled_band_edge(tmp_path, monkeypatch, capsys, tail, recover):
    taps = dict(TAP_STEPS, t1=Step(-0.3, 2e-6, tail, 3e-6))
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, Run(taps=taps)))
    assert values["tap_recover_us"] == pytest.approx(recover, rel=1e-6)


@pytest.mark.parametrize("tail, settled", [(0.01, 2e-6), (-0.01, 2e-6), (0.0100000001, 5e-6), (-0.0100000001, 5e-6)])
def test_step_of_exactly_the_band(tail, settled):
    # From a 0 V rest the step is exactly SETTLED, with no rounding
    times = np.arange(41) * SPACING
    values = Step(-0.3, 2e-6, tail, 3e-6).wave(times, 0.0, 1e-6)
    droop, time = post.step_response(times, values, 1e-6, 10e-6)
    assert droop == pytest.approx(0.3, rel=1e-12)
    assert time == pytest.approx(settled, rel=1e-9)


def test_tap_back_just_before_vl(tmp_path, monkeypatch, capsys):
    taps = dict(TAP_STEPS, t3=Step(0.2, T_VL - T_EDGE - SPACING))
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, Run(taps=taps)))
    assert values["tap_recover_us"] == pytest.approx(39.75, rel=1e-6)


def test_tap_not_back_by_vl_fails(tmp_path, monkeypatch, capsys):
    taps = dict(TAP_STEPS, t3=Step(0.2, T_VL - T_EDGE + SPACING))
    fails(run_post(monkeypatch, capsys, run_folder(tmp_path, Run(taps=taps))),
          r"not back within 10 mV by 60\.000 us")


def test_vl_not_back_by_end_fails(tmp_path, monkeypatch, capsys):
    run = Run(vl=Step(-0.35, DROOP_END))
    fails(run_post(monkeypatch, capsys, run_folder(tmp_path, run)), r"not back within 10 mV by 100\.000 us")


# ============================================================================
# Ramps and stress
# ============================================================================

@pytest.mark.parametrize("peaks, vl_step", [
    ((3.0, 3.01, 3.02, 3.12), VL_STEP),
    ((3.12, 3.02, 3.01, 3.0), VL_STEP),
    ((3.0, 3.12, 3.0, 3.0), Step(0.5, 0.5e-6)),
])
def test_vl_peak_over_ramps(tmp_path, monkeypatch, capsys, peaks, vl_step):
    _, values = passes(monkeypatch, capsys, run_folder(tmp_path, Run(vl_peaks=peaks, vl=vl_step)))
    assert values["vl_peak_v"] == pytest.approx(3.12, rel=1e-9)


def test_droop_stress_kept_out_of_ramp_stress(tmp_path, monkeypatch, capsys):
    out, values = passes(monkeypatch, capsys, run_folder(tmp_path, Run(vcc_peak=13.5)))
    assert values["stress_v"] == pytest.approx(6.0, rel=1e-9)
    assert values["well_v"] == pytest.approx(12.0, rel=1e-9)
    assert values["droop_stress_v"] == pytest.approx(7.5, rel=1e-9)
    assert "droop worst: xtg.xp s-g at 40 us" in out.splitlines()


def test_ramp_stress_names_its_run(tmp_path, monkeypatch, capsys):
    out, values = passes(monkeypatch, capsys, run_folder(tmp_path, Run(t2_dips={"ramp_100_late": 4.5})))
    assert values["stress_v"] == pytest.approx(7.5, rel=1e-9)
    assert values["droop_stress_v"] == pytest.approx(6.0, rel=1e-9)
    assert "ramp worst: xtg.xp s-g in tapgen_ramp_100_late.raw at 40 us" in out.splitlines()


# ============================================================================
# Input errors
# ============================================================================

LOG_ERRORS = {
    "missing":   ("figure vl_load_max_v = 2.994\n", "", r"no figure vl_load_max_v"),
    "glued":     ("figure vl_v = 2.994", "Reset re-loads circuit tapgenfigure vl_v = 2.994", r"no figure vl_v$"),
    "twice":     ("figure t2_err_v = 0.0058\n", "figure t2_err_v = 0.0058\n" * 2, r"figure t2_err_v echoed twice"),
    "garbled":   ("figure vl_v = 2.994", "figure vl_v = 2.99.4", r"figure vl_v is not a number: 2\.99\.4"),
    "nan":       ("figure i_vcc_ua = 3.76", "figure i_vcc_ua = nan", r"figure i_vcc_ua is not finite"),
    "infinite":  ("figure i_vddh_ua = 2.8", "figure i_vddh_ua = -inf", r"figure i_vddh_ua is not finite"),
    "no time":   (TIME_LINE, "Total analysis time (seconds) = 0.2\n", r"no run time line"),
    "bad time":  (TIME_LINE, "Total elapsed time (seconds) = 1.2.3\n", r"1\.2\.3"),
}




DECK_ERRORS = {
    "no t_edge":       (".param t_edge  = 20u\n", "", r"t_edge and t_vl must be \.params in microseconds"),
    "t_vl in seconds": (".param t_vl    = 60u", ".param t_vl    = 60e-6", r"t_edge and t_vl must be \.params"),
    "t_vl first":      (".param t_vl    = 60u", ".param t_vl    = 15u", r"the VL step must come after the tap charge"),
    "t_vl at t_edge":  (".param t_vl    = 60u", ".param t_vl    = 20u", r"the VL step must come after the tap charge"),
    "t_edge at 0":     (".param t_edge  = 20u", ".param t_edge  = 0u", r"too few points around 0\.000 us"),
    "t_vl at the end": (".param t_vl    = 60u", ".param t_vl    = 100u", r"too few points around 100\.000 us"),
}


@pytest.mark.parametrize("name, case", [("run.log", case) for case in sorted(LOG_ERRORS)]
                         + [("run.sp", case) for case in sorted(DECK_ERRORS)])
def test_edited_input_fails(tmp_path, monkeypatch, capsys, name, case):
    old, new, pattern = (LOG_ERRORS if name == "run.log" else DECK_ERRORS)[case]
    folder = run_folder(tmp_path)
    edit(folder / name, old, new)
    fails(run_post(monkeypatch, capsys, folder), pattern)


@pytest.mark.parametrize("name", ["run.sp", "run.log", "tapgen_droop.raw", "tapgen_ramp_10_early.raw",
                                  "tapgen_ramp_100_late.raw"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    fails(run_post(monkeypatch, capsys, folder), re.escape(name))


@pytest.mark.parametrize("name", ["tapgen_droop.raw", "tapgen_ramp_10_late.raw"])
def test_two_plots_fail(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path)
    path = folder / name
    path.write_text(path.read_text() * 2)
    fails(run_post(monkeypatch, capsys, folder), rf"{re.escape(name)}: 2 plots, one expected")


@pytest.mark.parametrize("name", ["droop", "ramp_100_early"])
def test_raw_without_vl_fails(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path)
    times, vectors = droop_vectors(Run()) if name == "droop" else ramp_vectors(Run(), name)
    del vectors["v(vl)"]
    (folder / f"tapgen_{name}.raw").write_text(raw_text(times, vectors))
    fails(run_post(monkeypatch, capsys, folder), rf"tapgen_{name}.raw has no vector vl")


def test_raw_without_tap_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    times, vectors = droop_vectors(Run())
    del vectors["v(t2)"]
    (folder / "tapgen_droop.raw").write_text(raw_text(times, vectors))
    fails(run_post(monkeypatch, capsys, folder), r"has no vector t2")


def test_raw_without_device_node_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    times, vectors = ramp_vectors(Run(), "ramp_10_late")
    del vectors["v(vddh)"]
    (folder / "tapgen_ramp_10_late.raw").write_text(raw_text(times, vectors))
    fails(run_post(monkeypatch, capsys, folder), r"tapgen_ramp_10_late.raw: plot 1 lacks node vddh")


def test_raw_value_not_finite_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    times, vectors = droop_vectors(Run())
    vectors["v(t1)"][near(times, 21e-6)] = np.nan
    (folder / "tapgen_droop.raw").write_text(raw_text(times, vectors))
    fails(run_post(monkeypatch, capsys, folder), r"tapgen_droop.raw: vector t1 holds a value that is not finite")
