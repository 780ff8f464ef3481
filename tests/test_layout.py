# ----------------------------------------------------------------------------
# test_layout.py    device, well, stack and block generators
# ----------------------------------------------------------------------------

import subprocess
import sys
import types
from pathlib import Path

import klayout.db as db
import pytest

from genstack import block, devices, stack, tech, views, wells
from genstack.checks import rings

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["nmos_tub", "pmos_well", "guard_nmos", "stack_n4", "stack_p4"]


def device(name, model, d, g, s, b, w=10.0, l=0.6, fingers=2):
    return types.SimpleNamespace(name=name, model=model, w=w, l=l, fingers=fingers, m=1, d=d, g=g, s=s, b=b)


# ============================================================================
# Devices
# ============================================================================

@pytest.mark.parametrize("kind, length, ok", [("nmos", 445, False), ("nmos", 450, True),
                                              ("pmos", 395, False), ("pmos", 400, True)])
def test_length_just_past_the_rule(kind, length, ok):
    if ok:
        devices.check_size(kind, 2000, length, 1)
    else:
        with pytest.raises(ValueError, match="under the rule minimum"):
            devices.check_size(kind, 2000, length, 1)


@pytest.mark.parametrize("width, fingers, message", [(10000, 3, "does not split"), (10000, 0, "1 or more"),
                                                     (590, 2, "no room for a contact"), (10002, 1, "does not split")])
def test_bad_sizes_fail(width, fingers, message):
    with pytest.raises(ValueError, match=message):
        devices.check_size("nmos", width, 600, fingers)


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="unknown device kind"):
        devices.mos("nfet", 1000, 600, 1)


@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_fingers_and_columns(fingers):
    drawn = devices.mos("nmos", 2000 * fingers, 600, fingers)
    channel = drawn.art.region(tech.ACTIV) & drawn.art.region(tech.GATPOLY)
    assert channel.count() == fingers
    assert channel.area() == fingers * 2000 * 600
    assert len(drawn.drain_strips) == (fingers + 1) // 2
    assert drawn.activ.width() == 2 * devices.OUTER_SD + fingers * 600 + (fingers - 1) * devices.INNER_SD


def test_pmos_gets_its_implant_and_nmos_none():
    assert not devices.mos("pmos", 2000, 500, 1).art.region(tech.PSD).is_empty()
    assert devices.mos("nmos", 2000, 600, 1).art.region(tech.PSD).is_empty()


# ============================================================================
# Wells and stacks
# ============================================================================

def placed(kind, high):
    model = "nmos" if kind == "tub" else "pmos"
    return wells.place_device("M1", devices.mos(model, 10000, 600, 2), kind, "S", "D", high)


@pytest.mark.parametrize("left, right, gap", [
    (("tub", False), ("tub", False), tech.NBL_C),
    (("tub", False), ("tub", True), tech.NBL_C + wells.BLOCK_WIDTH),
    (("nwell", True), ("nwell", True), tech.NBL_C + 2 * wells.BLOCK_WIDTH),
])
def test_well_gap_in_both_orders(left, right, gap):
    one, other = placed(*left), placed(*right)
    assert stack.well_gap(one, other) == gap
    assert stack.well_gap(other, one) == gap


def test_broken_chain_fails():
    parts = [device("N1", "sg13_hv_nmos", "a", "G1", "SNK", "SNK"), device("N2", "sg13_hv_nmos", "EL", "G2", "b", "b")]
    with pytest.raises(stack.StackError, match="not on N1's drain a"):
        stack.draw(parts, stack.SupplyPlan([3.0, 6.0]), "GND")


def test_neighbours_with_exits_apart_fail():
    parts = [device("N1", "sg13_hv_nmos", "a", "G1", "SNK", "SNK", w=40.0, fingers=2),
             device("N2", "sg13_hv_nmos", "EL", "G2", "a", "a", w=4.0, fingers=2)]
    with pytest.raises(stack.StackError, match="exits at different heights"):
        stack.draw(parts, stack.SupplyPlan([3.0, 6.0]), "GND")


def test_bulk_off_source_fails():
    with pytest.raises(stack.StackError, match="must be tied to its source"):
        stack.draw([device("N1", "sg13_hv_nmos", "D", "G", "S", "GND")], stack.SupplyPlan([3.0]), "GND")


def test_plan_of_wrong_length_fails():
    with pytest.raises(stack.StackError, match="gives 2 levels for 1 devices"):
        stack.draw([device("N1", "sg13_hv_nmos", "D", "G", "S", "S")], stack.SupplyPlan([3.0, 6.0]), "GND")


