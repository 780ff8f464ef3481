# ----------------------------------------------------------------------------
# test_junctions.py    well junctions placed into simulation netlists
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from genstack import junctions, netlist
from genstack.devices import hv_nmos, hv_pmos
from genstack.wells import place_device

ROOT = Path(__file__).resolve().parents[1]

CELL = """* two cells
.subckt pair A B GND
XM1 A G1 S S sg13_hv_nmos w=10u l=0.6u ng=1 m=1
XM2 B G2 A A sg13_hv_pmos w=10u l=0.5u ng=1 m=1
.ends
.subckt top A B GND
X1 A B GND pair
.ends
"""

FRAGMENT = """* pair_wells from a drawing
.subckt pair_wells A B GND
Xtub1 S A GND isolbox l=10u w=7u xd=0u
.ends pair_wells
"""


def write(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ============================================================================
# Planned wells
# ============================================================================

def test_planned_wells_match_the_drawn_wells(tmp_path):
    path = write(tmp_path, CELL)
    text = junctions.planned(netlist.read_subckt(path, "pair"), high={"B"})
    tub = place_device("M1", hv_nmos(10000, 600, 1), "tub", "S", "A").well
    well = place_device("M2", hv_pmos(10000, 500, 1), "nwell", "A", "B", True).well
    assert f"XM1 S A GND isolbox l={tub.width() / 1000:.4f}u w={tub.height() / 1000:.4f}u xd=0.000u" in text
    assert f"XM2 A GND ddnwpsub l={well.width() / 1000:.4f}u w={well.height() / 1000:.4f}u xd=0.000u" in text


def test_planned_block_ring_only_on_high_nets(tmp_path):
    path = write(tmp_path, CELL)
    text = junctions.planned(netlist.read_subckt(path, "pair"), high={"A"})
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["XM1"].endswith("xd=1.200u")
    assert lines["XM2"].endswith("xd=1.200u")
    text = junctions.planned(netlist.read_subckt(path, "pair"), high=set())
    assert "xd=1.200u" not in text


def test_planned_refuses_bulk_off_source(tmp_path):
    path = write(tmp_path, CELL.replace("XM1 A G1 S S", "XM1 A G1 S GND"))
    with pytest.raises(junctions.JunctionError, match="bulk off its source"):
        junctions.planned(netlist.read_subckt(path, "pair"))


def test_planned_needs_a_gnd_port(tmp_path):
    path = write(tmp_path, CELL.replace(".subckt pair A B GND", ".subckt pair A B VSS"))
    with pytest.raises(junctions.JunctionError, match="no GND port"):
        junctions.planned(netlist.read_subckt(path, "pair"))


# ============================================================================
# Insertion
# ============================================================================

def test_lines_go_inside_their_cell():
    text = junctions.insert(CELL, {"pair": FRAGMENT})
    lines = text.splitlines()
    inside = lines[lines.index(".subckt pair A B GND"):lines.index(".subckt top A B GND")]
    assert "Xtub1_well S A GND isolbox l=10u w=7u xd=0u" in inside
    assert inside[-1] == ".ends"
    assert text.count("isolbox") == 1


def test_missing_cell_fails():
    with pytest.raises(junctions.JunctionError, match="no .subckt other"):
        junctions.insert(CELL, {"other": FRAGMENT.replace("pair_wells", "other_wells")})


def test_cell_defined_twice_fails():
    with pytest.raises(junctions.JunctionError, match="defined twice"):
        junctions.insert(CELL + CELL, {"pair": FRAGMENT})


@pytest.mark.parametrize("fragment", [
    FRAGMENT.replace("Xtub1", "Rtub1"),
    FRAGMENT.replace(".subckt pair_wells", ".subckt other_wells"),
    FRAGMENT.replace(".ends pair_wells\n", ""),
    "",
])
def test_garbled_fragment_fails(fragment):
    with pytest.raises(junctions.JunctionError):
        junctions.insert(CELL, {"pair": fragment})


# ============================================================================
# Command line
# ============================================================================

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "genstack", "junctions", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_writes_the_netlist(tmp_path):
    path = write(tmp_path, CELL)
    fragment = write(tmp_path, FRAGMENT, "pair.wells.spice")
    out = tmp_path / "sim" / "top.spice"
    result = run(path, "top", "--drawn", fragment, "--out", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("* top: simulation netlist with well junctions")
    assert "Xtub1_well" in text


def test_command_fails_on_missing_top(tmp_path):
    path = write(tmp_path, CELL)
    result = run(path, "nokit", "--planned", "pair", "--out", tmp_path / "x.spice")
    assert result.returncode == 1
    assert "no .subckt nokit" in result.stderr


def test_command_fails_on_missing_netlist(tmp_path):
    result = run(tmp_path / "none.spice", "top", "--out", tmp_path / "x.spice")
    assert result.returncode == 1
    assert "error:" in result.stderr
