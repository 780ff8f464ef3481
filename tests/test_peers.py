# ----------------------------------------------------------------------------
# test_peers.py    peer comparison against the kit's PCells
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from genstack import peers

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/peers"
KEYS  = ["nmos_w1000_l450_f2", "pmos_w300_l400_f1"]
BOX   = db.Box(-270, -520, 2230, 1520)


def size_of(key):
    return next(size for size in peers.size_table() if size.key == key)


def extraction(tmp_path, text, keys=KEYS, side="genstack"):
    path = tmp_path / f"{side}.cir"
    path.write_text(text)
    return peers.read_extraction(path, keys, side)


def kit():
    return peers.read_extraction(CASES / "kit.cir", KEYS, "kit")


def row(key, kit_devices, our_devices, kit_box=BOX, our_box=BOX):
    size = size_of(key)
    return peers.compare(peers.Row(size, peers.Side(kit_devices[key], kit_box, 1e-3),
                                   peers.Side(our_devices[key], our_box, 1e-3)))


def scaled(text, device, figure, factor):
    """The case netlist with one figure of one finger multiplied by a factor."""
    lines = []
    for line in text.splitlines():
        if line.startswith(device + " "):
            line = re.sub(rf" {figure}=(\S+)",
                          lambda match: f" {figure}={peers.parse_value(match.group(1)) * factor:.12g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def command(tmp_path, *arguments, environment=None):
    env = dict(os.environ, **(environment or {}))
    return subprocess.run([sys.executable, "-m", "genstack.peers", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


# ============================================================================
# Size table
# ============================================================================

def test_size_table_holds_every_size_once():
    keys = [size.key for size in peers.size_table()]
    assert len(keys) == len(set(keys)) == 2 * 4 * 4 * 3 + 2 + 3 * 3 + 3
    assert "nmos_w10000_l600_f20" in keys and "pmos_w10000_l500_f40" in keys
    assert "nmos_w300_l450_f1" in keys and "pmos_w300_l400_f1" in keys


@pytest.mark.parametrize("text", ["nmos_w1000_l450_f3", "nmos_w1000_l450_f2,nmos_w1000_l450_f2", " , "])
def test_size_selection_refuses_bad_keys(text):
    with pytest.raises(peers.PeerError):
        peers.select(text)


@pytest.mark.parametrize("text, value", [("0.45u", 0.45e-6), ("0.34p", 0.34e-12), ("2.68U", 2.68e-6),
                                         ("1e-7", 1e-7), ("2meg", 2e6), ("-.5n", -0.5e-9)])
def test_values_with_scale_suffixes(text, value):
    assert peers.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "0.3x", "1.2.3u", "0.3 u"])
def test_bad_values_are_refused(text):
    assert peers.parse_value(text) is None


# ============================================================================
# Extracted netlists
# ============================================================================

def test_case_netlists_agree():
    kit_devices = kit()
    our_devices = peers.read_extraction(CASES / "genstack.cir", KEYS, "genstack")
    for key in KEYS:
        result = row(key, kit_devices, our_devices)
        assert not result.failures, result.failures


def test_fingers_are_summed_by_the_net_they_touch():
    device = kit()["nmos_w1000_l450_f2"]
    assert device.fingers == 2
    assert device.values["W"] == pytest.approx(2e-6)
    assert device.values["AS"] == pytest.approx(0.68e-12)
    assert device.values["AD"] == pytest.approx(0.38e-12)
    assert device.values["PS"] == pytest.approx(5.36e-6)
    assert device.values["PD"] == pytest.approx(2.76e-6)


def test_missing_device_fails():
    with pytest.raises(peers.PeerError, match="lacks device pmos_w300_l400_f1"):
        peers.read_extraction(CASES / "missing.cir", KEYS, "genstack")


def test_garbled_case_line_fails():
    with pytest.raises(peers.PeerError, match="garbled.cir:5: parameter 'PD=1.38x'"):
        peers.read_extraction(CASES / "garbled.cir", KEYS, "genstack")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(peers.PeerError, match="cannot read"):
        peers.read_extraction(tmp_path / "none.cir", KEYS, "kit")


GOOD = (CASES / "genstack.cir").read_text()


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("AS=0.102p", "AS=0.102q"), "not NAME=NUMBER"),
    (GOOD.replace(" PS=1.28u", ""), "lacks PS"),
    (GOOD.replace("M$3 pmos_w300_l400_f1_S pmos_w300_l400_f1_G", "M$3 pmos_w300_l400_f1_S"), "four nets"),
    (GOOD.replace(".ENDS peers_genstack", "X1 a b sub\n.ENDS peers_genstack"), "not understood"),
    (GOOD.replace(".ENDS peers_genstack", ""), "no complete .SUBCKT"),
    ("+ W=1u\n" + GOOD, "continuation"),
    (GOOD.replace(".SUBCKT peers_genstack", ""), "not understood"),
    ("", "no complete .SUBCKT"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    with pytest.raises(peers.PeerError, match=message):
        extraction(tmp_path, text)


@pytest.mark.parametrize("old, new, message", [
    ("M$3 pmos_w300_l400_f1_S", "M$3 \\$7", "joins"),
    ("pmos_w300_l400_f1_S pmos_w300_l400_f1_G pmos_w300_l400_f1_D", "\\$5 \\$6 \\$7", "no device label"),
    ("pmos_w300_l400_f1_D \\$2", "nmos_w1000_l450_f2_D \\$2", "joins"),
    ("pmos_w300_l400_f1_S pmos_w300_l400_f1_G pmos_w300_l400_f1_D",
     "nmos_w300_l450_f1_S x nmos_w300_l450_f1_D", "not among the sizes of this run"),
])
def test_fingers_off_their_labels_fail(tmp_path, old, new, message):
    assert old in GOOD
    with pytest.raises(peers.PeerError, match=message):
        extraction(tmp_path, GOOD.replace(old, new, 1))


def test_fingers_of_two_models_fail(tmp_path):
    text = GOOD.replace("\\$1 sg13_hv_nmos L=0.45u W=1u AS=0.34p", "\\$1 sg13_hv_pmos L=0.45u W=1u AS=0.34p")
    assert text != GOOD
    with pytest.raises(peers.PeerError, match="nmos_w1000_l450_f2 extracts as sg13_hv_nmos, sg13_hv_pmos"):
        extraction(tmp_path, text)


# ============================================================================
# Figures and footprint
# ============================================================================

@pytest.mark.parametrize("factor, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
@pytest.mark.parametrize("figure", peers.FIGURES)
def test_each_figure_against_one_percent(tmp_path, figure, factor, passes):
    text = scaled(GOOD, "M$3", figure, factor)
    result = row("pmos_w300_l400_f1", kit(), extraction(tmp_path, text))
    assert (figure not in result.failures) is passes, result.failures
    assert set(result.failures) <= {figure}


@pytest.mark.parametrize("factors, worst, passes", [
    ((0.99, 1.02), 1.02, False),
    ((1.02, 0.99), 1.02, False),
    ((0.995, 1.008), 1.008, True),
    ((1.008, 0.995), 1.008, True),
])
def test_length_farthest_from_the_kit_is_compared(tmp_path, factors, worst, passes):
    text = scaled(scaled(GOOD, "M$1", "L", factors[0]), "M$2", "L", factors[1])
    result = row("nmos_w1000_l450_f2", kit(), extraction(tmp_path, text))
    assert result.figures["L"][1] == pytest.approx(0.45e-6 * worst)
    assert ("L" not in result.failures) is passes


@pytest.mark.parametrize("our_box, passes", [
    (BOX, True),
    (db.Box(-270, -520, 2235, 1520), False),
    (db.Box(-270, -525, 2230, 1520), False),
    (db.Box(-265, -520, 2230, 1520), True),
])
def test_footprint_against_the_kit(our_box, passes):
    result = row("pmos_w300_l400_f1", kit(), kit(), BOX, our_box)
    assert ("footprint" not in result.failures) is passes


@pytest.mark.parametrize("kit_box, our_box, passes", [
    (db.Box(0, 0, 1000, 2000), db.Box(0, 0, 1005, 2000), False),
    (db.Box(0, 0, 1005, 2000), db.Box(0, 0, 1000, 2000), True),
])
def test_footprint_in_both_orders(kit_box, our_box, passes):
    result = row("pmos_w300_l400_f1", kit(), kit(), kit_box, our_box)
    assert ("footprint" not in result.failures) is passes


def test_fewer_fingers_fail_as_a_figure(tmp_path):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("M$2")) + "\n"
    result = row("nmos_w1000_l450_f2", kit(), extraction(tmp_path, text))
    assert "fingers" in result.failures and "W" in result.failures


def test_other_model_fails_as_a_figure(tmp_path):
    text = GOOD.replace("\\$2 sg13_hv_pmos", "\\$2 sg13_lv_pmos")
    result = row("pmos_w300_l400_f1", kit(), extraction(tmp_path, text))
    assert "model" in result.failures


@pytest.mark.parametrize("key, old, new, message", [
    ("nmos_w1000_l450_f2", "\\$9 nmos_w1000_l450_f2_S \\$1 sg13_hv_nmos L=0.45u",
     "\\$9 nmos_w1000_l450_f2_S \\$1 sg13_hv_nmos L=0.5u", "unequal L"),
    ("pmos_w300_l400_f1", "\\$13 sg13_hv_pmos", "\\$13 sg13_hv_nmos", "extracts as sg13_hv_nmos"),
])
def test_kit_faults_stop_the_run(tmp_path, key, old, new, message):
    text = (CASES / "kit.cir").read_text()
    assert old in text
    kit_devices = extraction(tmp_path, text.replace(old, new), side="kit")
    with pytest.raises(peers.PeerError, match=message):
        row(key, kit_devices, kit_devices)


def test_kit_with_missing_finger_stops_the_run(tmp_path):
    text = (CASES / "kit.cir").read_text()
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("M$2"))
    del lines[index:index + 2]
    kit_devices = extraction(tmp_path, "\n".join(lines) + "\n", side="kit")
    with pytest.raises(peers.PeerError, match="1 fingers, not 2"):
        row("nmos_w1000_l450_f2", kit_devices, kit_devices)


