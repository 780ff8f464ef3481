# ----------------------------------------------------------------------------
# test_bench_stacks.py    stack bench runner, parser and factor check
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "stacks" / "run.py"

spec = importlib.util.spec_from_file_location("bench_stacks", RUNNER)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NAMES = ["ron_n4_ohm", "ron_p4_ohm"]

N4_SUBCKT = """* stack
.subckt stack_n4 SNK G1 G2 G3 G4
+ n12 n23 n34 EL GND
XN1 n12 G1 SNK SNK sg13_hv_nmos w=200u l=0.6u ng=20 m=1
.ends
.end
"""


def netlist_dir():
    for folder in ("extracted", "netlist"):
        path = ROOT / "build" / folder
        if all((path / (cell + ".spice")).is_file() for cell in bench.PORTS):
            return path
    pytest.fail("no stack netlists in build/extracted or build/netlist; run make netlist")


# ============================================================================
# Figure parser
# ============================================================================

def test_parser_reads_figures():
    text = "noise\nron_n4_ohm = 52.4192\nv(el) = 3\nron_p4_ohm=1.3e+02\n"
    assert bench.parse_figures(text, NAMES) == {"ron_n4_ohm": 52.4192, "ron_p4_ohm": 130.0}


def test_parser_fails_on_missing_figure():
    with pytest.raises(bench.BenchError, match="missing figures: ron_p4_ohm"):
        bench.parse_figures("ron_n4_ohm = 52.4\n", NAMES)


@pytest.mark.parametrize("line", [
    "ron_p4_ohm = 13x.2",
    "ron_p4_ohm 130.9",
    "ron_p4_ohm = ",
    "ron_p4_ohm = $&ron_p4",
    "ron_p4_ohm = nan",
    "ron_p4_ohm = 130.9 from= 1e-05",
])
def test_parser_fails_on_garbled_line(line):
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_figures("ron_n4_ohm = 52.4\n" + line + "\n", NAMES)


def test_parser_fails_on_repeated_figure():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_figures("ron_n4_ohm = 1\nron_p4_ohm = 2\nron_n4_ohm = 3\n", NAMES)


def test_seconds_line_must_appear_once():
    line = "Total elapsed time (seconds) = 0.162 \n"
    assert bench.parse_seconds(line, bench.CPU_LINE, "cpu") == pytest.approx(0.162)
    with pytest.raises(bench.BenchError):
        bench.parse_seconds("", bench.CPU_LINE, "cpu")
    with pytest.raises(bench.BenchError):
        bench.parse_seconds(line + line, bench.CPU_LINE, "cpu")


# ============================================================================
# ngspice log
# ============================================================================

@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xn4 snk gn stack_n4",
    "Error on line 12 :",
    "doAnalyses: OP:  Timestep too small; cause unrecorded.",
    "op simulation(s) aborted",
    "Warning: source stepping failed",
    "Warning: singular matrix:  check node n12",
    "Warning: 'r1 a' is not a valid resistor instance line, ignored!",
])
def test_error_lines_fail(line):
    assert bench.error_lines("ron_n4_ohm = 1\n" + line + "\n") == [line]


def test_intermediate_homotopy_warnings_pass():
    text = ("Warning: Dynamic gmin stepping failed\n"
            "Warning: True gmin stepping failed\n"
            "Note: Source stepping completed\n")
    assert bench.error_lines(text) == []


# ============================================================================
# Factor check
# ============================================================================

@pytest.mark.parametrize("simulated, calculated, expected", [
    (1.59, 1.0, True),
    (1.61, 1.0, False),
    (1.0, 1.59, True),
    (1.0, 1.61, False),
    (159.0, 100.0, True),
    (100.0, 161.0, False),
    (0.0, 1.0, False),
    (-1.0, -1.0, False),
    (math.nan, 1.0, False),
    (1.0, math.inf, False),
])
def test_within_factor(simulated, calculated, expected):
    assert bench.within_factor(simulated, calculated) is expected


# ============================================================================
# Calculation
# ============================================================================

@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
@pytest.mark.parametrize("cell", ["stack_n4", "stack_p4"])
def test_calculation_stays_in_triode(cell, corner):
    drops = bench.calculated_drops(cell, corner)
    assert len(drops) == 4
    assert all(0.0 < drop < 0.3 for drop in drops)


def test_calculation_orders_devices_by_overdrive():
    nmos = bench.calculated_drops("stack_n4", "tt")
    pmos = bench.calculated_drops("stack_p4", "tt")
    assert nmos == sorted(nmos)
    assert pmos[0] < pmos[1]


def test_calculation_fails_out_of_triode(monkeypatch):
    monkeypatch.setattr(bench, "CURRENT", 0.1)
    with pytest.raises(bench.BenchError, match="triode"):
        bench.calculated_drops("stack_p4", "ss_cold")


# ============================================================================
# Edge step
# ============================================================================

