# ----------------------------------------------------------------------------
# test_compose.py    composed blocks, routing primitives and placed cells
# ----------------------------------------------------------------------------

import dataclasses
import io
import json
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from genstack import block, tech
from genstack.block import BlockError, Library, Net
from genstack.checks.kitlvs import write_kit_netlist
from genstack.checks.rings import check_folder
from genstack.netlist import Call, NetlistError, read_subckt
from genstack.route import SIDES, Art, Port, capacity_ma, cuts_for, via_array, width_for

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "compose"
LIBRARY  = CASES / "library"
BLOCKS   = ROOT / "blocks"
BUILD    = ROOT / "build"
PAIR     = CASES / "pair.spice"
TWIN     = CASES / "twin.spice"
CALLS    = CASES / "calls.spice"
STRAP_MA = 3.5      # mA on the electrode and supply nets of the leg


def pair(**changes):
    return dataclasses.replace(block.load(CASES / "pair.py"), **changes)


def twin(**changes):
    return dataclasses.replace(block.load(CASES / "twin.py"), **changes)


def with_nets(description, **nets):
    return dataclasses.replace(description, nets={**description.nets, **nets})


def build_pair(description):
    return block.compose(description, PAIR, None)


def build_twin(description, library=LIBRARY):
    return block.compose(description, TWIN, Library(library, LIBRARY))


def fails(build, description, message):
    with pytest.raises(BlockError) as caught:
        build(description)
    assert message in str(caught.value)
    return str(caught.value)


# ============================================================================
# The good cases
# ============================================================================

def test_pair_builds_with_every_port_on_its_side():
    art = build_pair(pair())
    assert {name: port.side for name, port in art.ports.items()} == {"OUT": "E", "G1": "N", "G2": "N", "GND": "W"}
    assert sorted(ring.name for ring in art.rings) == ["M1.ring", "M1.tie", "M2.ring", "M2.tie", "guard"]


def test_twin_places_its_cells_as_instances():
    art = build_twin(twin())
    assert [(one.name, one.cell) for one in art.instances] == [("U1", "unit"), ("U2", "unit")]
    assert art.region(tech.GATPOLY).is_empty()
    nets = {ring.name: ring.net for ring in art.rings}
    assert nets["U1/M1.tie"] == "A" and nets["U1/M1.ring"] == "MID" and nets["U2/M1.tie"] == "MID"
    assert sorted(art.ports) == ["A", "B", "G1", "G2", "GND"]


# ============================================================================
# Nets of the description against the schematic
# ============================================================================

def test_open_net_names_the_port():
    description = with_nets(pair(), MID=Net(("M1.d",), 1.0))
    fails(build_pair, description, "pair: net MID is left open at port M2.s")


def test_side_port_with_nowhere_to_go_is_open():
    description = pair(rows=[["M1"], ["M2"]], channels=[["G1"]])
    fails(build_pair, description, "pair: net MID is left open at port M1.d: no track of MID in the channel below it")


def test_port_named_twice():
    description = with_nets(pair(), G2=Net(("M2.g", "M1.g"), 1.0, pin="N"))
    fails(build_pair, description, "pair: port M1.g is named twice, on net G1 and on net G2")


def test_net_the_schematic_puts_elsewhere():
    description = with_nets(pair(), OUT=Net(("M2.d", "M2.s"), 1.0, pin="E"))
    fails(build_pair, description, f"pair: net OUT names port M2.s, which {PAIR} puts on MID")


def test_port_the_instance_does_not_have():
    description = with_nets(pair(), OUT=Net(("M2.x",), 1.0, pin="E"))
    fails(build_pair, description, "pair: net OUT names port M2.x, which M2 does not have")


def test_port_of_the_cell_without_a_net():
    nets = {name: net for name, net in pair().nets.items() if name != "OUT"}
    description = pair(nets=nets)
    fails(build_pair, description, "pair: net OUT is left open at port M2.d")


# ============================================================================
# Placement
# ============================================================================

def test_placed_name_not_in_the_schematic():
    fails(build_pair, pair(rows=[["M1", "M2", "M9"]]), f"pair: M9 is placed but {PAIR} has no instance M9")


def test_instance_not_placed():
    fails(build_pair, pair(rows=[["M1"]]), f"pair: M2 of {PAIR} not placed")


def test_name_placed_twice():
    fails(build_pair, pair(rows=[["M1", "M2", "M1:MY"]]), "pair: M1 is placed twice")


@pytest.mark.parametrize("text, x", [("M1:R0@0.01", 10), ("M1:MY@-2.5", -2500), ("M1", None)])
def test_position_on_the_grid(text, x):
    assert block.parse_item(pair(), text, 0).x == x


