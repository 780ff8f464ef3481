# ----------------------------------------------------------------------------
# test_ladder.py    rppd in composed blocks, and the tap ladder
# ----------------------------------------------------------------------------

import dataclasses
import io
import shutil
from pathlib import Path

import pytest

from cases.resistors import write_resistor
from genstack import analog, block, stack, tech, views
from genstack.block import BlockError
from genstack.checks import rings, wells
from genstack.checks.kitlvs import write_kit_netlist
from genstack.netlist import NetlistError, read_subckt

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "ladder"
HALVES  = CASES / "halves.spice"
BUILD   = ROOT / "build"
LADDER  = ["R2", "R1", "R4", "R3", "R6", "R5", "R8", "R7"]    # the row from the left
BLOCKED = {"R7", "R8"}                                       # wells above 9.9 V


def halves(**changes):
    return dataclasses.replace(block.load(CASES / "halves.py"), **changes)


def halves_netlist(tmp_path, **lines):
    """halves.spice with some instance lines replaced, keyed by instance name."""
    text = []
    for line in HALVES.read_text().splitlines():
        name = line.split()[0][1:] if line.startswith("X") else None
        text.append(lines.get(name, line))
    path = tmp_path / "halves.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def build_halves(description=None, path=HALVES):
    return block.draw(description or halves(), path)


def fails(message, **kwargs):
    with pytest.raises(BlockError) as caught:
        build_halves(**kwargs)
    assert message in str(caught.value)


def one_resistor(tmp_path, parameters, nets="P M P"):
    path = tmp_path / "one.spice"
    path.write_text(f".subckt one P M\nXR1 {nets} rppd {parameters}\n.ends\n")
    return path


# ============================================================================
# Netlist reader
# ============================================================================

def test_reader_returns_the_resistors_apart_from_the_mos():
    subcircuit = read_subckt(HALVES, "halves")
    assert subcircuit.instances == ()
    first = subcircuit.resistors[0]
    assert (first.name, first.model, first.w, first.l, first.bends, first.space, first.m) == ("R1", "rppd", 0.5, 5.0, 0, 0.18, 1)
    assert (first.plus, first.minus, first.body, first.line) == ("C", "A", "C", 6)


def test_space_left_out_is_the_kit_default(tmp_path):
    resistor = read_subckt(one_resistor(tmp_path, "w=0.5u l=5u b=1"), "one").resistors[0]
    assert (resistor.space, resistor.bends, resistor.m) == (0.18, 1, 1)


def test_sizes_at_each_limit_pass(tmp_path):
    for parameters in ("w=0.5u l=0.5u ps=0.18u b=100", "w=1000u l=1000u ps=9.99u b=0"):
        assert read_subckt(one_resistor(tmp_path, parameters), "one").resistors[0].name == "R1"


@pytest.mark.parametrize("parameters, message", [
    ("w=0.495u l=5u", "w of R1 is 0.495 um, out of range 0.5 to 1000 um for rppd"),
    ("w=1000.005u l=5u", "w of R1 is 1000.005 um, out of range 0.5 to 1000 um for rppd"),
    ("w=0.5u l=0.495u", "l of R1 is 0.495 um, out of range 0.5 to 1000 um for rppd"),
    ("w=0.5u l=5u ps=0.175u", "ps of R1 is 0.175 um, out of range 0.18 to 9.99 um for rppd"),
    ("w=0.5u l=5u ps=9.995u", "ps of R1 is 9.995 um, out of range 0.18 to 9.99 um for rppd"),
    ("w=0.5u l=5u b=101", "b of R1 is 101, out of range 0 to 100 for rppd"),
    ("w=0.5u l=5u b=1.5", "b of R1 must be a whole number of 0 or more"),
    ("w=0.5u l=5u m=0", "m of R1 must be a whole number of 1 or more"),
    ("w=0.5u", "R1 has no l"),
    ("w=0.5u l=5x", "cannot read number 5x for l of R1"),
    ("w=0.5u l=5u nf=2", "unknown parameter 'nf' on R1"),
    ("w=0.5u l=5u b=1 b=2", "parameter 'b' given twice on R1"),
])
def test_sizes_and_parameters_past_the_kit_fail(tmp_path, parameters, message):
    path = one_resistor(tmp_path, parameters)
    with pytest.raises(NetlistError) as caught:
        read_subckt(path, "one")
    assert message in str(caught.value)
    assert caught.value.line == 2


