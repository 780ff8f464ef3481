# ----------------------------------------------------------------------------
# test_wells.py    isolated-well check and well junction netlists
# ----------------------------------------------------------------------------

import io
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases.kitlvs import cut_ring_vias
from cases.wells import TubCase, drop_tub_tie, write_tubs
from genstack.checks import wells

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CELLS = ["nmos_tub", "pmos_well", "guard_nmos", "stack_n4", "stack_p4"]


def built(cell):
    path = BUILD / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make gds first")
    return path


def verdict(path, cell="top", substrate=False):
    lines, passed = wells.judge(wells.read(path, cell), substrate)
    return lines, passed


def broken(lines):
    return [line for line in lines if "BROKEN" in line]


# ============================================================================
# Drawn cases
# ============================================================================

def test_one_device_per_tub_passes(tmp_path):
    path = write_tubs(tmp_path / "top.gds", "top", [TubCase(), TubCase(gates=["G4"])])
    lines, passed = verdict(path)
    assert passed, lines
    assert sum(" tub at " in line for line in lines) == 2


@pytest.mark.parametrize("case, message", [
    pytest.param(TubCase(devices=2),        "2 devices share it",             id="two_devices_in_one_tub"),
    pytest.param(TubCase(ptap=False),       "no p-tap tie",                   id="tub_without_tie"),
    pytest.param(TubCase(ntap=False),       "no n-tap tie on its NWell ring", id="tub_ring_without_tie"),
    pytest.param(TubCase(ptap_metal=False), "no Metal1 over its contacts",    id="tie_without_metal"),
])
def test_broken_tub_fails(tmp_path, case, message):
    path = write_tubs(tmp_path / "top.gds", "top", [case])
    lines, passed = verdict(path)
    assert not passed
    assert message in broken(lines)[0]


def test_tub_without_buried_layer_is_substrate(tmp_path):
    path = write_tubs(tmp_path / "top.gds", "top", [TubCase(buried=False, net="GND")])
    lines, passed = verdict(path)
    assert not passed
    assert "sits in the substrate" in "".join(broken(lines))
    lines, passed = verdict(path, substrate=True)
    assert passed, lines


def test_substrate_ties_on_two_nets_fail(tmp_path):
    path = write_tubs(tmp_path / "top.gds", "top", [TubCase(buried=False, net="S")])
    lines, passed = verdict(path, substrate=True)
    assert not passed
    assert "substrate ties on different nets: GND, S" in broken(lines)[0]


@pytest.mark.parametrize("order", ["shared_first", "shared_last"])
def test_neighbouring_tubs_same_verdict_in_both_orders(tmp_path, order):
    shared, single = TubCase(devices=2, net="A"), TubCase(net="B", gates=["G4"])
    cases = [shared, single] if order == "shared_first" else [single, shared]
    path = write_tubs(tmp_path / "top.gds", "top", cases)
    lines, passed = verdict(path)
    assert not passed
    bad = broken(lines)
    assert len(bad) == 1
    assert "net A" in bad[0] and "gate G1" in bad[0] and "gate G2" in bad[0]


# ============================================================================
# Inputs
# ============================================================================

def test_missing_gds_fails(tmp_path):
    out = io.StringIO()
    assert wells.check_cells(tmp_path, ["top"], out=out) == 1
    assert "does not exist" in out.getvalue()


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "top.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    out = io.StringIO()
    assert wells.check_cells(tmp_path, ["top"], out=out) == 1
    assert "BROKEN" in out.getvalue()


def test_empty_cell_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "top.gds"))
    out = io.StringIO()
    assert wells.check_cells(tmp_path, ["top"], out=out) == 1
    assert "no device in the drawing" in out.getvalue()


def test_no_cell_given_fails():
    assert wells.check_cells("build/gds", [], out=io.StringIO()) == 1


# ============================================================================
# Built cells
# ============================================================================

def test_built_cells_pass():
    for cell in CELLS:
        built(cell)
    out = io.StringIO()
    status = wells.check_cells(BUILD / "gds", CELLS, substrate_cells=["guard_nmos"], out=out)
    assert status == 0, out.getvalue()
    assert out.getvalue().count(" tub at ") == 5
    assert out.getvalue().count(" nwell at ") == 6


