# ----------------------------------------------------------------------------
# test_tapgen.py    narrow fingers, stacked rows and the tap generator
# ----------------------------------------------------------------------------

import dataclasses
import io
from pathlib import Path

import klayout.db as db
import pytest

from genstack import block, devices, junctions, tech, views, wells
from genstack.block import BlockError
from genstack.checks import rings
from genstack.checks import wells as well_check
from genstack.netlist import NetlistError, read_subckt

ROOT     = Path(__file__).resolve().parents[1]
BUILD    = ROOT / "build"
PAIR     = ROOT / "tests" / "cases" / "compose" / "pair.spice"
DECAPS   = {"C0": ("T1", "GND"), "C1": ("T2", "T1"), "C2": ("T3", "T2"), "C3": ("VCC", "T3"), "CV": ("VL", "GND")}
BLOCKED  = {"P4", "C3", "F3N", "L/R7", "L/R8"}      # wells and tub rings on nets above 9.9 V
OUTPUTS  = {"VCC", "VDDH", "T1", "T2", "T3", "VL"}


def tapgen(**changes):
    return dataclasses.replace(block.load(ROOT / "blocks" / "tapgen.py"), **changes)


def source():
    path = BUILD / "netlist" / "tapgen.spice"
    if not path.is_file():
        pytest.fail(f"{path} missing, run `make netlist` first")
    return path


def item(name, kind, left, bottom, high=False):
    model = "nmos" if kind == "tub" else "pmos"
    placed = wells.place_device(name, wells.device(model, 2000, 2000, 1), kind, "S", "D", high)
    one = block.Item(name, 0, "R0", None, device=placed, outline=placed.outline, ports={}, trans=db.Trans())
    block.shift(one, db.Vector(left - one.outline.left, bottom - one.outline.bottom))
    return one


# ============================================================================
# Narrow fingers
# ============================================================================

@pytest.mark.parametrize("finger, lift", [(2340, 0), (2335, 5), (2000, 340), (1000, 1340), (500, 1840)])
def test_lift_leaves_the_narrow_exit(finger, lift):
    assert wells.exit_lift(finger) == lift


@pytest.mark.parametrize("finger", [500, 1000, 2000, 2340])
def test_narrow_exits_line_up_with_the_least_unlifted(finger):
    placed = wells.place_device("M1", wells.device("pmos", finger, 1000, 1), "nwell", "S", "D")
    assert (placed.source.bottom, placed.source.height()) == (wells.PLATE_FLOOR, wells.NARROW_EXIT)
    assert (placed.drain.bottom, placed.drain.height()) == (wells.PLATE_FLOOR, wells.NARROW_EXIT)


def test_lift_keeps_the_channel():
    flat, lifted = devices.mos("nmos", 500, 4000, 1), devices.mos("nmos", 500, 4000, 1, lift=1840)
    channel = lifted.art.region(tech.ACTIV) & lifted.art.region(tech.GATPOLY)
    assert lifted.activ == flat.activ and channel.area() == 500 * 4000
    assert lifted.gate_bar.bottom - flat.gate_bar.bottom == 1840
    assert all(strip.top - flat_strip.top == 1840 for strip, flat_strip in zip(lifted.drain_strips, flat.drain_strips))


def test_wide_finger_is_drawn_without_lift():
    placed, plain = wells.device("pmos", 20000, 500, 2), devices.mos("pmos", 20000, 500, 2)
    assert placed.lift == 0
    assert all((placed.art.region(layer) ^ plain.art.region(layer)).is_empty() for layer in plain.art.regions)


@pytest.mark.parametrize("lift", [-5, 3])
def test_lift_off_the_grid_or_negative_fails(lift):
    with pytest.raises(ValueError, match=f"lift of {lift} nm is negative or off the 5 nm grid"):
        devices.mos("nmos", 500, 4000, 1, lift=lift)