@pytest.mark.parametrize("nets, message", [
    ("P M", "XR1 has 2 nets, an rppd needs 3 (plus minus body)"),
    ("P M P M", "XR1 has 4 nets, an rppd needs 3 (plus minus body)"),
])
def test_wrong_net_count_fails(tmp_path, nets, message):
    with pytest.raises(NetlistError, match=message.replace("(", r"\(").replace(")", r"\)")):
        read_subckt(one_resistor(tmp_path, "w=0.5u l=5u", nets), "one")


def test_plain_r_line_is_no_kit_rppd(tmp_path):
    path = tmp_path / "one.spice"
    path.write_text(".subckt one P M\nR1 P M P rppd w=0.5u l=5u\n.ends\n")
    with pytest.raises(NetlistError, match="'R1' is not a subcircuit instance"):
        read_subckt(path, "one")


def test_stripe_is_l_less_w_once_bent():
    assert analog.stripe_nm(0.5, 5.0, 0) == 5000
    assert analog.stripe_nm(0.5, 48.5, 19) == 48000
    assert analog.stripe_nm(1.0, 20.5, 1) == 19500


# ============================================================================
# Resistors in a composed block
# ============================================================================

def test_halves_tie_each_well_to_its_upper_end():
    art = build_halves()
    assert sorted((ring.name, ring.net, ring.kind) for ring in art.rings) == [
        ("R1.tie", "C", "ntap"), ("R2.tie", "B", "ntap"), ("guard", "GND", "ptap")]
    assert {name: port.side for name, port in art.ports.items()} == {"A": "N", "B": "N", "GND": "W"}


def test_only_a_well_above_the_limit_gets_a_block_ring():
    blocked = build_halves().region(tech.PWELL_BLOCK)
    assert blocked.count() == 1
    high = build_halves(halves(plan={"A": 0.0, "C": 10.0, "B": 12.0})).region(tech.PWELL_BLOCK)
    assert high.count() == 2
    low = build_halves(halves(plan={"A": 0.0, "C": 5.0, "B": 9.9})).region(tech.PWELL_BLOCK)
    assert low.is_empty()


@pytest.mark.parametrize("line, message", [
    pytest.param("XR1 C A GND rppd w=0.5u l=5u ps=0.18u b=0 m=1",
                 "halves: R1 has its body on GND, on neither of its ends C and A", id="body_on_no_end"),
    pytest.param("XR1 C A A rppd w=0.5u l=5u ps=0.18u b=0 m=1",
                 "halves: R1 has its body on A (0 V), below its other end C (6 V) in the supply plan",
                 id="body_on_the_lower_end"),
    pytest.param("XR2 B C B rppd w=0.5u l=5u ps=0.18u b=0 m=2", "halves: R2 has m=2", id="parallel_copies"),
    pytest.param("XR2 B C B rppd w=0.5u l=5u ps=0.18u b=2 m=1",
                 "halves: R2: rppd: 2 bends need a space of 400 nm or more, not 180 nm",
                 id="size_the_generator_cannot_draw"),
    pytest.param("XR2 B C B rppd w=0.502u l=5u ps=0.18u b=0 m=1",
                 "halves: R2: rppd: w of 0.502 um is off the 5 nm grid", id="size_off_the_grid"),
])
def test_bad_resistor_line_fails(tmp_path, line, message):
    path = halves_netlist(tmp_path, **{line.split()[0][1:]: line})
    fails(message, path=path)


def test_body_on_the_minus_end_passes_when_it_is_the_upper(tmp_path):
    path = halves_netlist(tmp_path, R1="XR1 A C C rppd w=0.5u l=5u ps=0.18u b=0 m=1")
    nets = {**halves().nets, "A": block.Net(("R1.p",), 0.3, pin="N"), "C": block.Net(("R1.m", "R2.m"), 0.3)}
    art = build_halves(halves(rows=[["R2:MX"], ["R1:MY"]], channels=[["B", "C"], ["A"]], nets=nets), path)
    assert {ring.name: ring.net for ring in art.rings}["R1.tie"] == "C"


def test_missing_plan_entry_fails():
    fails("halves: the supply plan gives no highest voltage for C, the well net of R1",
          description=halves(plan={"A": 0.0, "B": 12.0}))


def test_stack_with_an_rppd_fails(tmp_path):
    path = tmp_path / "one.spice"
    path.write_text(".subckt one D G S GND\nXM1 D G S S sg13_hv_nmos w=10u l=0.6u ng=1 m=1\n"
                    "XR1 D S D rppd w=0.5u l=5u\n.ends\n")
    description = block.Block(cell="one", devices=["M1"], plan=stack.SupplyPlan([3.0]))
    with pytest.raises(BlockError, match="one is a stack, which draws no rppd \\(R1\\)"):
        block.draw(description, path)