def test_thin_oxide_model_fails():
    with pytest.raises(stack.StackError, match="not an hv MOS"):
        stack.draw([device("N1", "sg13_lv_nmos", "D", "G", "S", "S", l=0.13)], stack.SupplyPlan([1.2]), "GND")


def test_only_high_levels_get_the_block_ring():
    parts = [device(f"N{n}", "sg13_hv_nmos", f"x{n}", f"G{n}", f"x{n - 1}", f"x{n - 1}") for n in (1, 2)]
    low = stack.draw(parts, stack.SupplyPlan([3.0, 6.0]), "GND")
    high = stack.draw(parts, stack.SupplyPlan([3.0, 12.0]), "GND")
    assert low.region(tech.PWELL_BLOCK).is_empty()
    assert not high.region(tech.PWELL_BLOCK).is_empty()
    assert high.region(tech.PWELL_BLOCK).bbox().left > high.devices["N1"].right


def test_every_device_has_its_own_tub():
    parts = [device(f"N{n}", "sg13_hv_nmos", f"x{n}", f"G{n}", f"x{n - 1}", f"x{n - 1}") for n in (1, 2, 3)]
    art = stack.draw(parts, stack.SupplyPlan([3.0, 6.0, 9.0]), "GND")
    buried = art.region(tech.NBULAY).merged()
    assert buried.count() == 3
    for name, box in art.devices.items():
        assert buried.interacting(db.Region(box)).count() == 1, name


def test_off_grid_shape_is_refused(tmp_path):
    art = stack.draw([device("N1", "sg13_hv_nmos", "D", "G", "S", "S")], stack.SupplyPlan([3.0]), "GND")
    art.box(tech.METAL2, 0, 0, 1002, 1000)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        views.write_gds(art, "bad", tmp_path / "bad.gds")


# ============================================================================
# Block descriptions
# ============================================================================

def subcircuit(names, ports=("D", "G", "S", "GND")):
    parts = [device(name, "sg13_hv_nmos", "D", "G", "S", "S") for name in names]
    return types.SimpleNamespace(ports=ports, instances=parts)


def test_description_and_schematic_must_agree():
    description = block.Block("cell", ["M1"], stack.SupplyPlan([3.0]))
    with pytest.raises(block.BlockError, match="missing M1, not described M2"):
        block.instances(description, subcircuit(["M2"]), "cell.spice")
    with pytest.raises(block.BlockError, match="no port GND"):
        block.instances(description, subcircuit(["M1"], ("D", "G", "S")), "cell.spice")


def test_description_files(tmp_path):
    with pytest.raises(block.BlockError, match="no such block description"):
        block.load(tmp_path / "none.py")
    (tmp_path / "empty.py").write_text("X = 1\n")
    with pytest.raises(block.BlockError, match="defines no BLOCK"):
        block.load(tmp_path / "empty.py")
    (tmp_path / "other.py").write_text(
        "from genstack.block import Block\nfrom genstack.stack import SupplyPlan\n"
        "BLOCK = Block(cell='stack_n4', devices=['N1'], plan=SupplyPlan([3.0]))\n")
    with pytest.raises(block.BlockError, match="describes stack_n4, not other"):
        block.load(tmp_path / "other.py")


def test_every_cell_builds_with_closed_rings(tmp_path):
    """From the schematics through xschem to GDS, then the ring check on each cell."""
    netlists, layouts = tmp_path / "netlist", tmp_path / "gds"
    subprocess.run(["bash", str(ROOT / "xschem/netlist.sh"), "-o", str(netlists), *CELLS], check=True, capture_output=True)
    assert block.main([*CELLS, "--blocks", str(ROOT / "blocks"), "--netlists", str(netlists), "--out", str(layouts)]) == 0
    counts = {}
    for cell in CELLS:
        findings = rings.check(layouts / f"{cell}.gds", cell, layouts / f"{cell}.rings.json")
        assert all(finding.passed for finding in findings), [finding.reason for finding in findings if not finding.passed]
        counts[cell] = len(findings)
    assert counts == {"nmos_tub": 3, "pmos_well": 2, "guard_nmos": 2, "stack_n4": 9, "stack_p4": 5}


def test_missing_netlist_stops_the_build(tmp_path):
    code = block.main(["stack_n4", "--blocks", str(ROOT / "blocks"), "--netlists", str(tmp_path), "--out", str(tmp_path)])
    assert code == 1
    assert not (tmp_path / "stack_n4.gds").exists()


def test_command_line_usage():
    result = subprocess.run([sys.executable, "-m", "genstack"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2 and "usage" in result.stderr