@pytest.mark.parametrize("text, message", [
    ("M1:R0@0.015", "pair: M1 at x = 0.015 um is off the 10 nm placement grid"),
    ("M1:R90", "pair: M1 has orientation R90, not one of R0, R180, MX, MY"),
    ("M1:R0@", "pair: cannot read the placement 'M1:R0@'"),
    ("1M", "pair: cannot read the placement '1M'"),
])
def test_bad_placement(text, message):
    with pytest.raises(BlockError, match=re.escape(message)):
        block.parse_item(pair(), text, 0)


@pytest.mark.parametrize("second, overlap", [("9.22", None), ("9.21", "0.01 x 18.44 um"), ("5", "4.22 x 18.44 um")])
def test_placed_cells_overlap(second, overlap):
    description = twin(rows=[["U1:R0@0", f"U2:R0@{second}"]])
    if overlap is None:
        assert [one.name for one in build_twin(description).instances] == ["U1", "U2"]
    else:
        fails(build_twin, description, f"twin: U1 overlaps U2 by {overlap}")


def test_row_without_a_channel_is_not_an_overlap():
    message = fails(build_pair, pair(rows=[["M1"], ["M2"]], channels=()), "pair:")
    assert "overlaps" not in message


# ============================================================================
# Current
# ============================================================================

def test_stated_width_under_the_peak():
    description = with_nets(pair(), G1=Net(("M1.g",), 1.0, pin="N", width=280))
    fails(build_pair, description, "pair: net G1: a strap of 0.28 um on Metal2 carries 0.6 mA, "
                                   "less than the 1 mA peak, from port M1.g")


@pytest.mark.parametrize("width, ok", [(1750, True), (1740, False)])
def test_stated_width_against_the_current(width, ok):
    description = with_nets(pair(), G1=Net(("M1.g",), STRAP_MA, width=width))
    if ok:
        assert block.net_width(description, "G1", tech.METAL3) == width
    else:
        with pytest.raises(BlockError, match="carries 3.48 mA, less than the 3.5 mA peak, from port M1.g"):
            block.net_width(description, "G1", tech.METAL3)


def test_strap_width_for_one_milliampere():
    assert block.net_width(pair(), "G1", tech.METAL2) == 700


def test_stated_width_short_of_vias_says_so():
    description = with_nets(pair(), G1=Net(("M1.g",), 0.4, pin="N", width=280))
    message = fails(build_pair, description, "pair: net G1")
    assert re.search("via", message, re.IGNORECASE)


def test_gate_exit_narrower_than_the_peak():
    description = with_nets(pair(), G1=Net(("M1.g",), STRAP_MA, pin="N"))
    fails(build_pair, description, "pair: net G1: port M1.g is 1 um wide on Metal2, 2 mA against the net's 3.5 mA peak")


@pytest.mark.parametrize("peak, ok", [(2.0, True), (2.01, False)])
def test_exit_at_its_capacity(peak, ok):
    description = with_nets(pair(), G1=Net(("M1.g",), peak, pin="N"))
    exit_port = Port(tech.METAL2, db.Box(0, 0, 1000, 500), "N")
    if ok:
        block.check_port(description, "M1.g", "G1", exit_port, 1000)
    else:
        with pytest.raises(BlockError, match="port M1.g is 1 um wide on Metal2, 2 mA against the net's 2.01 mA peak"):
            block.check_port(description, "M1.g", "G1", exit_port, 1000)


# ============================================================================
# Library cells
# ============================================================================

def test_missing_library_cell(tmp_path):
    message = fails(lambda description: build_twin(description, tmp_path), twin(),
                    "twin: U1 places unit, which is not a cell of the library")
    assert str(tmp_path / "unit.py") in message


def test_cell_copy_with_other_ports_than_the_library(tmp_path):
    text = TWIN.read_text().replace(" GND unit", " unit").replace(".subckt unit D G S GND", ".subckt unit D G S")
    (tmp_path / "twin.spice").write_text(text)
    with pytest.raises(BlockError, match="twin: U1 has 3 nets, unit has 4 ports"):
        block.compose(twin(), tmp_path / "twin.spice", Library(LIBRARY, LIBRARY))


# ============================================================================
# Routing primitives
# ============================================================================

@pytest.mark.parametrize("layer, width, capacity", [
    (tech.METAL1, 160, 0.36), (tech.METAL1, 360, 0.36), (tech.METAL1, 370, 0.37), (tech.METAL1, 3500, 3.5),
    (tech.METAL2, 200, 0.6), (tech.METAL2, 300, 0.6), (tech.METAL2, 310, 0.62), (tech.METAL2, 1750, 3.5),
    (tech.METAL3, 300, 0.6), (tech.METAL3, 310, 0.62),
])
def test_capacity(layer, width, capacity):
    assert capacity_ma(layer, width) == pytest.approx(capacity, abs=1e-9)


