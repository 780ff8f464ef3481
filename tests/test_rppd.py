# ----------------------------------------------------------------------------
# test_rppd.py    rppd drawing and its peer comparison with the kit
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from genstack import devices, peers, tech, views
from genstack.netlist import parse_number

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests/cases/peers"
KEYS      = ["rppd_w500_l5000_b0", "rppd_w500_l20000_b1_s180"]
OHMS      = {"rppd_w500_l5000_b0": 2679.167, "rppd_w500_l20000_b1_s180": 21329.49}
BOX       = db.Box(-200, -610, 700, 5610)
KIT_RULES = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
KIT_TECH  = Path("ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
KIT_DRC   = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")

# constant: name in the kit's rule file
RULE_PREFIXES = {"EXTB": "EXTB", "SAL": "Sal", "RPPD": "Rppd", "CNTB": "CntB", "GAT": "Gat", "M1": "M1", "V1": "V1"}
RPPD_RULES = ["EXTB_A", "EXTB_B", "EXTB_C", "SAL_A", "SAL_B", "SAL_C", "SAL_D", "SAL_E",
              "RPPD_A", "RPPD_B", "RPPD_C", "RPPD_D", "RPPD_E", "CNTB_A", "CNTB_A1", "CNTB_D",
              "GAT_B", "M1_C1", "V1_A", "V1_C1"]
RPPD_SIZES = {"min_width": "rppd_minW", "max_width": "rppd_maxW", "min_length": "rppd_minL",
              "max_length": "rppd_maxL", "min_space": "rppd_minPS", "max_space": "rppd_maxPS",
              "max_bends": "rppd_maxB"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    return Path(root)


def size_of(key):
    return next(size for size in peers.size_table() if size.key == key)


def extraction(tmp_path, text, keys=KEYS, side="genstack"):
    path = tmp_path / f"{side}.cir"
    path.write_text(text)
    return peers.read_extraction(path, keys, side)


def measured(devices_of_side, ohms=OHMS):
    for key, device in devices_of_side.items():
        device.values["R"] = ohms[key]
    return devices_of_side


def kit():
    return measured(peers.read_extraction(CASES / "rppd_kit.cir", KEYS, "kit"))


GOOD = (CASES / "rppd_genstack.cir").read_text()


def ours(tmp_path, text=GOOD, ohms=OHMS):
    return measured(extraction(tmp_path, text), ohms)


def row(key, kit_devices, our_devices, kit_box=BOX, our_box=BOX):
    return peers.compare(peers.Row(size_of(key), peers.Side(kit_devices[key], kit_box, 1e-3),
                                   peers.Side(our_devices[key], our_box, 1e-3)))


def scaled(text, figure, factor, key="rppd_w500_l20000_b1_s180"):
    """The case netlist with one parameter of one resistor multiplied by a factor."""
    lines = (text.replace("\n+ ", " ")).splitlines()
    out = []
    for line in lines:
        if f" {key}_PLUS " in line:
            line = re.sub(rf" {figure}=(\S+)",
                          lambda match: f" {figure}={peers.parse_value(match.group(1)) * factor:.12g}", line)
        out.append(line)
    return "\n".join(out) + "\n"


# ============================================================================
# Rule values against the kit
# ============================================================================

def rule_key(name):
    prefix, _, suffix = name.partition("_")
    return f"{RULE_PREFIXES[prefix]}_{suffix.lower()}"


def kit_rule_nm(rules, key):
    value = Decimal(str(rules[key])) * 1000
    if value != value.to_integral_value():
        raise ValueError(f"{key} = {rules[key]} is not a whole number of nm")
    return int(value)


def kit_rules(root):
    return json.loads((Path(root) / KIT_RULES).read_text())["drc_rules"]


def kit_rppd_sizes(root):
    parameters = json.loads((Path(root) / KIT_TECH).read_text())["techParams"]
    sizes = {}
    for size, key in RPPD_SIZES.items():
        value = parse_number(str(parameters[key]))
        value = value if size == "max_bends" else value / Decimal("1e-9")
        if value != value.to_integral_value():
            raise ValueError(f"{key} = {parameters[key]} is not a whole number")
        sizes[size] = int(value)
    return sizes


@pytest.mark.parametrize("name", RPPD_RULES)
def test_rule_values_match_the_kit(name):
    assert getattr(tech, name) == kit_rule_nm(kit_rules(pdk_root()), rule_key(name))


def test_rppd_sizes_match_the_kit():
    assert tech.SG13_RPPD == kit_rppd_sizes(pdk_root())
    assert tech.SG13_RPPD["min_width"] == tech.RPPD_A
    assert tech.SG13_RPPD["min_length"] == tech.RPPD_E
    assert tech.SG13_RPPD["min_space"] == tech.GAT_B


def test_rule_file_faults_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_rules(tmp_path / "nokit")
    with pytest.raises(KeyError, match="Rppd_c"):
        kit_rule_nm({"Rppd_a": 0.5}, "Rppd_c")
    with pytest.raises(ValueError, match="whole number"):
        kit_rule_nm({"Rppd_c": 0.2005}, "Rppd_c")
    path = tmp_path / KIT_TECH
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"techParams": {key: "0.5u" for key in RPPD_SIZES.values()} | {"rppd_maxB": "1.5"}}))
    with pytest.raises(ValueError, match="rppd_maxB"):
        kit_rppd_sizes(tmp_path)


