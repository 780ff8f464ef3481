# ----------------------------------------------------------------------------
# test_kitlvs.py    kit KLayout LVS check cases
# ----------------------------------------------------------------------------

import io
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cases import kitlvs as cases
from genstack.checks.kitlvs import (InputError, check_cell, check_cells, read_extracted_pins, read_verdict,
                                    write_kit_netlist)

ROOT       = Path(__file__).resolve().parents[1]
NETLISTS   = ROOT / "tests" / "cases" / "netlist"
MATCH      = "INFO : Congratulations! Netlists match."
MISMATCH   = "ERROR : Netlists don't match"
REAL_CELLS = ("stack_n4", "n4_short", "n4_wide", "n4_long", "n4_fingers", "tub_cut")


def device_lines(path):
    return [line.split() for line in Path(path).read_text().splitlines() if line.startswith("M")]


# ============================================================================
# Schematic netlist for the kit's reader
# ============================================================================

def test_every_finger_becomes_a_device(tmp_path):
    write_kit_netlist(NETLISTS / "good.spice", "stack_n4", tmp_path / "kit.spice")
    lines = device_lines(tmp_path / "kit.spice")
    assert len(lines) == 80
    assert lines[0] == ["MN4_1", "EL", "G4", "n34", "n34", "sg13_hv_nmos", "w=10u", "l=0.6u"]
    assert lines[-1][0] == "MN1_20"
    assert "* N4 w=200u l=0.6u ng=20 m=1" in (tmp_path / "kit.spice").read_text()


def test_multiplier_repeats_the_fingers(tmp_path):
    source = cases.write_netlist(tmp_path / "source.spice", "multiplied")
    write_kit_netlist(source, "nmos_tub", tmp_path / "kit.spice")
    lines = device_lines(tmp_path / "kit.spice")
    assert len(lines) == 6
    assert {tuple(line[5:]) for line in lines} == {("sg13_hv_nmos", "w=5u", "l=0.6u")}


def test_lv_model_kept(tmp_path):
    source = cases.write_netlist(tmp_path / "source.spice", "lv_pmos")
    write_kit_netlist(source, "nmos_tub", tmp_path / "kit.spice")
    assert device_lines(tmp_path / "kit.spice") == [["MM1_1", "D", "G", "S", "S", "sg13_lv_pmos", "w=2u", "l=0.13u"]]


@pytest.mark.parametrize("case, width", [("split_limit", "w=5.001u"), ("split_past", None)])
def test_finger_width_in_whole_nm(tmp_path, case, width):
    source = cases.write_netlist(tmp_path / "source.spice", case)
    if width is None:
        with pytest.raises(InputError, match="whole nm"):
            write_kit_netlist(source, "nmos_tub", tmp_path / "kit.spice")
        return
    write_kit_netlist(source, "nmos_tub", tmp_path / "kit.spice")
    assert {line[6] for line in device_lines(tmp_path / "kit.spice")} == {width}


@pytest.mark.parametrize("name, reason", [("garbled.spice", "line 3"), ("unsupported.spice", "rppd"),
                                          ("three_nets.spice", "4 (d g s b)")])
def test_unreadable_schematic_refused(tmp_path, name, reason):
    with pytest.raises(InputError) as error:
        write_kit_netlist(NETLISTS / name, "nmos_tub", tmp_path / "kit.spice")
    assert str(NETLISTS / name) in str(error.value) and reason in str(error.value)
    assert not (tmp_path / "kit.spice").exists()


def test_schematic_without_devices_refused(tmp_path):
    source = cases.write_netlist(tmp_path / "source.spice", "empty")
    with pytest.raises(InputError, match="no device"):
        write_kit_netlist(source, "nmos_tub", tmp_path / "kit.spice")


def test_missing_schematic_refused(tmp_path):
    with pytest.raises(InputError, match="cannot read file"):
        write_kit_netlist(tmp_path / "none.spice", "nmos_tub", tmp_path / "kit.spice")


# ============================================================================
# Log of the run
# ============================================================================

def test_match_line_passes(tmp_path):
    log = cases.write_log(tmp_path / "cell.log", "Starting", "=====", MATCH, "=====", "LVS Total Run time 2.4 seconds")
    assert read_verdict(log) == (True, "netlists match")


def test_mismatch_line_fails(tmp_path):
    log = cases.write_log(tmp_path / "cell.log", "Starting", MISMATCH)
    assert read_verdict(log) == (False, "netlists don't match")


def test_log_without_verdict_fails(tmp_path):
    log = cases.write_log(tmp_path / "cell.log", "Starting", "LVS Total Run time 2.4 seconds")
    passed, reason = read_verdict(log)
    assert not passed and reason == f"log {log} holds no verdict"


