# ----------------------------------------------------------------------------
# test_rings.py    guard-ring closure check cases
# ----------------------------------------------------------------------------

import io
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases.rings import RingCase, write_case
from genstack import tech
from genstack.checks.rings import check, check_folder

ROOT = Path(__file__).resolve().parents[1]


def run(tmp_path, *cases, cell="top", reverse=False):
    gds_path, sidecar_path = write_case(tmp_path, cell, list(cases), reverse=reverse)
    return check(gds_path, cell, sidecar_path)


def verdict(findings):
    return {finding.ring: finding.passed for finding in findings}


def single(findings):
    assert len(findings) == 1
    return findings[0]


# ============================================================================
# Closed rings
# ============================================================================

def test_ptap_ring_closed(tmp_path):
    finding = single(run(tmp_path, RingCase()))
    assert finding.passed, finding.reason
    assert finding.reason == "closed"


def test_ntap_ring_closed(tmp_path):
    finding = single(run(tmp_path, RingCase(kind="ntap")))
    assert finding.passed, finding.reason


def test_bars_overlapping_one_grid_step_close(tmp_path):
    finding = single(run(tmp_path, RingCase(bars=True)))
    assert finding.passed, finding.reason


# ============================================================================
# Breaks and limits
# ============================================================================

def test_activ_gap_breaks(tmp_path):
    finding = single(run(tmp_path, RingCase(activ_gap=True)))
    assert not finding.passed
    assert "Activ does not close" in finding.reason


def test_metal_gap_breaks(tmp_path):
    finding = single(run(tmp_path, RingCase(metal_gap=True)))
    assert not finding.passed
    assert finding.reason == "Metal1 does not close around the ring"


@pytest.mark.parametrize("depth, closed", [(190, True), (195, False)])
def test_neck_against_act_a(tmp_path, depth, closed):
    finding = single(run(tmp_path, RingCase(neck=depth)))
    assert finding.passed is closed, finding.reason
    if not closed:
        assert "neck" in finding.reason


def test_second_hole_in_activ_breaks(tmp_path):
    finding = single(run(tmp_path, RingCase(pinhole=True)))
    assert finding.reason == "Activ in the ring band has 2 holes"


def test_side_without_contacts_breaks(tmp_path):
    finding = single(run(tmp_path, RingCase(bare_side=True)))
    assert not finding.passed
    assert "from a contact" in finding.reason


@pytest.mark.parametrize("gap, closed", [((930, 3070), True), ((920, 3080), False)])
def test_contact_reach_limit(tmp_path, gap, closed):
    finding = single(run(tmp_path, RingCase(contact_gap=gap)))
    assert finding.passed is closed, finding.reason


def test_ptap_partly_without_psd_breaks(tmp_path):
    finding = single(run(tmp_path, RingCase(psd_cut=True)))
    assert not finding.passed
    assert "pSD" in finding.reason


@pytest.mark.parametrize("margin, closed", [(0, True), (-5, False)])
def test_ptap_psd_edge(tmp_path, margin, closed):
    finding = single(run(tmp_path, RingCase(psd_margin=margin)))
    assert finding.passed is closed, finding.reason


@pytest.mark.parametrize("left, closed", [(0, True), (5, False)])
def test_ntap_well_edge(tmp_path, left, closed):
    finding = single(run(tmp_path, RingCase(kind="ntap", well_left=left)))
    assert finding.passed is closed, finding.reason


@pytest.mark.parametrize("spacing, closed", [(5, True), (0, False), (-100, False)])
def test_ntap_against_psd(tmp_path, spacing, closed):
    finding = single(run(tmp_path, RingCase(kind="ntap", stray_psd=spacing)))
    assert finding.passed is closed, finding.reason


def test_device_outside_hole_breaks(tmp_path):
    finding = single(run(tmp_path, RingCase(device_outside=True)))
    assert not finding.passed
    assert "device R1 lies outside" in finding.reason


@pytest.mark.parametrize("box, closed", [((340, 340, 3660, 3660), True), ((335, 340, 3660, 3660), False)])
def test_device_box_at_hole_edge(tmp_path, box, closed):
    finding = single(run(tmp_path, RingCase(device_box=box)))
    assert finding.passed is closed, finding.reason


def test_finer_database_unit_read_in_nm(tmp_path):
    cases = [RingCase(), RingCase(name="R2.tie", origin=(6000, 0), neck=195)]
    gds_path, sidecar_path = write_case(tmp_path, "top", cases)
    layout = db.Layout()
    layout.read(str(gds_path))
    layout.transform(db.ICplxTrans(2))
    layout.dbu = tech.DBU / 2
    layout.write(str(gds_path))
    assert verdict(check(gds_path, "top", sidecar_path)) == {"R1.tie": True, "R2.tie": False}


def test_verdict_independent_of_ring_order(tmp_path):
    cases = [RingCase(), RingCase(name="R2.tie", origin=(6000, 0), activ_gap=True)]
    forward = run(tmp_path, *cases)
    backward = run(tmp_path, *cases, reverse=True)
    assert verdict(forward) == verdict(backward) == {"R1.tie": True, "R2.tie": False}


# ============================================================================
# Unreadable inputs
# ============================================================================