def test_off_grid_size_is_refused_with_its_reason():
    mos, layout, cell, reason = peers.draw_ours(peers.Size("nmos", 302, 450, 1))
    assert mos is None and "5 nm grid" in reason


def test_refused_size_fails_and_keeps_the_kit_figures():
    kit_devices = kit()
    refused = peers.Row(size_of("pmos_w300_l400_f1"), peers.Side(kit_devices["pmos_w300_l400_f1"], BOX, 1e-3),
                        peers.Side(), refused="refused: finger too narrow")
    peers.compare(refused)
    assert refused.failures == {"refused": "refused: finger too narrow"}
    assert refused.figures["W"] == (pytest.approx(0.3e-6), None)


# ============================================================================
# Listed misses
# ============================================================================

def failing_rows():
    kit_devices = kit()
    passing = row("nmos_w1000_l450_f2", kit_devices, kit_devices)
    failing = row("pmos_w300_l400_f1", kit_devices, kit_devices, BOX, BOX.enlarged(5, 0))
    return [passing, failing]


def test_unlisted_failure_fails_the_run():
    problems = peers.judge(failing_rows(), {})
    assert len(problems) == 1 and "pmos_w300_l400_f1 footprint fails and is not listed" in problems[0]


def test_listed_miss_that_passes_fails_the_run():
    misses = {("pmos_w300_l400_f1", "footprint"): "larger box",
              ("nmos_w1000_l450_f2", "AS"): "old miss"}
    problems = peers.judge(failing_rows(), misses)
    assert problems == ["nmos_w1000_l450_f2 AS is listed as a miss but passes; take it off the miss list"]