@pytest.mark.parametrize("messages", [(MATCH, MISMATCH), (MISMATCH, MATCH)])
def test_both_verdicts_fail_in_either_order(tmp_path, messages):
    passed, reason = read_verdict(cases.write_log(tmp_path / "cell.log", *messages))
    assert not passed and "both" in reason


def test_two_match_lines_fail(tmp_path):
    passed, reason = read_verdict(cases.write_log(tmp_path / "cell.log", MATCH, MATCH))
    assert not passed and "2 match lines" in reason


@pytest.mark.parametrize("message", ["WARNING : Congratulations! Netlists match.",
                                     "INFO : Congratulations! Netlists match. ",
                                     "INFO : Congratulations! Netlists match?",
                                     "Congratulations! Netlists match."])
def test_near_match_line_fails(tmp_path, message):
    passed, reason = read_verdict(cases.write_log(tmp_path / "cell.log", message))
    assert not passed and "no verdict" in reason


def test_match_without_deck_prefix_fails(tmp_path):
    log = cases.write_log(tmp_path / "cell.log", "Starting", raw=["INFO : Congratulations! Netlists match."])
    passed, reason = read_verdict(log)
    assert not passed and "line 3: cannot parse" in reason


def test_log_without_header_fails(tmp_path):
    passed, reason = read_verdict(cases.write_log(tmp_path / "cell.log", MATCH, header=False))
    assert not passed and "header" in reason


def test_missing_log_fails(tmp_path):
    passed, reason = read_verdict(tmp_path / "cell.log")
    assert not passed and reason == f"run_lvs.py wrote no log {tmp_path / 'cell.log'}"


def test_empty_or_binary_log_fails(tmp_path):
    (tmp_path / "empty.log").write_text("")
    (tmp_path / "binary.log").write_bytes(b"\xff\xfe\x00garbage")
    assert not read_verdict(tmp_path / "empty.log")[0]
    assert "cannot read" in read_verdict(tmp_path / "binary.log")[1]


# ============================================================================
# Extracted netlist
# ============================================================================

def test_extracted_pins_read(tmp_path):
    (tmp_path / "plain.cir").write_text(cases.EXTRACTED["plain"])
    (tmp_path / "continued.cir").write_text(cases.EXTRACTED["continued"])
    assert read_extracted_pins(tmp_path / "plain.cir", "nmos_tub") == ["D", "S", "G"]
    assert read_extracted_pins(tmp_path / "continued.cir", "stack_n4") == ["SNK", "n12", "n23", "n34", "EL", "G1"]


@pytest.mark.parametrize("case", ["other_cell", "empty", None])
def test_extracted_netlist_without_cell_fails(tmp_path, case):
    path = tmp_path / "cell.cir"
    if case is not None:
        path.write_text(cases.EXTRACTED[case])
    with pytest.raises(InputError, match=str(path)):
        read_extracted_pins(path, "nmos_tub")


# ============================================================================
# Run with a stand-in kit
# ============================================================================

@pytest.fixture
def stand_in(tmp_path):
    gds_dir, netlist_dir = tmp_path / "gds", tmp_path / "netlist"
    gds_dir.mkdir()
    netlist_dir.mkdir()
    cases.write_empty_layout(gds_dir / "nmos_tub.gds", "nmos_tub")
    (netlist_dir / "nmos_tub.spice").write_text((NETLISTS / "good.spice").read_text())

    def run(outcome, time_limit=60):
        root = cases.stand_in_kit(tmp_path / outcome, outcome)
        return check_cell("nmos_tub", gds_dir, netlist_dir, tmp_path / "run", pdk_root=root, time_limit=time_limit)
    return run


def test_stand_in_match_passes(stand_in):
    verdict = stand_in("match")
    assert verdict.passed, verdict.reason
    assert verdict.compared == ["D", "S", "G"] and verdict.uncompared == ["GND"]


@pytest.mark.parametrize("outcome, reason", [
    ("mismatch",   "netlists don't match, see "),
    ("silent",     "holds no verdict"),
    ("no_log",     "run_lvs.py wrote no log"),
    ("exit",       "run_lvs.py exited with 3"),
    ("no_netlist", "cannot read extracted netlist"),
])
def test_stand_in_outcome_fails(stand_in, outcome, reason):
    verdict = stand_in(outcome)
    assert not verdict.passed
    assert reason in verdict.reason


def test_time_limit_fails(stand_in):
    verdict = stand_in("sleep", time_limit=1)
    assert not verdict.passed and verdict.reason == "no verdict within 1 s"
    assert verdict.seconds < 60