# ============================================================================
# Sizes
# ============================================================================

@pytest.mark.parametrize("size, message", [
    ((500, 500, 0, 180), None),
    ((495, 500, 0, 180), "W of 495 nm is outside"),
    ((500, 495, 0, 180), "L of 495 nm is outside"),
    ((500, 500, 1, 175), "space of 175 nm is outside"),
    ((500, 500, 1, 180), None),
    ((500, 500, 2, 395), "need a space of 400 nm"),
    ((500, 500, 2, 400), None),
    ((500, 500, 3, 395), "need a space of 400 nm"),
    ((500, 500, -1, 400), "bends must be"),
    ((500, 500, 100, 400), None),
    ((500, 500, 101, 400), "bends must be"),
    ((502, 500, 0, 180), "5 nm grid"),
    ((500.0, 500, 0, 180), "5 nm grid"),
    ((500, 500, 1.0, 180), "bends must be"),
    ((1000000, 500, 0, 180), None),
    ((1000005, 500, 0, 180), "W of 1000005 nm is outside"),
    ((500, 1000005, 0, 180), "L of 1000005 nm is outside"),
    ((500, 500, 1, 9990), None),
    ((500, 500, 1, 9995), "space of 9995 nm is outside"),
])
def test_sizes_just_past_each_limit(size, message):
    if message is None:
        assert devices.rppd(*size).bends == size[2]
    else:
        with pytest.raises(ValueError, match=message):
            devices.rppd(*size)


# ============================================================================
# Drawing
# ============================================================================

SHAPES = [(500, 5000, 0, 180), (1000, 20000, 1, 180), (500, 5000, 2, 400), (2000, 5000, 3, 1000),
          (500, 5000, 4, 500)]