def test_listed_failure_passes_the_run():
    assert peers.judge(failing_rows(), {("pmos_w300_l400_f1", "footprint"): "larger box"}) == []


def test_misses_of_sizes_outside_the_run_are_left_alone():
    rows = failing_rows()[:1]
    assert peers.judge(rows, {("pmos_w300_l400_f1", "footprint"): "larger box"}) == []


def test_miss_list_is_read(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\n\npmos_w300_l400_f1  footprint  box is 5 nm wider  # trailing\n")
    keys = {size.key for size in peers.size_table()}
    assert peers.read_misses(path, keys) == {("pmos_w300_l400_f1", "footprint"): "box is 5 nm wider"}


def test_committed_miss_list_reads():
    peers.read_misses(peers.MISSES, {size.key for size in peers.size_table()})


@pytest.mark.parametrize("text, message", [
    ("pmos_w300_l400_f1 footprint\n", "needs a size key"),
    ("pmos_w300_l400_f9 footprint wider\n", "not in the size table"),
    ("pmos_w300_l400_f1 area wider\n", "not one of"),
    ("pmos_w300_l400_f1 AS a\npmos_w300_l400_f1 AS b\n", "listed twice"),
])
def test_bad_miss_lists_fail(tmp_path, text, message):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    with pytest.raises(peers.PeerError, match=message):
        peers.read_misses(path, {size.key for size in peers.size_table()})


def test_missing_miss_list_fails(tmp_path):
    with pytest.raises(peers.PeerError, match="cannot read miss list"):
        peers.read_misses(tmp_path / "none.txt", set())


FACTS = {"klayout": "0.30.8", "commit": "abc1234", "date": "2026-12-20"}


@pytest.mark.parametrize("misses, code, mark", [
    ({}, 1, "NOT LISTED"),
    ({("pmos_w300_l400_f1", "footprint"): "larger box"}, 0, "miss: footprint"),
    ({("pmos_w300_l400_f1", "footprint"): "larger box", ("nmos_w1000_l450_f2", "PD"): "old"}, 1,
     "take it off the miss list"),
])
def test_command_exit_follows_the_miss_list(tmp_path, monkeypatch, misses, code, mark):
    monkeypatch.setattr(peers, "run", lambda sizes, run_dir, misses_path: (failing_rows(), misses, dict(FACTS)))
    out = tmp_path / "peers.rst"
    assert peers.main(["--out", str(out), "--sizes", ",".join(KEYS)]) == code
    text = " ".join(out.read_text().split())
    assert mark in text
    assert "from commit abc1234." in text and "with KLayout 0.30.8" in text


# ============================================================================
# Tools
# ============================================================================

def test_missing_klayout_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    out = tmp_path / "peers.rst"
    result = command(tmp_path, "--out", str(out), "--run-dir", str(tmp_path / "run"), environment={"PATH": str(empty)})
    assert result.returncode == 2
    assert "klayout is not on PATH" in result.stderr
    assert not out.exists()


def test_missing_kit_fails(tmp_path):
    out = tmp_path / "peers.rst"
    result = command(tmp_path, "--out", str(out), "--run-dir", str(tmp_path / "run"),
                     environment={"PDK_ROOT": str(tmp_path)})
    assert result.returncode == 2
    assert "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py is missing" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("entry, message", [
    pytest.param({"name": "bad", "cell": "nmosHV", "w": "wide", "l": "0.45u", "ng": "1"}, "drew nothing",
                 id="empty_pcell"),
    pytest.param({"name": "bad", "cell": "rhigh", "w": "0.5u", "l": "5u", "b": "0"}, "does not draw",
                 id="unknown_pcell"),
])
def test_kit_script_refuses_a_bad_entry(tmp_path, entry, message):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps([entry]))
    env = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / peers.KIT_KLAYOUT))
    result = subprocess.run(["klayout", "-zz", "-r", str(peers.KIT_SCRIPT), "-rd", f"sizes={sizes}",
                             "-rd", f"gds={tmp_path / 'kit.gds'}", "-rd", f"times={tmp_path / 'times.json'}"],
                            env=env, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "kit.gds").exists()


def test_real_run_on_two_sizes(tmp_path):
    misses = tmp_path / "misses.txt"
    misses.write_text("# none\n")
    out = tmp_path / "peers.rst"
    result = command(tmp_path, "--out", str(out), "--run-dir", str(tmp_path / "run"),
                     "--sizes", "nmos_w1000_l450_f2,pmos_w300_l400_f4", "--misses", str(misses))
    assert result.returncode == 0, result.stderr
    assert "2 pass, 0 fail, 0 problems" in result.stdout
    text = out.read_text()
    assert "2.000 / 2.000" in text and "0.680 / 0.680" in text
    assert "All 2 sizes pass." in text
