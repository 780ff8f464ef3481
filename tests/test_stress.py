# ----------------------------------------------------------------------------
# test_stress.py    device-stress measurement cases
# ----------------------------------------------------------------------------

import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from genstack.checks import stress

ROOT           = Path(__file__).resolve().parents[1]
CASES          = ROOT / "tests" / "cases" / "stress"
EXTRACTED      = ROOT / "build" / "extracted" / "stack_n4.spice"
KIT            = "ihp-sg13g2"
TIMES          = (0.0, 1e-6, 2e-6)
LIMIT          = 3.3
TIMEOUT        = 300      # s per ngspice run
MEAS_TOLERANCE = 1e-3     # V

TWO_MOS_NODES = ("da", "ga", "sa", "ba", "db", "gb", "sb", "bb", "r1", "r2", "rb")
NESTED_NODES  = ("vcc", "in", "out", "xleg.mid", "xleg.xstage.inner", "vbody")


# ============================================================================
# Raw files
# ============================================================================

def series(values):
    """Node voltages at TIMES, a single number held over all of them."""
    return {node: [value] * len(TIMES) if np.isscalar(value) else list(value) for node, value in values.items()}


def raw_text(time, nodes, binary=True, plain=False, flags="real", drop=()):
    names = ["time"] + [node if plain else f"v({node})" for node in nodes]
    kinds = ["time"] + ["voltage"] * len(nodes)
    fields = [
        ("Title", "stress case"),
        ("Plotname", "Transient Analysis"),
        ("Flags", flags),
        ("No. Variables", str(len(names))),
        ("No. Points", str(len(time))),
    ]
    header = [f"{key}: {value}" for key, value in fields if key not in drop]
    header.append("Variables:")
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    header.append("Binary:" if binary else "Values:")
    table = np.column_stack([time] + [nodes[node] for node in nodes]).astype(np.float64)
    if binary:
        return ("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes()
    body = []
    for point, row in enumerate(table):
        body.append(f" {point}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]))
    return ("\n".join(header) + "\n" + "\n".join(body) + "\n").encode()


def write_raw(path, *plots, **options):
    path.write_bytes(b"".join(raw_text(TIMES, series(nodes), **options) for nodes in plots))
    return path


def two_mos(**values):
    nodes = dict.fromkeys(TWO_MOS_NODES, 0.0)
    nodes.update(values)
    return nodes


def run(deck, raw, limit=LIMIT):
    out, errors = io.StringIO(), io.StringIO()
    code = stress.check(deck, raw, limit, out=out, errors=errors)
    return code, out.getvalue(), errors.getvalue()


def figures(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def worst_line(text):
    return next(line for line in text.splitlines() if line.startswith("stress worst:"))


def fails(deck, raw, pattern):
    code, out, errors = run(deck, raw)
    assert code == 2, out + errors
    assert out == ""
    assert re.search(pattern, errors), errors


# ============================================================================
# Limit
# ============================================================================

@pytest.mark.parametrize("value, code", [(3.299, 0), (3.301, 1)])
def test_mos_pair_against_limit(tmp_path, value, code):
    raw = write_raw(tmp_path / "run.raw", two_mos(ga=[0, value, 0]))
    result, out, _ = run(CASES / "two_mos.sp", raw)
    assert result == code, out
    assert figures(out)["stress_v"] == pytest.approx(value, abs=1e-9)
    assert worst_line(out) == f"stress worst: xma g-d {value:g} V at 1 us"


@pytest.mark.parametrize("value, code", [(3.299, 0), (3.301, 1)])
def test_rppd_pair_against_limit(tmp_path, value, code):
    raw = write_raw(tmp_path / "run.raw", two_mos(r1=value, rb=value))
    result, out, _ = run(CASES / "two_mos.sp", raw)
    assert result == code, out
    assert figures(out)["stress_v"] == pytest.approx(value, abs=1e-9)
    assert worst_line(out).startswith("stress worst: xr1 1-2 ")


def test_no_limit_never_fails(tmp_path):
    raw = write_raw(tmp_path / "run.raw", two_mos(ga=9.0))
    assert run(CASES / "two_mos.sp", raw, limit=None)[0] == 0


# ============================================================================
# Worst device and well
# ============================================================================

@pytest.mark.parametrize("deck", ["two_mos.sp", "two_mos_swapped.sp"])
@pytest.mark.parametrize("values, device, pair", [
    ({"ga": 2.0, "gb": 2.5}, "xmb", "g-d"),
    ({"ga": 2.5, "gb": 2.0}, "xma", "g-d"),
    ({"sb": 2.5, "bb": 0.5, "sa": 2.4}, "xmb", "s-d"),
    ({"sa": 2.5, "sb": 2.4, "bb": 0.5}, "xma", "s-d"),
])
def test_same_worst_in_both_orders(tmp_path, deck, values, device, pair):
    raw = write_raw(tmp_path / "run.raw", two_mos(**values))
    _, out, _ = run(CASES / deck, raw)
    assert worst_line(out).split()[2:4] == [device, pair]
    assert figures(out)["stress_v"] == pytest.approx(2.5)


@pytest.mark.parametrize("deck", ["two_mos.sp", "two_mos_swapped.sp"])
@pytest.mark.parametrize("values, net", [({"ba": 1.5, "bb": 2.0}, "bb"), ({"ba": -2.0, "bb": 1.5}, "ba")])
def test_worst_well_in_both_orders(tmp_path, deck, values, net):
    raw = write_raw(tmp_path / "run.raw", two_mos(**values))
    _, out, _ = run(CASES / deck, raw)
    assert figures(out)["well_v"] == pytest.approx(2.0)
    assert f"well worst: {net} 2 V at 0 s" in out


def test_pair_named_by_higher_terminal(tmp_path):
    drain = [1.0, 3.0, 1.0]
    raw = write_raw(tmp_path / "run.raw", two_mos(da=drain, ga=drain, ba=drain, sa=[-0.5, 0.2, 0.0]))
    _, out, _ = run(CASES / "two_mos.sp", raw)
    assert worst_line(out) == "stress worst: xma d-s 2.8 V at 1 us"


@pytest.mark.parametrize("early, late, time", [(2.0, 1.0, "0 s"), (1.0, 2.0, "2 us")])
def test_worst_time_in_both_orders(tmp_path, early, late, time):
    raw = write_raw(tmp_path / "run.raw", two_mos(gb=[early, 0, late]))
    _, out, _ = run(CASES / "two_mos.sp", raw)
    assert worst_line(out) == f"stress worst: xmb g-d 2 V at {time}"


@pytest.mark.parametrize("first, second, plot", [(2.0, 1.5, 1), (1.5, 2.0, 2)])
def test_worst_over_every_plot(tmp_path, first, second, plot):
    raw = write_raw(tmp_path / "run.raw", two_mos(gb=[0, 0, first]), two_mos(gb=[0, 0, second]), two_mos(ga=1.0))
    _, out, _ = run(CASES / "two_mos.sp", raw)
    assert worst_line(out) == f"stress worst: xmb g-d 2 V at 2 us in plot {plot} of 3"


def test_chunks_give_the_same_worst(tmp_path, monkeypatch):
    raw = write_raw(tmp_path / "run.raw", two_mos(ga=[0, 1.0, 0], sb=[0, 0, 2.5], r2=-2.0))
    whole = run(CASES / "two_mos.sp", raw)
    monkeypatch.setattr(stress, "CHUNK_VALUES", 1)
    assert run(CASES / "two_mos.sp", raw) == whole
    assert "xmb s-d 2.5 V at 2 us" in whole[1]


# ============================================================================
# Netlist
# ============================================================================

def test_nested_paths_and_ground():
    circuit = stress.read_netlist(CASES / "nested.sp")
    devices = {device.path: device.terminals for device in circuit.devices}
    assert devices == {
        "xleg.xstage.xn1": {"d": "vcc", "g": "in", "s": "xleg.mid", "b": "0"},
        "xleg.xstage.xp1": {"d": "vcc", "g": "in", "s": "xleg.xstage.inner", "b": "vbody"},
        "xleg.xload":      {"1": "xleg.mid", "2": "out", "bn": "vcc"},
    }
    assert set(circuit.wells) == {"0", "vbody", "vcc"}


def test_nested_worst_named_by_path(tmp_path):
    values = dict.fromkeys(NESTED_NODES, 0.0)
    values.update({"vcc": 6.0, "xleg.mid": 3.5, "vbody": 6.0, "xleg.xstage.inner": 3.5, "out": 3.0})
    raw = write_raw(tmp_path / "run.raw", values)
    code, out, _ = run(CASES / "nested.sp", raw)
    assert code == 1
    assert worst_line(out) == "stress worst: xleg.xstage.xn1 d-g 6 V at 0 s"
    assert "well worst: vbody 6 V at 0 s" in out


def test_plain_mos_and_diode_lines():
    circuit = stress.read_netlist(CASES / "plain.sp")
    assert {device.path: device.pairs for device in circuit.devices} == {
        "m1": (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")),
        "d1": (("a", "c"),),
    }
    assert set(circuit.wells) == {"b"}


@pytest.mark.parametrize("deck, pattern", [
    ("unparsed.sp",        r"unparsed\.sp, line 3: element q1 \(Q line\) is not supported"),
    ("garbled.sp",         r"garbled\.sp, line 2: '\}' missing"),
    ("unknown_subckt.sp",  r"unknown_subckt\.sp, line 3: x1 calls subcircuit nokit_cell"),
    ("port_count.sp",      r"port_count\.sp, line 2: xm1 has 3 nets, sg13_hv_nmos has 4 ports"),
    ("missing_include.sp", r"missing_include\.sp, line 2: \.include file nowhere\.spice not found"),
    ("local_lib.sp",       r"local_lib\.sp, line 2: \.lib local\.lib is outside the kit"),
    ("no_ends.sp",         r"no_ends\.sp, line 2: \.subckt open has no \.ends"),
    ("no_wells.sp",        r"no well net"),
    ("no_devices.sp",      r"no device under stress"),
    ("orphan.sp",          r"orphan\.sp, line 2: continuation line with nothing to continue"),
    ("self_include.sp",    r"self_include\.sp includes itself"),
    ("absent.sp",          r"cannot read netlist .*absent\.sp"),
])
def test_bad_netlist_fails(tmp_path, deck, pattern):
    raw = write_raw(tmp_path / "run.raw", two_mos())
    fails(CASES / deck, raw, pattern)


def kit_models():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        pytest.fail(f"the kit's ngspice models are missing under $PDK_ROOT/{KIT}")
    return models


def test_kit_files_skipped(tmp_path, monkeypatch):
    deck = tmp_path / "kit_paths.sp"
    deck.write_text((CASES / "kit_paths.sp").read_text().replace("{models}", str(kit_models())))
    circuit = stress.read_netlist(deck)
    assert [device.path for device in circuit.devices] == ["xm1"]

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(stress.StressError, match=r"line 2: \.lib .* is outside the kit \(PDK_ROOT not set\)"):
        stress.read_netlist(deck)


# ============================================================================
# Raw files
# ============================================================================

@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("plain", [True, False])
def test_raw_formats_read_alike(tmp_path, binary, plain):
    raw = write_raw(tmp_path / "run.raw", two_mos(ga=1.0), two_mos(gb=[0, 2.25, 0]), binary=binary, plain=plain)
    code, out, _ = run(CASES / "two_mos.sp", raw)
    assert code == 0
    assert figures(out) == {"stress_v": 2.25, "well_v": 0.0}


def test_missing_node_fails(tmp_path):
    values = two_mos()
    del values["sb"]
    fails(CASES / "two_mos.sp", write_raw(tmp_path / "run.raw", values), r"plot 1 lacks node sb \(of xmb\)")


def test_missing_raw_fails(tmp_path):
    fails(CASES / "two_mos.sp", tmp_path / "absent.raw", r"cannot read raw file .*absent\.raw")


def test_empty_raw_fails(tmp_path):
    (tmp_path / "run.raw").write_bytes(b"\n")
    fails(CASES / "two_mos.sp", tmp_path / "run.raw", r"is empty")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "run.raw").write_bytes(bytes(range(256)) * 8)
    fails(CASES / "two_mos.sp", tmp_path / "run.raw", r"does not start with a Title: line")


def test_garbled_ascii_value_fails(tmp_path):
    text = raw_text(TIMES, series(two_mos()), binary=False).replace(b"\t0.000000000000000e+00\n", b"\t0.0000x0\n", 1)
    (tmp_path / "run.raw").write_bytes(text)
    fails(CASES / "two_mos.sp", tmp_path / "run.raw", r"not a number")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    text = raw_text(TIMES, series(two_mos()), binary=binary)
    (tmp_path / "run.raw").write_bytes(text[:-30])
    fails(CASES / "two_mos.sp", tmp_path / "run.raw", r"plot 1 is truncated")


def test_data_after_last_plot_fails(tmp_path):
    text = raw_text(TIMES, series(two_mos())) + b"\x00" * 16
    (tmp_path / "run.raw").write_bytes(text)
    fails(CASES / "two_mos.sp", tmp_path / "run.raw", r"holds data after plot 1")


@pytest.mark.parametrize("field", ["Flags", "No. Variables", "No. Points"])
def test_header_without_field_fails(tmp_path, field):
    write_raw(tmp_path / "run.raw", two_mos(), drop=(field,))
    fails(CASES / "two_mos.sp", tmp_path / "run.raw", r"header of plot 1 has no|before 'No. Variables'")


def test_complex_data_fails(tmp_path):
    write_raw(tmp_path / "run.raw", two_mos(), flags="complex")
    fails(CASES / "two_mos.sp", tmp_path / "run.raw", r"plot 1 holds complex data")


def test_plot_without_time_fails(tmp_path):
    text = raw_text(TIMES, series(two_mos())).replace(b"\t0\ttime\ttime", b"\t0\tv(xx)\tvoltage", 1)
    (tmp_path / "run.raw").write_bytes(text)
    fails(CASES / "two_mos.sp", tmp_path / "run.raw", r"plot 1 \(Transient Analysis\) has no time vector")


def test_value_not_finite_fails(tmp_path):
    write_raw(tmp_path / "run.raw", two_mos(ga=[0, float("nan"), 0]))
    fails(CASES / "two_mos.sp", tmp_path / "run.raw", r"not finite")


@pytest.mark.parametrize("value, code", [(0.0, 0), (1.0, 2)])
def test_node_twice_must_agree(tmp_path, value, code):
    text = raw_text(TIMES, series(two_mos(extra=value))).replace(b"v(extra)", b"ga", 1)
    (tmp_path / "run.raw").write_bytes(text)
    result, _, errors = run(CASES / "two_mos.sp", tmp_path / "run.raw")
    assert result == code, errors
    if code:
        assert "node ga twice with different values" in errors


# ============================================================================
# Command line
# ============================================================================

def command(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "genstack.checks", "stress", *map(str, arguments)],
                          cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)


def test_command_prints_figures_and_exits_past_limit(tmp_path):
    raw = write_raw(tmp_path / "run.raw", two_mos(gb=[0, 3.4, 0], bb=-1.0))
    result = command(CASES / "two_mos.sp", raw, "--limit", "3.3", "--figure", "leg_v", "--wells-figure", "leg_well_v")
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["leg_v = 4.4", "leg_well_v = 1"]
    assert lines[2] == "stress worst: xmb g-b 4.4 V at 1 us"
    assert all("=" not in line for line in lines[2:])


def test_command_input_error_prints_no_figure(tmp_path):
    result = command(CASES / "unparsed.sp", write_raw(tmp_path / "run.raw", two_mos()))
    assert result.returncode == 2
    assert result.stdout == ""
    assert "line 3" in result.stderr


@pytest.mark.parametrize("arguments", [["--limit", "-1"], ["--limit", "nan"], ["--figure", "a b"],
                                       ["--figure", "same", "--wells-figure", "same"]])
def test_command_bad_option_fails(tmp_path, arguments):
    result = command(CASES / "two_mos.sp", write_raw(tmp_path / "run.raw", two_mos()), *arguments)
    assert result.returncode == 2
    assert result.stdout == ""


def test_crash_exits_without_figures(tmp_path, monkeypatch):
    def crash(*arguments):
        raise RuntimeError("out of memory")

    monkeypatch.setattr(stress, "measure", crash)
    code, out, errors = run(CASES / "two_mos.sp", write_raw(tmp_path / "run.raw", two_mos()))
    assert (code, out) == (2, "")
    assert "check stopped" in errors and "out of memory" in errors


def test_time_shown_in_units():
    assert [stress.show_time(value) for value in (12.5e-6, 0.0, 2e-9, 1.0, 3e-3)] == \
        ["12.5 us", "0 s", "2 ns", "1 s", "3 ms"]


# ============================================================================
# ngspice runs
# ============================================================================

def ngspice(tmp_path, deck, *files):
    """Run one case deck in tmp_path with the kit's .spiceinit, one thread."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"the kit's .spiceinit is missing under $PDK_ROOT/{KIT}")
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    for path in (CASES / deck,) + files:
        shutil.copy(path, tmp_path / Path(path).name)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=TIMEOUT)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"error|warning", log, re.IGNORECASE), log
    return log


def measured(log, name):
    values = {float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)}
    assert len(values) == 1, log
    return values.pop()


def test_figure_matches_meas_of_same_pair(tmp_path):
    log = ngspice(tmp_path, "meas.sp", CASES / "meas_cells.spice")
    code, out, errors = run(tmp_path / "meas.sp", tmp_path / "meas.raw")
    assert code == 1, errors
    assert worst_line(out).split()[2:4] == ["xleg.xstage.xn2", "d-s"]
    assert figures(out)["stress_v"] == pytest.approx(measured(log, "vpair"), abs=MEAS_TOLERANCE)
    assert figures(out)["well_v"] == pytest.approx(measured(log, "vwell"), abs=MEAS_TOLERANCE)


def test_ground_port_in_real_run(tmp_path):
    """ngspice grounds a port named GND inside the cell, so the device sees 1 V and not 2 V."""
    log = ngspice(tmp_path, "ground.sp")
    code, out, _ = run(tmp_path / "ground.sp", tmp_path / "ground.raw")
    assert code == 0
    assert figures(out)["stress_v"] == pytest.approx(measured(log, "vdrain"), abs=MEAS_TOLERANCE)
    assert figures(out)["stress_v"] == pytest.approx(1.0, abs=MEAS_TOLERANCE)


def test_extracted_stack_n4(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing, run make extract")
    log = ngspice(tmp_path, "extracted.sp", EXTRACTED)
    circuit = stress.read_netlist(tmp_path / "extracted.sp")
    assert len(circuit.devices) == 80
    code, out, _ = run(tmp_path / "extracted.sp", tmp_path / "extracted.raw")
    assert code == 1

    # The worst device is a top one, and its figure lies near the port-level
    # measure because the extracted wiring resistance drops a little of it.
    path, pair = worst_line(out).split()[2:4]
    terminals = next(device.terminals for device in circuit.devices if device.path == path)
    assert terminals[pair[0]].startswith("xn4.el__") and terminals[pair[2]].startswith("xn4.n34__"), out
    assert figures(out)["stress_v"] == pytest.approx(measured(log, "vtop"), abs=0.1)