@pytest.mark.parametrize("width, length, bends, space", SHAPES)
def test_shapes_keep_the_rules(width, length, bends, space):
    drawn = devices.rppd(width, length, bends, space)
    art = drawn.art
    body = art.region(tech.POLYRES).merged()
    heads = art.region(tech.GATPOLY).merged()
    bars = art.region(tech.CONT).merged()
    salblock = art.region(tech.SALBLOCK).merged()
    poly = (body + heads).merged()

    # one folded body and two heads
    assert body.count() == 1
    assert body.area() == (bends + 1) * width * length + bends * width * (2 * width + space)
    assert body.bbox() == drawn.body
    assert heads.count() == 2 and poly.count() == 1
    for piece in heads.each():
        assert (piece.bbox().width(), piece.bbox().height()) == (width, devices.HEAD)

    # contact bars and terminals
    assert bars.count() == 2
    for bar in bars.each():
        box = bar.bbox()
        assert box.height() == tech.CNTB_A and box.width() == width - 2 * tech.CNTB_D >= tech.CNTB_A1
        assert (db.Region(box) - heads.sized(-tech.CNTB_D)).is_empty()
        terminal = next(metal for metal in (drawn.plus, drawn.minus) if metal.contains(box.center()))
        assert terminal.left == box.left - tech.M1_C1 and terminal.right == box.right + tech.M1_C1
        assert terminal.height() >= tech.V1_A + 2 * tech.V1_C1
        assert terminal.area() >= tech.M1_D
        assert salblock.separation_check(db.Region(box), tech.RPPD_C).is_empty()
        assert not salblock.separation_check(db.Region(box), tech.RPPD_C + tech.GRID).is_empty()
    assert art.region(tech.METAL1).merged().count() == 2

    # blocks and implant
    assert (body.sized(tech.SAL_C) - heads.sized(tech.SAL_C) - salblock).is_empty()
    assert (salblock & heads).is_empty()
    assert salblock.width_check(tech.SAL_A).is_empty() and salblock.space_check(tech.SAL_B).is_empty()
    assert (poly.sized(tech.RPPD_B) - art.region(tech.PSD)).is_empty()
    extblock = art.region(tech.EXTBLOCK).merged()
    assert (poly.sized(tech.RPPD_D) - extblock).is_empty()
    assert extblock.width_check(tech.EXTB_A).is_empty()
    assert tech.NWELL not in art.layers()
    assert views.off_grid(art) == []


@pytest.mark.parametrize("bends, top", [(0, True), (1, False), (2, True), (3, False)])
def test_last_head_follows_the_bends(bends, top):
    drawn = devices.rppd(500, 5000, bends, 400)
    assert drawn.plus.top < 0 and drawn.plus.left < 500
    assert (drawn.minus.bottom > 5000) is top
    assert drawn.minus.left == bends * 900 + tech.CNTB_D - tech.M1_C1


def test_long_resistor_folds_into_a_box():
    drawn = devices.rppd(500, 50000, 9, 400)
    box = drawn.art.bbox()
    assert drawn.stripes * drawn.length == 500000
    assert box.width() <= 10000 and box.height() <= 52000