def test_missing_gds_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    gds_path.unlink()
    finding = single(check(gds_path, "top", sidecar_path))
    assert not finding.passed
    assert str(gds_path) in finding.reason


def test_garbled_gds_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    gds_path.write_bytes(os.urandom(4096))
    finding = single(check(gds_path, "top", sidecar_path))
    assert not finding.passed
    assert str(gds_path) in finding.reason


def test_truncated_gds_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    data = gds_path.read_bytes()
    gds_path.write_bytes(data[:len(data) // 2])
    finding = single(check(gds_path, "top", sidecar_path))
    assert not finding.passed
    assert str(gds_path) in finding.reason


def test_missing_cell_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    sidecar = json.loads(sidecar_path.read_text())
    sidecar["cell"] = "other"
    sidecar_path.write_text(json.dumps(sidecar))
    finding = single(check(gds_path, "other", sidecar_path))
    assert not finding.passed
    assert str(gds_path) in finding.reason and "other" in finding.reason


def test_missing_sidecar_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    sidecar_path.unlink()
    finding = single(check(gds_path, "top", sidecar_path))
    assert not finding.passed
    assert str(sidecar_path) in finding.reason


GARBLED_SIDECARS = ['{"cell": "top", "rings": [', "", '["top"]', '{"cell": "top", "rings": []}']


@pytest.mark.parametrize("text", GARBLED_SIDECARS)
def test_garbled_sidecar_fails(tmp_path, text):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    sidecar_path.write_text(text)
    finding = single(check(gds_path, "top", sidecar_path))
    assert not finding.passed
    assert str(sidecar_path) in finding.reason


def test_sidecar_of_other_cell_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    finding = single(check(gds_path, "stack_n4", sidecar_path))
    assert not finding.passed
    assert str(sidecar_path) in finding.reason


@pytest.mark.parametrize("key", ["name", "kind", "net", "box", "width", "devices"])
def test_ring_missing_key_fails(tmp_path, key):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    sidecar = json.loads(sidecar_path.read_text())
    del sidecar["rings"][0][key]
    sidecar_path.write_text(json.dumps(sidecar))
    finding = single(check(gds_path, "top", sidecar_path))
    assert not finding.passed
    assert str(sidecar_path) in finding.reason and key in finding.reason


@pytest.mark.parametrize("field, value", [("devices", ["N9"]), ("kind", "nwell"), ("box", [0, 0, 4000]),
                                          ("width", 2000), ("width", 340.0)])
def test_ring_bad_value_fails(tmp_path, field, value):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    sidecar = json.loads(sidecar_path.read_text())
    sidecar["rings"][0][field] = value
    sidecar_path.write_text(json.dumps(sidecar))
    finding = single(check(gds_path, "top", sidecar_path))
    assert not finding.passed
    assert str(sidecar_path) in finding.reason


def test_repeated_ring_name_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    sidecar = json.loads(sidecar_path.read_text())
    sidecar["rings"].append(dict(sidecar["rings"][0]))
    sidecar_path.write_text(json.dumps(sidecar))
    findings = check(gds_path, "top", sidecar_path)
    assert [finding.passed for finding in findings] == [False, False]


# ============================================================================
# Command line
# ============================================================================

def test_folder_all_closed(tmp_path):
    write_case(tmp_path, "stack_n4", [RingCase()])
    write_case(tmp_path, "stack_p4", [RingCase(kind="ntap")])
    out = io.StringIO()
    assert check_folder(tmp_path, out) == 0
    lines = out.getvalue().splitlines()
    assert lines == ["ring stack_n4/R1.tie closed",
                     "ring stack_p4/R1.tie closed",
                     "rings: 2 closed, 0 broken"]


@pytest.mark.parametrize("reverse", [False, True])
def test_folder_with_broken_ring(tmp_path, reverse):
    cases = [RingCase(), RingCase(name="R2.tie", origin=(6000, 0), activ_gap=True)]
    write_case(tmp_path, "stack_n4", cases, reverse=reverse)
    out = io.StringIO()
    assert check_folder(tmp_path, out) == 1
    lines = out.getvalue().splitlines()
    assert "ring stack_n4/R1.tie closed" in lines
    assert any(line.startswith("ring stack_n4/R2.tie BROKEN: ") for line in lines)
    assert lines[-1] == "rings: 1 closed, 1 broken"


def test_folder_without_sidecars_fails(tmp_path):
    out = io.StringIO()
    assert check_folder(tmp_path, out) == 1
    assert out.getvalue().splitlines()[-1] == "rings: 0 closed, 0 broken"
    assert check_folder(tmp_path / "absent", io.StringIO()) == 1


def test_folder_with_unreadable_gds_fails(tmp_path):
    write_case(tmp_path, "stack_n4", [RingCase()])
    gds_path, _ = write_case(tmp_path, "stack_p4", [RingCase(kind="ntap")])
    gds_path.write_bytes(b"\0" * 64)
    assert check_folder(tmp_path, io.StringIO()) == 1


def test_command_line_exit_code(tmp_path):
    cases = [RingCase(), RingCase(name="R2.tie", origin=(6000, 0), activ_gap=True)]
    write_case(tmp_path, "stack_n4", cases)
    result = subprocess.run([sys.executable, "-m", "genstack.checks", "rings", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines()[-1] == "rings: 1 closed, 1 broken"