def test_finger_too_narrow_without_lift_still_fails():
    with pytest.raises(ValueError, match="finger width 1000 nm is too narrow for the Metal2 exits"):
        wells.place_device("M1", devices.mos("pmos", 1000, 1000, 1), "nwell", "S", "D")


def test_planned_junctions_take_the_lifted_devices():
    text = junctions.planned(read_subckt(source(), "tapgen"), high=("VCC",))
    assert "XVP VL GND ddnwpsub" in text and "XF3N T3 VCC GND isolbox" in text


# ============================================================================
# Rows one above the other
# ============================================================================

def test_row_on_a_narrow_channel_rises_to_the_well_gap():
    lower, upper = item("M1", "tub", 0, 0), item("M2", "nwell", 0, 0)
    block.shift(upper, db.Vector(0, lower.outline.top - upper.outline.bottom + 300))
    assert block.row_rise([lower], [upper]) == block.row_gap(lower, upper) - 300


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_row_rises_for_the_worst_device_below(order):
    low = item("M1", "tub", 0, 0)
    high = item("M2", "nwell", low.outline.right + 6000, 0, high=True)
    upper = item("M3", "nwell", 0, max(low.outline.top, high.outline.top))
    upper.outline = db.Box(0, upper.outline.bottom, high.outline.right, upper.outline.top)
    each = [block.row_rise([one], [upper]) for one in (low, high)]
    assert each[0] != each[1]
    assert block.row_rise([(low, high)[index] for index in order], [upper]) == max(each)


@pytest.mark.parametrize("apart, rises", [(0, False), (5, True)])
def test_device_just_clear_beside_the_row_below(apart, rises):
    lower = item("M1", "tub", 0, 0)
    upper = item("M2", "tub", 0, lower.outline.top)
    gap = block.row_gap(lower, upper)
    block.shift(upper, db.Vector(lower.outline.right + gap - apart - upper.outline.left, 0))
    assert (block.row_rise([lower], [upper]) > 0) == rises


def test_stacked_tubs_keep_the_buried_layer_space():
    description = dataclasses.replace(block.load(ROOT / "tests" / "cases" / "compose" / "pair.py"),
                                      rows=[["M1"], ["M2"]], channels=[["G1", "MID"], ["G2"]])
    art = block.compose(description, PAIR, None)
    lower, upper = sorted((polygon.bbox() for polygon in art.region(tech.NWELL).merged().each()),
                          key=lambda box: box.bottom)
    assert upper.bottom - lower.top == tech.NBL_C
    assert art.region(tech.NBULAY).merged().space_check(tech.NBL_C).is_empty()


# ============================================================================
# The built tap generator
# ============================================================================

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tapgen")
    art = block.draw(tapgen(), source())
    views.write_gds(art, "tapgen", folder / "tapgen.gds")
    return folder, art, read_subckt(source(), "tapgen")


def named_wells(folder, art):
    """Each device's well from the drawing, keyed by the instance it holds."""
    report = well_check.read(folder / "tapgen.gds", "tapgen")
    found = {}
    for well in report.wells:
        for device in well.devices:
            names = [name for name, box in art.devices.items() if box.contains(device.box.center())]
            assert len(names) == 1, device
            found[names[0]] = well
    return report, found


def test_tapgen_builds_with_its_pins_and_the_ladder_placed(built):
    _, art, subcircuit = built
    assert list(subcircuit.ports) == ["VCC", "VDDH", "T1", "T2", "T3", "VL", "GND"]
    assert {name: port.side for name, port in art.ports.items()} == {**{net: "E" for net in OUTPUTS}, "GND": "W"}
    assert [(one.name, one.cell) for one in art.instances] == [("L", "ladder")]