def test_kit_netlist_has_an_r_line_per_copy(tmp_path):
    path = halves_netlist(tmp_path, R2="XR2 B C B rppd w=0.5u l=5u ps=0.18u b=0 m=2")
    write_kit_netlist(path, "halves", tmp_path / "halves.kit.spice")
    lines = [line for line in (tmp_path / "halves.kit.spice").read_text().splitlines() if line.startswith("R")]
    assert lines == ["RR1_1 C A C rppd w=0.5u l=5u ps=0.18u b=0",
                     "RR2_1 B C B rppd w=0.5u l=5u ps=0.18u b=0",
                     "RR2_2 B C B rppd w=0.5u l=5u ps=0.18u b=0"]


# ============================================================================
# Well check on drawn resistors
# ============================================================================

def test_resistor_tied_to_an_end_passes(tmp_path):
    lines, passed = wells.judge(wells.read(write_resistor(tmp_path / "top.gds"), "top"))
    assert passed, lines
    assert "net P, rppd at (0.25, 2.50) um, ends P and M: own" in lines[0]


def test_resistor_tied_to_neither_end_fails(tmp_path):
    lines, passed = wells.judge(wells.read(write_resistor(tmp_path / "top.gds", tied=False), "top"))
    assert not passed
    assert "BROKEN: its tie is on W, on neither end of the rppd" in lines[0]


def test_resistor_outside_every_well_fails(tmp_path):
    lines, passed = wells.judge(wells.read(write_resistor(tmp_path / "top.gds", well=False), "top"))
    assert not passed
    assert lines[0] == "wells top: BROKEN: rppd at (0.25, 2.50) um, ends P and M lies outside every NWell"


def test_ring_check_finds_the_resistor_outside_its_ring(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    write_resistor(folder / "top.gds", well=False)
    out = io.StringIO()
    assert rings.check_folder(folder, out) == 1
    assert "lies outside every NWell" in out.getvalue()


# ============================================================================
# The built ladder
# ============================================================================

@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    source = BUILD / "netlist" / "ladder.spice"
    if not source.is_file():
        pytest.fail(f"{source} missing, run `make netlist` first")
    folder = tmp_path_factory.mktemp("ladder")
    art = block.draw(block.load(ROOT / "blocks" / "ladder.py"), source)
    views.write_gds(art, "ladder", folder / "ladder.gds")
    return folder, read_subckt(source, "ladder")


def test_ladder_has_every_resistor_in_its_own_well_tied_to_its_upper_end(ladder):
    folder, subcircuit = ladder
    report = wells.read(folder / "ladder.gds", "ladder")
    lines, passed = wells.judge(report)
    assert passed, lines
    nwells = sorted((well for well in report.wells if well.kind == "nwell"), key=lambda well: well.box.left)
    assert [len(well.devices) for well in nwells] == [1] * 8
    resistors = {resistor.name: resistor for resistor in subcircuit.resistors}
    for name, well in zip(LADDER, nwells):
        upper, device = resistors[name].body, well.devices[0]
        assert upper == resistors[name].plus
        if upper in subcircuit.ports:
            assert well.net == upper, name
        else:
            # an inner tap carries no label, so the tie must be on the end that has none
            tie_ids = {tie.net_id for tie in well.ties}
            assert well.net == wells.UNNAMED and tie_ids == {device.end_ids[device.ends.index(wells.UNNAMED)]}, name
        assert (well.block > 0) == (name in BLOCKED), name


def test_ladder_rings_close_and_match_their_list(ladder):
    folder, subcircuit = ladder
    listed = {ring["name"]: ring["net"] for ring in rings.read_sidecar(folder / "ladder.rings.json")[1]}
    assert listed == {"guard": "GND", **{f"{one.name}.tie": one.body for one in subcircuit.resistors}}
    out = io.StringIO()
    assert rings.check_folder(folder, out) == 0, out.getvalue()


def test_ladder_ring_on_the_wrong_tap_fails(ladder, tmp_path):
    folder, _ = ladder
    for suffix in (".gds", ".rings.json"):
        shutil.copy(folder / f"ladder{suffix}", tmp_path / f"ladder{suffix}")
    sidecar = tmp_path / "ladder.rings.json"
    sidecar.write_text(sidecar.read_text().replace('"net": "B2"', '"net": "B3"', 1))
    out = io.StringIO()
    assert rings.check_folder(tmp_path, out) == 1
    assert "drawn on net B2, listed on B3" in out.getvalue()
