# ----------------------------------------------------------------------------
# test_rings.py    guard-ring closure check cases
# ----------------------------------------------------------------------------

import io
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases.kitlvs import cut_ring_vias
from cases.ring_probes import PROBES
from cases.ring_probes import make as make_probe
from cases.rings import RingCase, write_case
from genstack import tech
from genstack.checks.rings import check, check_folder

ROOT = Path(__file__).resolve().parents[1]


def run(tmp_path, *cases, cell="top", reverse=False):
    gds_path, sidecar_path = write_case(tmp_path, cell, list(cases), reverse=reverse)
    return check(gds_path, cell, sidecar_path)


def verdict(findings):
    return {finding.ring: finding.passed for finding in findings}


def ring(findings, name="R1.tie"):
    """The finding of one listed ring; a ring that fails leaves every other finding passing."""
    matches = [finding for finding in findings if finding.ring == name]
    assert len(matches) == 1, findings
    return matches[0]


def reasons(findings):
    return "; ".join(finding.reason for finding in findings if not finding.passed)


def passed(findings):
    return all(finding.passed for finding in findings)


# ============================================================================
# Closed rings
# ============================================================================

def test_ptap_ring_closed(tmp_path):
    findings = run(tmp_path, RingCase())
    assert passed(findings), reasons(findings)
    assert ring(findings).reason == "closed"


def test_ntap_ring_closed(tmp_path):
    findings = run(tmp_path, RingCase(kind="ntap"))
    assert passed(findings), reasons(findings)
    assert verdict(findings) == {"R1.tie": True, "substrate": True}


def test_bars_overlapping_one_grid_step_close(tmp_path):
    findings = run(tmp_path, RingCase(bars=True))
    assert passed(findings), reasons(findings)


# ============================================================================
# Breaks and limits
# ============================================================================

def test_activ_gap_breaks(tmp_path):
    finding = ring(run(tmp_path, RingCase(activ_gap=True)))
    assert not finding.passed
    assert "Activ does not close" in finding.reason


def test_metal_gap_breaks(tmp_path):
    finding = ring(run(tmp_path, RingCase(metal_gap=True)))
    assert not finding.passed
    assert finding.reason == "Metal1 does not close around the ring"


@pytest.mark.parametrize("depth, closed", [(190, True), (195, False)])
def test_neck_against_act_a(tmp_path, depth, closed):
    finding = ring(run(tmp_path, RingCase(neck=depth)))
    assert finding.passed is closed, finding.reason
    if not closed:
        assert "Activ narrower than 150 nm" in finding.reason


def test_second_hole_in_activ_breaks(tmp_path):
    finding = ring(run(tmp_path, RingCase(pinhole=True)))
    assert "Activ of the ring has 2 holes" in finding.reason


def test_side_without_contacts_breaks(tmp_path):
    finding = ring(run(tmp_path, RingCase(bare_side=True)))
    assert not finding.passed
    assert "from a contact" in finding.reason


@pytest.mark.parametrize("gap, closed", [((930, 3070), True), ((920, 3080), False)])
def test_contact_reach_limit(tmp_path, gap, closed):
    finding = ring(run(tmp_path, RingCase(contact_gap=gap)))
    assert finding.passed is closed, finding.reason


def test_ptap_partly_without_psd_breaks(tmp_path):
    findings = run(tmp_path, RingCase(psd_cut=True))
    assert not passed(findings)
    assert "pSD" in reasons(findings)


@pytest.mark.parametrize("margin, closed", [(0, True), (-5, False)])
def test_ptap_psd_edge(tmp_path, margin, closed):
    findings = run(tmp_path, RingCase(psd_margin=margin))
    assert passed(findings) is closed, reasons(findings)


@pytest.mark.parametrize("left, closed", [(0, True), (5, False)])
def test_ntap_well_edge(tmp_path, left, closed):
    finding = ring(run(tmp_path, RingCase(kind="ntap", well_left=left)))
    assert finding.passed is closed, finding.reason


@pytest.mark.parametrize("spacing, closed", [(5, True), (0, False), (-100, False)])
def test_ntap_against_psd(tmp_path, spacing, closed):
    findings = run(tmp_path, RingCase(kind="ntap", stray_psd=spacing))
    assert passed(findings) is closed, reasons(findings)


def test_device_outside_hole_breaks(tmp_path):
    findings = run(tmp_path, RingCase(device_outside=True))
    assert not passed(findings)
    assert "encloses no device, listed with R1" in ring(findings).reason
    assert "no closed substrate ring around every device" in reasons(findings)