def test_every_device_has_its_own_well_on_the_planned_net(built):
    folder, art, subcircuit = built
    report, found = named_wells(folder, art)
    lines, passed = well_check.judge(report)
    assert passed, lines
    assert all(len(well.devices) == 1 for well in found.values())
    expected, ids = {}, {}
    for instance in subcircuit.instances:
        well = found[instance.name]
        if instance.model == "sg13_hv_nmos":
            assert well.kind == "tub", instance.name
            pairs = [(instance.s, well.ties), (instance.d, well.ring_ties)]
        else:
            assert well.kind == "nwell", instance.name
            pairs = [(instance.s, well.ties)]
        for net, ties in pairs:
            assert net in tapgen().plan, (instance.name, net)
            tied = {tie.net_id for tie in ties}
            assert len(tied) == 1, (instance.name, net)
            expected.setdefault(net, set()).update(tied)
            ids.setdefault(tied.pop(), set()).add(net)
            if net in subcircuit.ports:
                assert {tie.net for tie in ties} == {net}, (instance.name, net)
    # one drawn net for each planned net, and no drawn net under two names
    assert all(len(drawn) == 1 for drawn in expected.values()), expected
    assert all(len(nets) == 1 for nets in ids.values()), ids


def test_decap_wells_sit_on_the_upper_level(built):
    folder, art, _ = built
    _, found = named_wells(folder, art)
    for name, (well_net, gate_net) in DECAPS.items():
        well = found[name]
        assert (well.kind, well.net, well.devices[0].gate) == ("nwell", well_net, gate_net), name
        assert tapgen().plan[well_net] > tapgen().plan[gate_net], name


def test_only_the_vcc_side_wells_carry_block_rings(built):
    folder, art, _ = built
    _, found = named_wells(folder, art)
    assert {name for name, well in found.items() if well.block > 0} == BLOCKED
    assert all(found[name].block >= wells.BLOCK_WIDTH for name in ("P4", "C3", "F3N"))


def test_tapgen_rings_close_and_match_their_list(built):
    folder, _, _ = built
    out = io.StringIO()
    assert rings.check_folder(folder, out) == 0, out.getvalue()


def test_plan_just_past_the_limit_adds_a_block_ring(tmp_path):
    plan = {**tapgen().plan, "Q3": 9.95}
    art = block.draw(tapgen(plan=plan), source())
    views.write_gds(art, "tapgen", tmp_path / "tapgen.gds")
    _, found = named_wells(tmp_path, art)
    assert {name for name, well in found.items() if well.block > 0} == BLOCKED | {"N3"}


def test_plan_without_a_well_net_fails():
    plan = {net: volts for net, volts in tapgen().plan.items() if net != "N2"}
    with pytest.raises(BlockError, match="tapgen: the supply plan gives no highest voltage for N2, the well net of P2"):
        block.draw(tapgen(plan=plan), source())


def test_description_without_a_net_fails():
    nets = {name: net for name, net in tapgen().nets.items() if name != "N2"}
    with pytest.raises(BlockError, match="tapgen: net N2 is left open at port P2.s"):
        block.draw(tapgen(nets=nets), source())


def test_schematic_with_a_device_more_fails(tmp_path):
    text = source().read_text().replace("XCV ", "XC9 GND VL GND GND sg13_hv_pmos w=2u l=2u ng=1 m=1\nXCV ", 1)
    path = tmp_path / "tapgen.spice"
    path.write_text(text)
    with pytest.raises(BlockError, match="tapgen: C9 of .* not placed"):
        block.draw(tapgen(), path)


def test_ladder_call_short_of_a_net_fails(tmp_path):
    text = source().read_text().replace("XL Q0 P1 Q1 P2 Q2 P3 Q3 P4 GND ladder", "XL Q0 P1 Q1 P2 Q2 P3 Q3 GND ladder", 1)
    assert "XL Q0 P1 Q1 P2 Q2 P3 Q3 GND ladder" in text
    path = tmp_path / "tapgen.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match="L has 8 nets, .subckt ladder has 9 ports"):
        block.draw(tapgen(), path)