def test_old_log_in_run_folder_not_read(stand_in, tmp_path):
    folder = tmp_path / "run" / "nmos_tub"
    folder.mkdir(parents=True)
    cases.write_log(folder / "nmos_tub.log", MATCH)
    (folder / "nmos_tub_extracted.cir").write_text(cases.EXTRACTED["plain"])
    verdict = stand_in("no_log")
    assert not verdict.passed and "wrote no log" in verdict.reason


def test_missing_kit_fails(tmp_path):
    verdict = check_cell("nmos_tub", tmp_path, NETLISTS, tmp_path / "run", pdk_root=tmp_path / "nokit")
    assert not verdict.passed and "run_lvs.py does not exist" in verdict.reason


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    verdict = check_cell("nmos_tub", tmp_path, NETLISTS, tmp_path / "run")
    assert not verdict.passed and verdict.reason == "PDK_ROOT is not set"


def test_path_without_klayout_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    root = cases.stand_in_kit(tmp_path / "kit", "match")
    verdict = check_cell("nmos_tub", tmp_path, NETLISTS, tmp_path / "run", pdk_root=root)
    assert not verdict.passed and "klayout is not on PATH" in verdict.reason


def test_missing_layout_fails(tmp_path):
    root = cases.stand_in_kit(tmp_path / "kit", "match")
    verdict = check_cell("nmos_tub", tmp_path, NETLISTS, tmp_path / "run", pdk_root=root)
    assert not verdict.passed and verdict.reason == f"layout {tmp_path.resolve() / 'nmos_tub.gds'} does not exist"


def test_run_folder_with_space_fails(tmp_path):
    root = cases.stand_in_kit(tmp_path / "kit", "match")
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir()
    cases.write_empty_layout(gds_dir / "nmos_tub.gds", "nmos_tub")
    verdict = check_cell("nmos_tub", gds_dir, NETLISTS, tmp_path / "run folder", pdk_root=root)
    assert not verdict.passed and "unquoted to the shell" in verdict.reason
    assert not (tmp_path / "run folder").exists()


def test_no_cell_or_repeated_cell_fails(tmp_path):
    out = io.StringIO()
    assert check_cells([], tmp_path, tmp_path, tmp_path, out=out) == 1
    assert check_cells(["nmos_tub", "nmos_tub"], tmp_path, tmp_path, tmp_path, out=out) == 1
    assert out.getvalue().splitlines() == ["kitlvs: no cell given", "kitlvs: nmos_tub given more than once"]


# ============================================================================
# Runs of the kit's LVS on copies of the built cells
# ============================================================================

def require_build(cells):
    missing = cases.missing_build(cells)
    if missing:
        pytest.fail(f"{', '.join(missing)} missing, run `make gds` first")


def case_folders(tmp_path_factory, name):
    """A run folder with empty gds and netlist folders for the copied cells."""
    folder = tmp_path_factory.mktemp(name)
    for part in ("gds", "netlist"):
        (folder / part).mkdir()
    return folder, folder / "gds", folder / "netlist"


@pytest.fixture(scope="module")
def real_runs(tmp_path_factory):
    require_build(["stack_n4", "nmos_tub"])
    folder, gds_dir, netlist_dir = case_folders(tmp_path_factory, "kitlvs")

    cases.copy_cell("stack_n4", "stack_n4", gds_dir, netlist_dir)
    gds_path, _ = cases.copy_cell("stack_n4", "n4_short", gds_dir, netlist_dir)
    cases.short_drain_to_gate(gds_path, "n4_short", drain="n12", gate="G1")
    for name, instance, values in (("n4_wide", "N2", {"w": "190u"}), ("n4_long", "N3", {"l": "0.65u"}),
                                   ("n4_fingers", "N4", {"ng": "40"}), ("n4_garbled", None, None)):
        _, netlist_path = cases.copy_cell("stack_n4", name, gds_dir, netlist_dir)
        if instance is None:
            cases.garble(netlist_path)
        else:
            cases.edit_instance(netlist_path, instance, **values)
    gds_path, _ = cases.copy_cell("nmos_tub", "tub_cut", gds_dir, netlist_dir)
    cases.cut_ring_vias(gds_path, "tub_cut", "nmos_tub", "M1.ring")

    out = io.StringIO()
    code = check_cells([*REAL_CELLS, "n4_garbled"], gds_dir, netlist_dir, folder / "run", out=out)
    lines = out.getvalue().splitlines()
    return code, {line.split()[1]: line for line in lines if line.startswith("kitlvs ")}, lines