@pytest.mark.parametrize("layer, peak, width", [
    (tech.METAL1, 0.36, 160), (tech.METAL1, 0.361, 370), (tech.METAL1, 3.5, 3500),
    (tech.METAL2, 0.6, 200), (tech.METAL2, 0.601, 310), (tech.METAL2, 0.62, 310), (tech.METAL2, 0.621, 320),
    (tech.METAL3, 3.5, 1750), (tech.METAL3, 3.501, 1760),
])
def test_width_for(layer, peak, width):
    assert width_for(layer, peak) == width


@pytest.mark.parametrize("cut, peak, count", [
    (tech.VIA2, 0.0, 1), (tech.VIA2, 0.4, 1), (tech.VIA2, 0.401, 2), (tech.VIA2, 3.6, 9), (tech.VIA2, 3.601, 10),
    (tech.CONT, 0.3, 1), (tech.CONT, 0.301, 2),
])
def test_cuts_for(cut, peak, count):
    assert cuts_for(cut, peak) == count


TURNS = {
    "R0":   {"N": "N", "S": "S", "E": "E", "W": "W"},
    "R180": {"N": "S", "S": "N", "E": "W", "W": "E"},
    "MX":   {"N": "S", "S": "N", "E": "E", "W": "W"},
    "MY":   {"N": "N", "S": "S", "E": "W", "W": "E"},
}
BOXES = {"R0": (100, 200, 300, 500), "R180": (-300, -500, -100, -200), "MX": (100, -500, 300, -200),
         "MY": (-300, 200, -100, 500)}


@pytest.mark.parametrize("orient", sorted(TURNS))
@pytest.mark.parametrize("side", sorted(SIDES))
def test_port_turns_with_its_cell(orient, side):
    turned = Port(tech.METAL2, db.Box(100, 200, 300, 500), side).transformed(db.Trans(block.ORIENTS[orient]))
    assert turned.side == TURNS[orient][side]
    assert turned.box == db.Box(*BOXES[orient])
    assert turned.layer == tech.METAL2


def test_port_inside_a_cell_keeps_no_side():
    assert Port(tech.METAL1, db.Box(0, 0, 10, 10)).transformed(db.Trans(db.Trans.R180, 5, 5)).side is None


@pytest.mark.parametrize("gap, drawn", [(290, 1), (280, 0)])
def test_via_array_keeps_clear_of_earlier_cuts(gap, drawn):
    art = Art()
    art.box(tech.VIA2, 240 + gap, 50, 430 + gap, 240)
    assert via_array(art, tech.VIA2, db.Box(0, 0, 290, 290)) == drawn
    assert art.region(tech.VIA2).count() == 1 + drawn


def test_via_array_drawn_twice_adds_nothing():
    art = Art()
    box = db.Box(0, 0, 1750, 1750)
    first = via_array(art, tech.VIA2, box)
    assert via_array(art, tech.VIA2, box) == first == 16
    assert art.region(tech.VIA2).count() == 16


# ============================================================================
# Subcircuit calls in the netlist
# ============================================================================

def test_call_reads_its_nets():
    subcircuit = read_subckt(CALLS, "good")
    assert subcircuit.calls == (Call("U1", "unit", ("A", "G", "B", "GND"), 10),)
    assert subcircuit.instances == ()


def test_call_of_an_undefined_cell():
    with pytest.raises(NetlistError, match=r"line 14: unsupported instance 'U1' \(model 'nowhere'\)"):
        read_subckt(CALLS, "undefined")


@pytest.mark.parametrize("cell, count", [("short", 3), ("long", 5)])
def test_call_with_the_wrong_net_count(cell, count):
    with pytest.raises(NetlistError, match=f"U1 has {count} nets, .subckt unit has 4 ports"):
        read_subckt(CALLS, cell)


# ============================================================================
# Kit netlist of a composed block
# ============================================================================

def built(*paths):
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing, run `make netlist gds` first")


def test_kit_netlist_writes_the_cells_first(tmp_path):
    source = BUILD / "netlist" / "leg.spice"
    built(source)
    write_kit_netlist(source, "leg", tmp_path / "leg.kit.spice")
    lines = (tmp_path / "leg.kit.spice").read_text().splitlines()
    heads = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert heads == ["stack_p4", "stack_n4", "adapt", "leg"]
    calls = [line for line in lines[lines.index(".subckt leg VCC T1 T2 T3 GP1 GN1 EL SNK GND"):] if line.startswith("X")]
    assert calls == ["XP VCC GP1 T3 CP B P12 P23 P34 EL GND stack_p4",
                     "XN SNK GN1 T1 CN B N12 N23 N34 EL GND stack_n4",
                     "XA EL T1 T2 T3 P23 B CN CP P34 GND adapt"]
    assert lines[-2:] == [".ends leg", ".end"]