@pytest.mark.parametrize("left, closed", [(1200, True), (1205, False)])
def test_listed_device_box_must_hold_the_drawn_device(tmp_path, left, closed):
    """The drawn diffusion starts at 1200 nm; a listed box one grid step inside it names no device."""
    findings = run(tmp_path, RingCase(device_box=(left, 1420, 2800, 2580)))
    assert ring(findings).passed is closed, ring(findings).reason


def test_finer_database_unit_read_in_nm(tmp_path):
    cases = [RingCase(), RingCase(name="R2.tie", origin=(6000, 0), neck=195)]
    gds_path, sidecar_path = write_case(tmp_path, "top", cases)
    layout = db.Layout()
    layout.read(str(gds_path))
    layout.transform(db.ICplxTrans(2))
    layout.dbu = tech.DBU / 2
    layout.write(str(gds_path))
    found = verdict(check(gds_path, "top", sidecar_path))
    assert (found["R1.tie"], found["R2.tie"]) == (True, False)


def test_verdict_independent_of_ring_order(tmp_path):
    cases = [RingCase(), RingCase(name="R2.tie", origin=(6000, 0), activ_gap=True)]
    forward = run(tmp_path, *cases)
    backward = run(tmp_path, *cases, reverse=True)
    assert verdict(forward) == verdict(backward)
    assert verdict(forward)["R1.tie"] is True and verdict(forward)["R2.tie"] is False


# ============================================================================
# The drawing against the ring list
# ============================================================================

def edit_sidecar(sidecar_path, change):
    sidecar = json.loads(sidecar_path.read_text())
    change(sidecar)
    sidecar_path.write_text(json.dumps(sidecar))


def test_ring_missing_from_list_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase(kind="ntap")])
    edit_sidecar(sidecar_path, lambda sidecar: sidecar["rings"].pop(0))
    findings = check(gds_path, "top", sidecar_path)
    assert not passed(findings)
    assert "not in the ring list" in reasons(findings)


def test_listed_ring_missing_from_drawing_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    edit_sidecar(sidecar_path, lambda sidecar: sidecar["rings"].append(
        dict(sidecar["rings"][0], name="R9.tie", box=[10000, 0, 14000, 4000])))
    finding = ring(check(gds_path, "top", sidecar_path), "R9.tie")
    assert "is not in the drawing" in finding.reason


@pytest.mark.parametrize("net, closed", [("SNK", True), ("GND", False)])
def test_listed_net_against_drawing(tmp_path, net, closed):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    edit_sidecar(sidecar_path, lambda sidecar: sidecar["rings"][0].update(net=net))
    finding = ring(check(gds_path, "top", sidecar_path))
    assert finding.passed is closed, finding.reason


def test_device_list_emptied_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    edit_sidecar(sidecar_path, lambda sidecar: sidecar["rings"][0].update(devices=[]))
    assert "encloses R1, listed with no device" in ring(check(gds_path, "top", sidecar_path)).reason


def test_tub_without_tie_ring_fails(tmp_path):
    """A PMOS in an NWell whose n-tap ring is cut: the well still asks for a closed ring."""
    findings = run(tmp_path, RingCase(kind="ntap", activ_gap=True))
    assert "no closed tie ring around pmos" in reasons(findings)


# ============================================================================
# Unreadable inputs
# ============================================================================

def test_missing_gds_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    gds_path.unlink()
    findings = check(gds_path, "top", sidecar_path)
    assert not passed(findings)
    assert str(gds_path) in reasons(findings)


def test_garbled_gds_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    gds_path.write_bytes(os.urandom(4096))
    findings = check(gds_path, "top", sidecar_path)
    assert not passed(findings)
    assert str(gds_path) in reasons(findings)