def write_samples(path, rows):
    path.write_text("".join(" %.6e %.6e\n" % row for row in rows))
    return path


@pytest.mark.parametrize("rows, largest", [
    ([(0, 0), (1e-9, 0), (1.2e-9, 1), (1.6e-9, 2), (2e-9, 2)], 0.4e-9),
    ([(0, 0), (1e-9, 0), (1.4e-9, 1), (1.6e-9, 2), (2e-9, 2)], 0.4e-9),
])
def test_edge_step_takes_largest(tmp_path, rows, largest):
    step, edges = bench.edge_step(write_samples(tmp_path / "g1.txt", rows))
    assert step == pytest.approx(largest)
    assert edges == 1


def test_edge_step_counts_edges(tmp_path):
    rows = [(0, 0), (1, 1), (2, 1), (3, 0), (4, 0), (5, 1)]
    assert bench.edge_step(write_samples(tmp_path / "g1.txt", rows))[1] == 3


@pytest.mark.parametrize("text", ["", "0 0\n", "0 0\n1e-9 x\n"])
def test_edge_step_fails_on_bad_samples(tmp_path, text):
    path = tmp_path / "g1.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.edge_step(path)


def test_edge_step_fails_on_missing_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.edge_step(tmp_path / "g1.txt")


# ============================================================================
# Netlist reader
# ============================================================================

def test_subckt_is_read_with_continuation(tmp_path):
    path = tmp_path / "stack_n4.spice"
    path.write_text(N4_SUBCKT)
    text = bench.read_subckt(path, "stack_n4")
    assert text.startswith(".subckt stack_n4 SNK")
    assert text.rstrip().endswith(".ends")
    assert ".end\n" not in text


def test_subckt_keeps_top_level_scale(tmp_path):
    path = tmp_path / "stack_n4.spice"
    path.write_text(".option scale=5n\n" + N4_SUBCKT + ".param unused=1\n")
    text = bench.read_subckt(path, "stack_n4")
    assert text.splitlines()[:2] == [".option scale=5n", ".param unused=1"]


def test_subckt_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_subckt(tmp_path / "stack_n4.spice", "stack_n4")


def test_subckt_port_order_fails(tmp_path):
    path = tmp_path / "stack_n4.spice"
    path.write_text(N4_SUBCKT.replace("SNK G1", "G1 SNK"))
    with pytest.raises(bench.BenchError, match="ports"):
        bench.read_subckt(path, "stack_n4")


def test_subckt_without_ends_fails(tmp_path):
    path = tmp_path / "stack_n4.spice"
    path.write_text(N4_SUBCKT.replace(".ends\n", ""))
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.read_subckt(path, "stack_n4")


def test_subckt_of_other_cell_fails(tmp_path):
    path = tmp_path / "stack_p4.spice"
    path.write_text(N4_SUBCKT)
    with pytest.raises(bench.BenchError, match="no .subckt"):
        bench.read_subckt(path, "stack_p4")


# ============================================================================
# Runner
# ============================================================================

def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(RUNNER), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=600, env=env)


def test_runner_fails_without_netlists(tmp_path):
    result = run("--netlist-dir", str(tmp_path / "none"), "--out", str(tmp_path / "out"),
                 "--corners", "tt", "--benches", "ron")
    assert result.returncode == 1
    assert "netlist missing" in result.stdout


def test_runner_fails_without_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run("--netlist-dir", str(netlist_dir()), "--out", str(tmp_path / "out"),
                 "--corners", "tt", "--benches", "ron", env=environment)
    assert result.returncode == 1
    assert ".spiceinit missing" in result.stdout


def test_runner_on_resistance_tt(tmp_path):
    result = run("--netlist-dir", str(netlist_dir()), "--out", str(tmp_path / "out"),
                 "--corners", "tt", "--benches", "ron")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.rstrip().endswith("PASS")
    log = (tmp_path / "out" / "tt" / "ron" / "ron.log").read_text()
    figures = bench.parse_figures(log, bench.RON_FIGURES)
    assert 0 < figures["ron_n4_ohm"] < figures["ron_p4_ohm"]


def test_runner_fails_without_well_junctions(tmp_path):
    result = run("--netlist-dir", str(netlist_dir()), "--wells-dir", str(tmp_path / "none"),
                 "--out", str(tmp_path / "out"), "--corners", "tt", "--benches", "ron")
    assert result.returncode == 1
    assert "well junctions missing" in result.stdout


def test_every_cell_instance_gets_its_wells():
    lines = ["Vcc vcc 0 12", "Xn4 snk g1 g2 g3 g4 n12 n23 n34 el 0 stack_n4", "Xother a b other"]
    out = bench.with_wells(lines, ["stack_n4"])
    assert out == lines[:2] + ["Xn4_wells snk g1 g2 g3 g4 n12 n23 n34 el 0 stack_n4_wells", lines[2]]