def test_stack_without_substrate_permission_fails():
    out = io.StringIO()
    assert wells.check_cells(BUILD / "gds", ["guard_nmos"], out=out) == 1
    assert "sits in the substrate" in out.getvalue()


def test_stack_tub_tie_missing_from_drawing_fails(tmp_path):
    drop_tub_tie(built("stack_n4"), tmp_path / "stack_n4.gds", "stack_n4", 1)
    out = io.StringIO()
    assert wells.check_cells(tmp_path, ["stack_n4"], out=out) == 1
    text = out.getvalue()
    assert text.count("BROKEN") == 1
    assert "gate G2" in text.split("BROKEN")[0].splitlines()[-1]
    assert "no p-tap tie" in text


# ============================================================================
# Junctions
# ============================================================================

def test_equivalent_sides_of_a_rectangle():
    long_side, short_side = wells.equivalent_sides(24560 * 15160, 2 * (24560 + 15160))
    assert long_side == pytest.approx(24560)
    assert short_side == pytest.approx(15160)


def test_equivalent_sides_refuse_impossible():
    with pytest.raises(ValueError):
        wells.equivalent_sides(100, 10)


def test_junctions_need_named_ports(tmp_path):
    path = write_tubs(tmp_path / "top.gds", "top", [TubCase()])
    report = wells.read(path, "top")
    text = wells.junctions(report, ["S", "D", "GND"])
    assert "Xtub1 S D GND isolbox" in text
    with pytest.raises(ValueError, match="not a port"):
        wells.junctions(report, ["S", "GND"])


def ddnwpsub_capacitance(area_um2, perimeter_um, xd_um):
    """Zero-bias capacitance of ddnwpsub from its model cards: area, sidewall and the fixed corner term."""
    cj_area = 70.13e-18
    cjsw_area = (471.3008 - 320.939 * xd_um + 91.4155 * xd_um ** 2 - 5.388092 * xd_um ** 3) * 1e-18
    cjsw_corner = (389.8354 - 784.332 * xd_um + 736.9852 * xd_um ** 1.33 - 91.4155 * xd_um ** 2
                   + 5.388092 * xd_um ** 3) * 1e-18
    return cj_area * area_um2 + cjsw_area * perimeter_um + cjsw_corner * 14.4


def test_junction_capacitance_against_model_cards(tmp_path):
    """stack_p4's P1 NWell fragment line in ngspice against the diode cards' zero-bias capacitance."""
    for tool in ("ngspice",):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    report = wells.read(built("stack_p4"), "stack_p4")
    ports = ["VCC", "G1", "G2", "G3", "G4", "p12", "p23", "p34", "EL", "GND"]
    fragment = wells.junctions(report, ports)
    well = next(well for well in report.wells if well.name == "nwell1")
    area = well.area / 1e6
    perimeter = well.perimeter / 1e3
    expected = ddnwpsub_capacitance(area, perimeter, well.block / 1000)

    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(pdk / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "wells.spice").write_text(fragment)
    (tmp_path / "deck.sp").write_text(
        "* P1 NWell junction capacitance\n"
        ".lib cornerDIO.lib dio_tt\n"
        ".include wells.spice\n"
        "Vac vcc 0 dc 0 ac 1\n"
        "Xw vcc 0 0 0 0 0 0 0 0 0 stack_p4_wells\n"
        ".control\nset num_threads=1\nac lin 1 1meg 1meg\n"
        "print -imag(i(Vac))/(2*pi*1e6)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.strip().startswith("-imag")]
    assert result.returncode == 0 and values, result.stdout + result.stderr
    simulated = float(values[0])
    assert well.block == 1200
    assert simulated == pytest.approx(expected, rel=0.01)


def test_junctions_refuse_a_loose_tub_ring(tmp_path):
    shutil.copy(built("nmos_tub"), tmp_path / "nmos_tub.gds")
    cut_ring_vias(tmp_path / "nmos_tub.gds", "nmos_tub", "nmos_tub", "M1.ring")
    out = io.StringIO()
    status = wells.check_cells(tmp_path, ["nmos_tub"], netlist_dir=BUILD / "netlist", spice_dir=tmp_path, out=out)
    assert status == 1
    assert "tub1: its tie is on no named net" in out.getvalue()