def test_truncated_gds_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    data = gds_path.read_bytes()
    gds_path.write_bytes(data[:len(data) // 2])
    findings = check(gds_path, "top", sidecar_path)
    assert not passed(findings)
    assert str(gds_path) in reasons(findings)


def test_missing_cell_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    findings = check(gds_path, "other", sidecar_path)
    assert not passed(findings)
    assert str(gds_path) in reasons(findings) and "other" in reasons(findings)


def test_missing_sidecar_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    sidecar_path.unlink()
    findings = check(gds_path, "top", sidecar_path)
    assert not passed(findings)
    assert str(sidecar_path) in reasons(findings)
    assert "not in the ring list" in reasons(findings)


GARBLED_SIDECARS = ['{"cell": "top", "rings": [', "", '["top"]', '{"cell": "top", "rings": []}',
                    '{"cell": "top", "rings": [], "devices": []}']


@pytest.mark.parametrize("text", GARBLED_SIDECARS)
def test_garbled_sidecar_fails(tmp_path, text):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    sidecar_path.write_text(text)
    findings = check(gds_path, "top", sidecar_path)
    assert not passed(findings)
    assert str(sidecar_path) in reasons(findings)


def test_sidecar_of_other_cell_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    edit_sidecar(sidecar_path, lambda sidecar: sidecar.update(cell="stack_n4"))
    findings = check(gds_path, "top", sidecar_path)
    assert not passed(findings)
    assert str(sidecar_path) in reasons(findings)


@pytest.mark.parametrize("key", ["name", "kind", "net", "box", "width", "devices"])
def test_ring_missing_key_fails(tmp_path, key):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    edit_sidecar(sidecar_path, lambda sidecar: sidecar["rings"][0].pop(key))
    findings = check(gds_path, "top", sidecar_path)
    assert not passed(findings)
    assert str(sidecar_path) in reasons(findings) and key in reasons(findings)


@pytest.mark.parametrize("field, value", [("devices", ["N9"]), ("kind", "nwell"), ("box", [0, 0, 4000]),
                                          ("width", 2000), ("width", 340.0)])
def test_ring_bad_value_fails(tmp_path, field, value):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    edit_sidecar(sidecar_path, lambda sidecar: sidecar["rings"][0].update({field: value}))
    findings = check(gds_path, "top", sidecar_path)
    assert not passed(findings)
    assert str(sidecar_path) in reasons(findings)


def test_repeated_ring_name_fails(tmp_path):
    gds_path, sidecar_path = write_case(tmp_path, "top", [RingCase()])
    edit_sidecar(sidecar_path, lambda sidecar: sidecar["rings"].append(dict(sidecar["rings"][0])))
    findings = check(gds_path, "top", sidecar_path)
    assert "listed more than once" in reasons(findings)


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
                     "ring stack_p4/substrate closed",
                     "ring stack_p4/R1.tie closed",
                     "rings: 3 closed, 0 broken"]


@pytest.mark.parametrize("reverse", [False, True])
def test_folder_with_broken_ring(tmp_path, reverse):
    cases = [RingCase(), RingCase(name="R2.tie", origin=(6000, 0), activ_gap=True)]
    write_case(tmp_path, "stack_n4", cases, reverse=reverse)
    out = io.StringIO()
    assert check_folder(tmp_path, out) == 1
    lines = out.getvalue().splitlines()
    assert "ring stack_n4/R1.tie closed" in lines
    assert any(line.startswith("ring stack_n4/R2.tie BROKEN: ") for line in lines)


def test_folder_without_layouts_fails(tmp_path):
    out = io.StringIO()
    assert check_folder(tmp_path, out) == 1
    assert out.getvalue().splitlines() == [f"no *.gds file in {tmp_path}", "rings: 0 closed, 0 broken"]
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
    assert "ring stack_n4/R2.tie BROKEN" in result.stdout


# ============================================================================
# Probes on the built cells
# ============================================================================

def built_folder():
    folder = ROOT / "build" / "gds"
    if not (folder / "stack_n4.gds").is_file():
        pytest.fail(f"{folder} holds no built cells: run make gds first")
    return folder


def test_built_cells_pass():
    out = io.StringIO()
    assert check_folder(built_folder(), out) == 0, out.getvalue()


@pytest.mark.parametrize("number", sorted(PROBES))
def test_probe_fails(tmp_path, number):
    phrase = make_probe(number, built_folder(), tmp_path)
    out = io.StringIO()
    assert check_folder(tmp_path, out) == 1, out.getvalue()
    assert phrase in out.getvalue()


def test_tub_ring_cut_from_drain_fails(tmp_path):
    """The kit's LVS misses a tub's NWell ring come loose from the drain; the listed net does not."""
    folder = built_folder()
    shutil.copy(folder / "nmos_tub.gds", tmp_path / "nmos_tub.gds")
    shutil.copy(folder / "nmos_tub.rings.json", tmp_path / "nmos_tub.rings.json")
    cut_ring_vias(tmp_path / "nmos_tub.gds", "nmos_tub", "nmos_tub", "M1.ring")
    out = io.StringIO()
    assert check_folder(tmp_path, out) == 1
    assert "ring nmos_tub/M1.ring BROKEN: drawn on net ?, listed on D" in out.getvalue()