def test_kit_netlist_writes_a_cell_placed_twice_once(tmp_path):
    write_kit_netlist(TWIN, "twin", tmp_path / "twin.kit.spice")
    lines = (tmp_path / "twin.kit.spice").read_text().splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt unit D G S GND", ".subckt twin A B G1 G2 GND"]
    assert [line for line in lines if line.startswith("X")] == ["XU1 MID G1 A GND unit", "XU2 B G2 MID GND unit"]


# ============================================================================
# Rings of the leg held to their list by net identity
# ============================================================================

def ring_run(folder, nets):
    gds, sidecar = BUILD / "gds" / "leg.gds", BUILD / "gds" / "leg.rings.json"
    built(gds, sidecar)
    shutil.copy(gds, folder)
    data = json.loads(sidecar.read_text())
    for ring in data["rings"]:
        ring["net"] = nets.get(ring["name"], ring["net"])
    (folder / sidecar.name).write_text(json.dumps(data))
    out = io.StringIO()
    return check_folder(folder, out), out.getvalue()


@pytest.mark.parametrize("nets, line", [
    ({"A/R2.tie": "A/R99"}, "ring leg/A/R99 BROKEN: rings listed on A/R12 and on A/R99 are drawn on one net"),
    ({"A/R2.tie": "A/R23"}, "ring leg/A/R23 BROKEN: rings listed on A/R23 lie on 2 drawn nets"),
    ({"A/R1.ring": "T3"}, "ring leg/A/R1.ring BROKEN: drawn on net ?, listed on T3"),
])
def test_ring_listed_on_the_wrong_net(tmp_path, nets, line):
    code, out = ring_run(tmp_path, nets)
    assert code == 1
    assert any(text.startswith(line) for text in out.splitlines()), out


def test_ring_net_names_compare_without_case(tmp_path):
    code, out = ring_run(tmp_path, {"A/R1.ring": "a/r12"})
    assert code == 0, out


# ============================================================================
# The built adapt and leg
# ============================================================================

@pytest.fixture(scope="module")
def arts():
    netlists = BUILD / "netlist"
    built(*(netlists / f"{cell}.spice" for cell in ("stack_n4", "stack_p4", "adapt", "leg")))
    library = Library(BLOCKS, netlists)
    leg = block.draw(block.load(BLOCKS / "leg.py"), netlists / "leg.spice", library)
    return {"leg": leg, "adapt": library.drawn["adapt"][0]}


@pytest.mark.parametrize("cell", ["adapt", "leg"])
def test_every_port_has_a_pin_with_a_side(arts, cell):
    ports = read_subckt(BUILD / "netlist" / f"{cell}.spice", cell).ports
    art = arts[cell]
    assert [port for port in ports if port not in art.ports or art.ports[port].side not in SIDES] == []


def test_every_pin_reaches_its_edge(arts):
    short = []
    for cell, art in arts.items():
        edge = art.region(tech.BOUNDARY).bbox()
        reach = {"N": ("top", edge.top), "S": ("bottom", edge.bottom), "E": ("right", edge.right), "W": ("left", edge.left)}
        for name, port in art.ports.items():
            attribute, value = reach[port.side]
            if getattr(port.box, attribute) != value:
                short.append(f"{cell}.{name}")
    assert short == []


@pytest.mark.parametrize("net", ["EL", "VCC", "SNK"])
def test_leg_power_straps_are_wide_enough(arts, net):
    art = arts["leg"]
    pin = art.ports[net]
    strap = art.region(pin.layer).merged().interacting(db.Region(pin.box))
    assert strap.count() == 1
    assert strap.width_check(width_for(tech.METAL2, STRAP_MA)).is_empty()
    assert (pin.box.height() if pin.side in ("E", "W") else pin.box.width()) >= 1750


def test_leg_electrode_spine_is_wide_enough(arts):
    art = arts["leg"]
    straps = art.region(tech.METAL2).merged().interacting(db.Region(art.ports["EL"].box))
    spine = art.region(tech.METAL3).merged().interacting(straps)
    assert spine.count() == 1
    assert spine.bbox().width() >= 1750
    assert spine.width_check(1750).is_empty()
    assert art.region(tech.METAL2).merged().interacting(spine).width_check(1750).is_empty()


def test_leg_places_its_cells_as_instances(arts):
    art = arts["leg"]
    assert sorted((one.name, one.cell) for one in art.instances) == [("A", "adapt"), ("N", "stack_n4"), ("P", "stack_p4")]
    assert art.region(tech.GATPOLY).is_empty()