def test_unchanged_stack_passes(real_runs):
    _, verdicts, _ = real_runs
    assert verdicts["stack_n4"].startswith("kitlvs stack_n4 pass")
    assert verdicts["stack_n4"].endswith("compared pins SNK n12 n23 n34 EL G1 G2 G3 G4, not compared GND")


@pytest.mark.parametrize("cell", ["n4_short", "n4_wide", "n4_long", "n4_fingers"])
def test_changed_copy_fails(real_runs, cell):
    _, verdicts, _ = real_runs
    assert verdicts[cell].startswith(f"kitlvs {cell} FAIL: netlists don't match, see ")


# The NWell ring of a tub carries no device terminal, so the kit's LVS drops
# its net and never sees it come loose from the drain.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the kit's LVS compares no net without a device")
def test_tub_ring_cut_from_drain_fails(real_runs):
    _, verdicts, _ = real_runs
    assert verdicts["tub_cut"].startswith("kitlvs tub_cut FAIL: ")


def test_garbled_schematic_fails(real_runs):
    _, verdicts, _ = real_runs
    assert verdicts["n4_garbled"].startswith("kitlvs n4_garbled FAIL: ")
    assert "n4_garbled.spice, line" in verdicts["n4_garbled"] and "%% ## ~~" in verdicts["n4_garbled"]


def test_one_failure_fails_the_run(real_runs):
    code, _, lines = real_runs
    assert code == 1
    assert lines[-1] == "kitlvs: 2 pass, 5 fail"


# ============================================================================
# T2 of tapgen shorted to T1 in the layout only
# ============================================================================

@pytest.fixture(scope="module")
def tapgen_runs(tmp_path_factory):
    require_build(["tapgen"])
    folder, gds_dir, netlist_dir = case_folders(tmp_path_factory, "kitlvs_tapgen")

    cases.copy_cell("tapgen", "tapgen", gds_dir, netlist_dir)
    gds_path, _ = cases.copy_cell("tapgen", "tapgen_short", gds_dir, netlist_dir)
    cases.short_pins(gds_path, "tapgen_short", "T1", "T2")

    out = io.StringIO()
    code = check_cells(["tapgen", "tapgen_short"], gds_dir, netlist_dir, folder / "run", out=out)
    lines = out.getvalue().splitlines()
    return code, {line.split()[1]: line for line in lines if line.startswith("kitlvs ")}, lines, folder / "run"


def test_unchanged_tapgen_passes(tapgen_runs):
    _, verdicts, _, _ = tapgen_runs
    assert verdicts["tapgen"].startswith("kitlvs tapgen pass")
    assert verdicts["tapgen"].endswith("compared pins GND VDDH T1 T2 T3 VCC VL")


def test_tapgen_t2_short_fails(tapgen_runs):
    code, verdicts, lines, run = tapgen_runs
    assert verdicts["tapgen_short"].startswith("kitlvs tapgen_short FAIL: netlists don't match, see ")
    assert code == 1 and lines[-1] == "kitlvs: 1 pass, 1 fail"
    extracted = run / "tapgen_short" / "tapgen_short_extracted.cir"
    assert read_extracted_pins(extracted, "tapgen_short") == ["GND", "VDDH", "T1|T2", "T3", "VCC", "VL"]


@pytest.mark.parametrize("second, reason", [("T3", "would touch 3 Metal2 shapes"), ("T9", "no Metal2 label T9")])
def test_strap_off_the_neighbour_refused(tmp_path, second, reason):
    require_build(["tapgen"])
    gds_path, _ = cases.copy_cell("tapgen", "tapgen_short", tmp_path, tmp_path)
    with pytest.raises(ValueError, match=reason):
        cases.short_pins(gds_path, "tapgen_short", "T1", second)


def test_missing_tapgen_build_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cases, "BUILD_GDS", tmp_path / "gds")
    monkeypatch.setattr(cases, "BUILD_NETLIST", tmp_path / "netlist")
    with pytest.raises(pytest.fail.Exception) as error:
        require_build(["tapgen"])
    message = str(error.value)
    assert message.endswith("missing, run `make gds` first")
    for name in ("gds/tapgen.gds", "gds/tapgen.rings.json", "netlist/tapgen.spice"):
        assert str(tmp_path / name) in message


# ============================================================================
# Command line
# ============================================================================

def test_command_line_fails_without_klayout(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "genstack.checks", "kitlvs", "--gds", "build/gds", "--netlists", "build/netlist",
         "--run-dir", str(tmp_path / "run"), "stack_n4"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "kitlvs stack_n4 FAIL: klayout is not on PATH, and run_lvs.py calls it by name",
        "kitlvs: 0 pass, 1 fail",
    ]