def write_drc_case(path, monkeypatch):
    """Clean resistors in a column at x = 0 and two drawn past the space limit at x = 100 um."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("rppd_drc")
    placed = [((500, 5000, 0, 180), 0), ((500, 5000, 1, 180), 0), ((500, 5000, 2, 400), 0),
              ((1000, 5000, 3, 400), 0), ((500, 5000, 2, 395), 100000), ((500, 5000, 3, 180), 100000)]
    y = {0: 0, 100000: 0}
    for size, x in placed:
        with monkeypatch.context() as patch:
            if x:
                patch.setattr(devices, "WIDE_SPACE", 0)
            drawn = devices.rppd(*size)
        own, cell = views.layout_of(drawn.art, "r_" + "_".join(map(str, size)))
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(x, y[x] + 1000)))
        y[x] += cell.bbox().height() + 5000
    layout.write(str(path))


def drc_findings(report):
    database = rdb.ReportDatabase("")
    database.load(str(report))
    findings = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        for value in item.each_value():
            if value.is_edge_pair():
                findings.append((rule, value.edge_pair().bbox()))
            elif value.is_polygon():
                findings.append((rule, value.polygon().bbox()))
            elif value.is_box():
                findings.append((rule, value.box()))
            elif value.is_edge():
                findings.append((rule, value.edge().bbox()))
            else:
                raise AssertionError(f"DRC finding of {rule} has no shape: {value}")
    return findings


def test_kit_drc_passes_the_drawn_resistors_and_catches_narrow_bends(tmp_path, monkeypatch):
    gds = tmp_path / "rppd_drc.gds"
    write_drc_case(gds, monkeypatch)
    run_dir = tmp_path / "drc"
    result = subprocess.run([sys.executable, str(pdk_root() / KIT_DRC), f"--path={gds}", "--topcell=rppd_drc",
                             f"--run_dir={run_dir}", "--no_density", "--run_mode=flat"],
                            capture_output=True, text=True, timeout=600)
    # run_drc.py exits 1 when it finds violations, and the narrow column must have some
    assert result.returncode == 1, result.stdout[-2000:] + result.stderr[-2000:]
    reports = list(run_dir.glob("*_full.lyrdb"))
    assert len(reports) == 1, list(run_dir.iterdir())
    findings = drc_findings(reports[0])
    assert [finding for finding in findings if finding[1].left < 50] == []
    narrow = {rule for rule, box in findings if box.left >= 90}
    assert {"Sal.d", "Sal.e"} <= narrow


# ============================================================================
# Extracted netlists
# ============================================================================

def test_case_netlists_read():
    devices_of_kit = peers.read_extraction(CASES / "rppd_kit.cir", KEYS, "kit")
    bent = devices_of_kit["rppd_w500_l20000_b1_s180"]
    assert bent.model == "rppd" and bent.devices == 1
    assert bent.values == pytest.approx({"w": 0.5e-6, "l": 20.5e-6, "ps": 0.18e-6, "b": 1, "m": 1})
    assert devices_of_kit["rppd_w500_l5000_b0"].values["ps"] == 0


def test_case_netlists_agree(tmp_path):
    for key in KEYS:
        result = row(key, kit(), ours(tmp_path))
        assert not result.failures, result.failures


@pytest.mark.parametrize("old, new, message", [
    ("ps=0.18u", "ps=0.18x", "parameter 'ps=0.18x' is not NAME=NUMBER"),
    ("ps=0.18u ", "", "lacks ps"),
    ("rppd_w500_l5000_b0_MINUS \\$1", "\\$1", "three nets and a model"),
    ("rppd_w500_l5000_b0_MINUS", "rppd_w500_l5000_b0_PLUS", "joins"),
    ("rppd_w500_l5000_b0_PLUS rppd_w500_l5000_b0_MINUS", "\\$5 \\$6", "no device label"),
    ("rppd_w500_l5000_b0_MINUS", "rppd_w500_l5000_b0_S", "joins"),
    ("rppd_w500_l5000_b0_PLUS rppd_w500_l5000_b0_MINUS", "rppd_w500_l100000_b0_PLUS rppd_w500_l100000_b0_MINUS",
     "not among the sizes of this run"),
    (".SUBCKT peers_genstack", "", "not understood"),
])
def test_garbled_kit_lines_fail(tmp_path, old, new, message):
    text = (CASES / "rppd_kit.cir").read_text().replace(".ENDS peers_kit", ".ENDS peers_genstack")
    text = text.replace(".SUBCKT peers_kit", ".SUBCKT peers_genstack")
    assert old in text
    with pytest.raises(peers.PeerError, match=message):
        extraction(tmp_path, text.replace(old, new, 1), side="kit")


def test_missing_resistor_fails(tmp_path):
    text = "\n".join(GOOD.splitlines()[:3] + GOOD.splitlines()[5:]) + "\n"
    with pytest.raises(peers.PeerError, match="lacks device rppd_w500_l5000_b0"):
        extraction(tmp_path, text)


def test_resistors_of_two_models_fail(tmp_path):
    second = "R$5 rppd_w500_l5000_b0_PLUS rppd_w500_l5000_b0_MINUS \\$1 rhigh w=0.5u l=5u ps=0u b=0 m=1\n"
    with pytest.raises(peers.PeerError, match="rppd_w500_l5000_b0 extracts as rhigh, rppd"):
        extraction(tmp_path, GOOD.replace(".ENDS", second + ".ENDS"))


# ============================================================================
# Figures and footprint
# ============================================================================

@pytest.mark.parametrize("factor, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
@pytest.mark.parametrize("figure", ["w", "l", "ps"])
def test_each_figure_against_one_percent(tmp_path, figure, factor, passes):
    result = row("rppd_w500_l20000_b1_s180", kit(), ours(tmp_path, scaled(GOOD, figure, factor)))
    assert (figure not in result.failures) is passes, result.failures
    assert set(result.failures) <= {figure}


@pytest.mark.parametrize("factor, passes", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_resistance_against_one_percent(tmp_path, factor, passes):
    ohms = dict(OHMS, rppd_w500_l20000_b1_s180=OHMS["rppd_w500_l20000_b1_s180"] * factor)
    result = row("rppd_w500_l20000_b1_s180", kit(), ours(tmp_path, ohms=ohms))
    assert ("R" not in result.failures) is passes, result.failures
    assert set(result.failures) <= {"R"}


@pytest.mark.parametrize("kit_ohms, our_ohms, passes", [(1000.0, 1011.0, False), (1011.0, 1000.0, False),
                                                        (1000.0, 1009.0, True), (1009.0, 1000.0, True)])
def test_resistance_in_both_orders(tmp_path, kit_ohms, our_ohms, passes):
    key = "rppd_w500_l5000_b0"
    kit_devices = measured(peers.read_extraction(CASES / "rppd_kit.cir", KEYS, "kit"), dict(OHMS, **{key: kit_ohms}))
    result = row(key, kit_devices, ours(tmp_path, ohms=dict(OHMS, **{key: our_ohms})))
    assert ("R" not in result.failures) is passes


def test_other_bend_count_fails(tmp_path):
    text = GOOD.replace("ps=0.18u b=1", "ps=0.18u b=2")
    result = row("rppd_w500_l20000_b1_s180", kit(), ours(tmp_path, text))
    assert set(result.failures) == {"b"}


def test_space_on_an_unbent_resistor_fails(tmp_path):
    text = GOOD.replace("l=5u ps=0u", "l=5u ps=0.01u")
    result = row("rppd_w500_l5000_b0", kit(), ours(tmp_path, text))
    assert set(result.failures) == {"ps"}


def test_two_devices_fail_as_a_figure(tmp_path):
    lines = GOOD.replace("\n+ ", " ").splitlines()
    doubled = [line for line in lines for _ in range(2 if line.startswith("R$3") else 1)]
    result = row("rppd_w500_l5000_b0", kit(), ours(tmp_path, "\n".join(doubled) + "\n"))
    assert set(result.failures) == {"devices"}


def test_other_model_fails_as_a_figure(tmp_path):
    text = GOOD.replace("\\$1 rppd w=0.5u l=5u", "\\$1 rhigh w=0.5u l=5u")
    result = row("rppd_w500_l5000_b0", kit(), ours(tmp_path, text))
    assert "model" in result.failures


@pytest.mark.parametrize("old, new, message", [
    ("\\$1 rppd w=0.5u l=5u", "\\$1 rhigh w=0.5u l=5u", "extracts as rhigh"),
    ("ps=0.18u b=1", "ps=0.18u b=2", "extracts with w=5e-07 and b=2"),
    ("rppd\n+ w=0.5u l=20.5u", "rppd\n+ w=0.6u l=20.5u", "extracts with w=6e-07"),
])
def test_kit_faults_stop_the_run(tmp_path, old, new, message):
    text = (CASES / "rppd_kit.cir").read_text()
    assert old in text
    kit_devices = measured(extraction(tmp_path, text.replace(old, new), side="kit"))
    with pytest.raises(peers.PeerError, match=message):
        for key in KEYS:
            row(key, kit_devices, kit_devices)


def test_kit_with_two_devices_stops_the_run(tmp_path):
    lines = (CASES / "rppd_kit.cir").read_text().replace("\n+ ", " ").splitlines()
    doubled = [line for line in lines for _ in range(2 if line.startswith("R$3") else 1)]
    kit_devices = measured(extraction(tmp_path, "\n".join(doubled) + "\n", side="kit"))
    with pytest.raises(peers.PeerError, match="2 devices, not 1"):
        row("rppd_w500_l5000_b0", kit_devices, kit_devices)


def test_missing_resistance_stops_the_run(tmp_path):
    our_devices = extraction(tmp_path, GOOD)
    with pytest.raises(peers.PeerError, match="genstack device rppd_w500_l5000_b0 has no measured resistance"):
        row("rppd_w500_l5000_b0", kit(), our_devices)


@pytest.mark.parametrize("kit_box, our_box, passes", [
    (BOX, BOX, True),
    (BOX, db.Box(-200, -610, 705, 5610), False),
    (db.Box(-200, -610, 705, 5610), BOX, True),
    (BOX, db.Box(-200, -615, 700, 5610), False),
])
def test_footprint_in_both_orders(tmp_path, kit_box, our_box, passes):
    result = row("rppd_w500_l5000_b0", kit(), ours(tmp_path), kit_box, our_box)
    assert ("footprint" not in result.failures) is passes


def test_refused_size_keeps_the_kit_figures():
    size = size_of("rppd_w500_l20000_b3_s180")
    device, layout, cell, reason = peers.draw_ours(size)
    assert device is None and "need a space of 400 nm" in reason
    kit_device = measured(peers.read_extraction(CASES / "rppd_kit.cir", KEYS, "kit"))["rppd_w500_l20000_b1_s180"]
    kit_device.values["b"] = 3
    refused = peers.compare(peers.Row(size, peers.Side(kit_device, BOX, 1e-3), peers.Side(), refused=reason))
    assert refused.failures == {"refused": reason}
    assert refused.figures["R"] == (pytest.approx(21329.49), None)


# ============================================================================
# Resistance
# ============================================================================

def test_resistance_of_the_case_netlists():
    devices_of_kit = peers.read_extraction(CASES / "rppd_kit.cir", KEYS, "kit")
    deck = peers.resistance_deck(sorted((key, device.values) for key, device in devices_of_kit.items()))
    assert ".lib cornerRES.lib res_typ" in deck and "X1 p1 0 p1 rppd w=5e-07 l=5e-06 ps=0 b=0 m=1" in deck


def test_resistance_from_the_kit_model(tmp_path):
    devices_of_kit = peers.read_extraction(CASES / "rppd_kit.cir", KEYS, "kit")
    peers.measure_resistances(devices_of_kit, "kit", tmp_path, pdk_root())
    for key in KEYS:
        assert devices_of_kit[key].values["R"] == pytest.approx(OHMS[key], rel=1e-4)


def test_resistance_without_the_kit_models_fails(tmp_path):
    fake = tmp_path / "nokit"
    (fake / peers.KIT_NGSPICE).mkdir(parents=True)
    (fake / peers.KIT_NGSPICE / ".spiceinit").write_text("* empty\n")
    devices_of_kit = peers.read_extraction(CASES / "rppd_kit.cir", KEYS, "kit")
    with pytest.raises(peers.PeerError, match="ngspice on"):
        peers.measure_resistances(devices_of_kit, "kit", tmp_path, fake)
    assert all("R" not in device.values for device in devices_of_kit.values())


PRINTED = "Note: header\nr0 = 2.679167e+03\nr1 = 2.132949e+04\n"


@pytest.mark.parametrize("text, message", [
    (PRINTED, None),
    ("r0 = 2.679167e+03\n", "no resistance printed for device 1"),
    (PRINTED.replace("2.679167e+03", "2.67x"), "not a positive number"),
    (PRINTED.replace("2.679167e+03", "-2.679167e+03"), "not a positive number"),
    (PRINTED + "r1 = 2.132949e+04\n", "unexpected result line"),
    (PRINTED + "r2 = 1.0e+03\n", "unexpected result line"),
    ("", "no resistance printed for device 0, 1"),
])
def test_printed_resistances(text, message):
    if message is None:
        assert peers.read_resistances(text, 2, "deck") == [2679.167, 21329.49]
    else:
        with pytest.raises(peers.PeerError, match=message):
            peers.read_resistances(text, 2, "deck")


# ============================================================================
# Size table and miss list
# ============================================================================

def test_size_table_holds_the_resistors():
    keys = [size.key for size in peers.size_table() if size.kind == "rppd"]
    assert len(keys) == len(set(keys)) == 3 * 3 + 3
    assert {"rppd_w500_l5000_b0", "rppd_w2000_l100000_b0", "rppd_w500_l20000_b1_s180",
            "rppd_w500_l48000_b19_s400", "rppd_w500_l20000_b3_s180"} <= set(keys)
    assert [size.key for size in peers.select("rppd_w500_l5000_b0,nmos_w300_l450_f1")] == \
        ["rppd_w500_l5000_b0", "nmos_w300_l450_f1"]


def test_kit_parameters_are_strings():
    assert size_of("rppd_w500_l48000_b19_s400").kit_parameters() == {"w": "0.5u", "l": "48u", "b": "19", "ps": "0.4u"}


@pytest.mark.parametrize("text, message", [
    ("rppd_w500_l5000_b0 R higher\n", None),
    ("rppd_w500_l5000_b0 devices two\n", None),
    ("rppd_w500_l5000_b0 W wider\n", "not one of w, l, ps, b, R"),
    ("nmos_w1000_l450_f2 R higher\n", "not one of W, L, AS"),
    ("rppd_w500_l5000_b1 R higher\n", "not in the size table"),
])
def test_miss_list_figures_of_resistors(tmp_path, text, message):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    keys = {size.key for size in peers.size_table()}
    if message is None:
        assert len(peers.read_misses(path, keys)) == 1
    else:
        with pytest.raises(peers.PeerError, match=message):
            peers.read_misses(path, keys)


def test_committed_miss_list_holds_the_refused_fold():
    misses = peers.read_misses(peers.MISSES, {size.key for size in peers.size_table()})
    assert ("rppd_w500_l20000_b3_s180", "refused") in misses


# ============================================================================
# Tools
# ============================================================================

def test_missing_ngspice_fails_a_resistor_run(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("klayout", "git"):
        (tools / tool).symlink_to(shutil.which(tool))
    out = tmp_path / "peers.rst"
    result = subprocess.run([sys.executable, "-m", "genstack.peers", "--out", str(out), "--run-dir",
                             str(tmp_path / "run"), "--sizes", "rppd_w500_l5000_b0"],
                            cwd=ROOT, env=dict(os.environ, PATH=str(tools)), capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 2
    assert "ngspice is not on PATH" in result.stderr
    assert not out.exists()


def test_real_run_on_three_resistors(tmp_path):
    out = tmp_path / "peers.rst"
    result = subprocess.run([sys.executable, "-m", "genstack.peers", "--out", str(out), "--run-dir",
                             str(tmp_path / "run"), "--sizes",
                             "rppd_w500_l5000_b0,rppd_w500_l20000_b1_s180,rppd_w500_l20000_b3_s180"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert "2 pass, 1 fail, 0 problems" in result.stdout
    text = out.read_text()
    assert "2.679 / 2.679" in text and "21.329 / 21.329" in text and "20.500 / 20.500" in text
    assert "miss: refused" in text
