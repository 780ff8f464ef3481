# ----------------------------------------------------------------------------
# test_netlist.py    Netlist reader and xschem batch netlisting
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from genstack.netlist import NetlistError, parse_number, read_subckt

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
SCRIPT = ROOT / "xschem" / "netlist.sh"

# cell: ports, then (name, model, w, l, ng, d, g, s, b) per instance
SCHEMATICS = {
    "nmos_tub": (
        ("D", "G", "S", "GND"),
        [("M1", "sg13_hv_nmos", 10.0, 0.6, 2, "D", "G", "S", "S")],
    ),
    "pmos_well": (
        ("D", "G", "S", "GND"),
        [("M1", "sg13_hv_pmos", 20.0, 0.5, 2, "D", "G", "S", "S")],
    ),
    "guard_nmos": (
        ("D", "G", "S", "GND", "VDDH"),
        [("M1", "sg13_hv_nmos", 10.0, 0.6, 2, "D", "G", "S", "GND")],
    ),
    "stack_n4": (
        ("SNK", "G1", "G2", "G3", "G4", "n12", "n23", "n34", "EL", "GND"),
        [
            ("N1", "sg13_hv_nmos", 200.0, 0.6, 20, "n12", "G1", "SNK", "SNK"),
            ("N2", "sg13_hv_nmos", 200.0, 0.6, 20, "n23", "G2", "n12", "n12"),
            ("N3", "sg13_hv_nmos", 200.0, 0.6, 20, "n34", "G3", "n23", "n23"),
            ("N4", "sg13_hv_nmos", 200.0, 0.6, 20, "EL", "G4", "n34", "n34"),
        ],
    ),
    "stack_p4": (
        ("VCC", "G1", "G2", "G3", "G4", "p12", "p23", "p34", "EL", "GND"),
        [
            ("P1", "sg13_hv_pmos", 400.0, 0.5, 40, "p12", "G1", "VCC", "VCC"),
            ("P2", "sg13_hv_pmos", 400.0, 0.5, 40, "p23", "G2", "p12", "p12"),
            ("P3", "sg13_hv_pmos", 400.0, 0.5, 40, "p34", "G3", "p23", "p23"),
            ("P4", "sg13_hv_pmos", 400.0, 0.5, 40, "EL", "G4", "p34", "p34"),
        ],
    ),
}


def summary(subckt):
    rows = sorted(
        (i.name, i.model, i.w, i.l, i.fingers, i.d, i.g, i.s, i.b) for i in subckt.instances
    )
    return subckt.ports, rows


def write(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def one_mos(tmp_path, parameters, nets="D G S S"):
    text = f".subckt nmos_tub D G S GND\nXM1 {nets} sg13_hv_nmos {parameters}\n.ends\n"
    return write(tmp_path, text)


# ============================================================================
# Numbers
# ============================================================================

@pytest.mark.parametrize("text, value", [
    ("5", "5"),
    ("1e-6", "1e-6"),
    ("-2u", "-2e-6"),
    ("10u", "1e-5"),
    ("0.6U", "6e-7"),
    ("200n", "2e-7"),
    ("3m", "3e-3"),
    ("3p", "3e-12"),
    ("2f", "2e-15"),
    ("1k", "1e3"),
    ("1meg", "1e6"),
    ("1MEG", "1e6"),
    (".5", "0.5"),
])
def test_number_suffixes(text, value):
    assert parse_number(text) == Decimal(value)


@pytest.mark.parametrize("text", [
    "", "u", "10x", "1e", "10um", "1mil", "2*5u", "{wn}", "'10u'", "wn", "1g", "nan",
])
def test_number_garbled(text):
    with pytest.raises(ValueError):
        parse_number(text)


# ============================================================================
# Reader, good input
# ============================================================================

def test_good_netlist():
    nmos = read_subckt(CASES / "good.spice", "nmos_tub")
    assert summary(nmos) == (SCHEMATICS["nmos_tub"][0], SCHEMATICS["nmos_tub"][1])

    stack = read_subckt(CASES / "good.spice", "stack_n4")
    assert summary(stack) == (SCHEMATICS["stack_n4"][0], SCHEMATICS["stack_n4"][1])
    assert [i.name for i in stack.instances] == ["N4", "N3", "N2", "N1"]
    assert stack.instance("n2").nets == ("n23", "G2", "n12", "n12")
    assert all(i.m == 1 for i in stack.instances)
    assert stack.line == 8


def test_continuation_lines():
    stack = read_subckt(CASES / "continuation_one_finger.spice", "STACK_P4")
    assert stack.name == "stack_p4"
    assert stack.ports == SCHEMATICS["stack_p4"][0]

    rows = {i.name: (i.model, i.w, i.l, i.fingers, i.m, i.nets, i.line) for i in stack.instances}
    assert rows == {
        "P1":  ("sg13_hv_pmos", 400.0, 0.5, 40, 1, ("p12", "G1", "VCC", "VCC"), 6),
        "P2":  ("sg13_hv_pmos", 400.0, 0.5, 40, 1, ("p23", "G2", "p12", "p12"), 7),
        "P3":  ("sg13_hv_pmos", 400.0, 0.5, 40, 2, ("p34", "G3", "p23", "p23"), 11),
        "MP4": ("sg13_hv_pmos", 10.0, 0.5, 1, 1, ("EL", "G4", "p34", "p34"), 12),
    }


def test_continuation_lines_past_finger_width():
    path = CASES / "continuation.spice"
    with pytest.raises(NetlistError) as caught:
        read_subckt(path, "stack_p4")
    assert str(caught.value) == (
        f"{path}, line 12: w/ng of MP4 is 400 um, out of range 0.3 to 10 um per finger for sg13_hv_pmos"
    )


def test_smallest_values_pass(tmp_path):
    instance = read_subckt(one_mos(tmp_path, "w=0.3u l=0.45u ng=1 m=1"), "nmos_tub").instances[0]
    assert (instance.w, instance.l, instance.fingers, instance.m) == (0.3, 0.45, 1, 1)


def test_x_prefix_stripped_once(tmp_path):
    path = write(tmp_path, ".subckt c A\nXX1 A A A A sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert read_subckt(path, "c").instances[0].name == "X1"


# ============================================================================
# Reader, failures
# ============================================================================

@pytest.mark.parametrize("case, line, words", [
    ("garbled.spice", 3, "cannot parse"),
    ("unsupported.spice", 3, "rppd"),
    ("unknown_command.spice", 2, ".param"),
    ("no_subckt.spice", 3, "no .subckt nmos_tub"),
    ("no_ends.spice", 2, "no .ends"),
    ("no_w.spice", 2, "no w"),
    ("no_l.spice", 3, "no l"),
    ("bad_number.spice", 2, "10x"),
    ("expression.spice", 3, "2*5u"),
    ("orphan_continuation.spice", 2, "continuation"),
    ("three_nets.spice", 2, "3 nets"),
    ("metres.spice", 3, "w/ng of M1 is 5000000 um, out of range 0.3 to 10 um per finger for sg13_hv_nmos"),
    ("params_port.spice", 1, "'params:' on .subckt nmos_tub is not supported"),
    ("bom.spice", 1, "file starts with a UTF-8 byte-order mark (EF BB BF)"),
])
def test_failure_cases(case, line, words):
    path = CASES / case
    with pytest.raises(NetlistError) as caught:
        read_subckt(path, "nmos_tub")
    message = str(caught.value)
    assert str(path) in message
    assert f"line {line}:" in message
    assert words in message
    assert caught.value.line == line


def test_bom_case_starts_with_the_mark():
    assert (CASES / "bom.spice").read_bytes()[:4] == b"\xef\xbb\xbf."


def test_missing_file(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(NetlistError) as caught:
        read_subckt(path, "nmos_tub")
    assert str(path) in str(caught.value)


def test_empty_file(tmp_path):
    with pytest.raises(NetlistError, match="empty"):
        read_subckt(write(tmp_path, "\n\n"), "nmos_tub")


@pytest.mark.parametrize("parameters, words", [
    ("w=0 l=1u", "w of M1 must be positive"),
    ("w=1u l=0", "l of M1 must be positive"),
    ("w=-1u l=1u", "w of M1 must be positive"),
    ("w=1u l=1u ng=0", "ng of M1"),
    ("w=1u l=1u ng=1.5", "ng of M1"),
    ("w=1u l=1u m=0", "m of M1"),
    ("w=1u l=1u w=2u", "twice"),
    ("w=1u l=1u nf=2", "unknown parameter"),
    ("w=1u l=1u ng=2u", "ng of M1"),
])
def test_values_past_limits(tmp_path, parameters, words):
    with pytest.raises(NetlistError, match=words) as caught:
        read_subckt(one_mos(tmp_path, parameters), "nmos_tub")
    assert caught.value.line == 2


def test_garbled_bytes(tmp_path):
    path = tmp_path / "case.spice"
    path.write_bytes(b".subckt nmos_tub D G S GND\n\xff\xfe\x00\n.ends\n")
    with pytest.raises(NetlistError, match="cannot read file") as caught:
        read_subckt(path, "nmos_tub")
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("nets", ["D G S", "D G S S S"])
def test_net_count(tmp_path, nets):
    with pytest.raises(NetlistError, match="nets"):
        read_subckt(one_mos(tmp_path, "w=1u l=1u", nets), "nmos_tub")


@pytest.mark.parametrize("text, line, words", [
    (".subckt a X\n.subckt b Y\n.ends\n.ends\n", 2, "inside"),
    (".ends\n", 1, "without .subckt"),
    (".subckt nmos_tub D\n.ends other\n", 2, "does not close"),
    (".subckt nmos_tub D D\n.ends\n", 1, "repeated port"),
    (".subckt nmos_tub D w=1u\n.ends\n", 1, "parameters"),
    (".subckt nmos_tub D params:\n.ends\n", 1, "'params:' on .subckt nmos_tub"),
    (".subckt nmos_tub D PARAMS:\n.ends\n", 1, "'PARAMS:' on .subckt nmos_tub"),
    (".subckt nmos_tub D params: w=1u l=2u\n.ends\n", 1, "'params:' on .subckt nmos_tub"),
    (".subckt nmos_tub D Params:w=1u\n.ends\n", 1, "'Params:' on .subckt nmos_tub"),
    (".subckt nmos_tub D params : w=1u\n.ends\n", 1, "'params :' on .subckt nmos_tub"),
    (".subckt nmos_tub D G\n+ S GND params: w=1u\n.ends\n", 1, "'params:' on .subckt nmos_tub"),
    (".subckt other A params:\n.ends\n.subckt nmos_tub D\n.ends\n", 1, "'params:' on .subckt other"),
    (".subckt nmos_tub D\n.ends\n.subckt nmos_tub D\n.ends\n", 3, "twice"),
    ("XM1 D G S S sg13_hv_nmos w=1u l=1u\n", 1, "outside"),
    (".subckt nmos_tub D\nXM1 D D D D sg13_hv_nmos w=1u l=1u\nXM1 D D D D sg13_hv_nmos w=1u l=1u\n.ends\n",
     3, "twice"),
    (".subckt nmos_tub D\nXM1 D D D D w=1u sg13_hv_nmos l=1u\n.ends\n", 2, "must follow the model"),
    (".subckt nmos_tub D\nXM1 D D D D sg13_hv_nmos w = 2 * 5u l=1u\n.ends\n", 2, "must follow the model"),
    (".subckt nmos_tub D\nXM1 D D D D sg13_hv_nmos w=1e400 l=1u\n.ends\n", 2, "out of range"),
    (".subckt nmos_tub D\nRM1 D D D D sg13_hv_nmos w=1u l=1u\n.ends\n", 2, "not a subcircuit"),
])
def test_structure_errors(tmp_path, text, line, words):
    path = write(tmp_path, text)
    with pytest.raises(NetlistError, match=words) as caught:
        read_subckt(path, "nmos_tub")
    assert str(path) in str(caught.value)
    assert caught.value.line == line


def test_other_cells_checked_for_structure_only(tmp_path):
    text = (
        ".subckt top A B\n"
        "x1 A B stack_n4_like\n"
        ".ends\n"
        ".subckt nmos_tub D G S GND\n"
        "XM1 D G S S sg13_hv_nmos w=10u l=0.6u ng=2\n"
        ".ends\n"
    )
    assert read_subckt(write(tmp_path, text), "nmos_tub").instances[0].fingers == 2
    with pytest.raises(NetlistError, match="unsupported instance"):
        read_subckt(write(tmp_path, text), "top")


# ============================================================================
# Kit size ranges
# ============================================================================

def instance_line(cell):
    lines = (CASES / "sizes.spice").read_text().splitlines()
    return lines.index(f".subckt {cell} D G S B") + 2


# cell: expected message
SIZES_PAST = {
    "hv_nmos_min_w_past":  "w/ng of M1 is 0.299 um, out of range 0.3 to 10 um per finger for sg13_hv_nmos",
    "hv_nmos_max_w_past":  "w/ng of M1 is 10.001 um, out of range 0.3 to 10 um per finger for sg13_hv_nmos",
    "hv_nmos_min_l_past":  "l of M1 is 0.449 um, out of range 0.45 to 10 um for sg13_hv_nmos",
    "hv_nmos_max_l_past":  "l of M1 is 10.001 um, out of range 0.45 to 10 um for sg13_hv_nmos",
    "hv_nmos_max_ng_past": "ng of M1 is 101, out of range 1 to 100 for sg13_hv_nmos",
    "hv_pmos_min_w_past":  "w/ng of M1 is 0.299 um, out of range 0.3 to 10 um per finger for sg13_hv_pmos",
    "hv_pmos_max_w_past":  "w/ng of M1 is 10.001 um, out of range 0.3 to 10 um per finger for sg13_hv_pmos",
    "hv_pmos_min_l_past":  "l of M1 is 0.399 um, out of range 0.4 to 10 um for sg13_hv_pmos",
    "hv_pmos_max_l_past":  "l of M1 is 10.001 um, out of range 0.4 to 10 um for sg13_hv_pmos",
    "hv_pmos_max_ng_past": "ng of M1 is 101, out of range 1 to 100 for sg13_hv_pmos",
    "lv_nmos_min_w_past":  "w/ng of M1 is 0.149 um, out of range 0.15 to 10 um per finger for sg13_lv_nmos",
    "lv_nmos_max_w_past":  "w/ng of M1 is 10.001 um, out of range 0.15 to 10 um per finger for sg13_lv_nmos",
    "lv_nmos_min_l_past":  "l of M1 is 0.129 um, out of range 0.13 to 10 um for sg13_lv_nmos",
    "lv_nmos_max_l_past":  "l of M1 is 10.001 um, out of range 0.13 to 10 um for sg13_lv_nmos",
    "lv_nmos_max_ng_past": "ng of M1 is 101, out of range 1 to 100 for sg13_lv_nmos",
    "lv_pmos_min_w_past":  "w/ng of M1 is 0.149 um, out of range 0.15 to 10 um per finger for sg13_lv_pmos",
    "lv_pmos_max_w_past":  "w/ng of M1 is 10.001 um, out of range 0.15 to 10 um per finger for sg13_lv_pmos",
    "lv_pmos_min_l_past":  "l of M1 is 0.129 um, out of range 0.13 to 10 um for sg13_lv_pmos",
    "lv_pmos_max_l_past":  "l of M1 is 10.001 um, out of range 0.13 to 10 um for sg13_lv_pmos",
    "lv_pmos_max_ng_past": "ng of M1 is 101, out of range 1 to 100 for sg13_lv_pmos",
    "hv_nmos_total_w_past": "w/ng of M1 is 0.25 um, out of range 0.3 to 10 um per finger for sg13_hv_nmos",
}

# cell: w, l, ng as read
SIZES_INSIDE = {
    "hv_nmos_min_w_inside":   (0.6, 1.0, 2),
    "hv_nmos_max_w_inside":   (20.0, 1.0, 2),
    "hv_nmos_min_l_inside":   (1.0, 0.45, 1),
    "hv_nmos_max_l_inside":   (1.0, 10.0, 1),
    "hv_nmos_max_ng_inside":  (100.0, 1.0, 100),
    "hv_pmos_min_w_inside":   (0.6, 1.0, 2),
    "hv_pmos_max_w_inside":   (20.0, 1.0, 2),
    "hv_pmos_min_l_inside":   (1.0, 0.4, 1),
    "hv_pmos_max_l_inside":   (1.0, 10.0, 1),
    "hv_pmos_max_ng_inside":  (100.0, 1.0, 100),
    "lv_nmos_min_w_inside":   (0.3, 1.0, 2),
    "lv_nmos_max_w_inside":   (20.0, 1.0, 2),
    "lv_nmos_min_l_inside":   (1.0, 0.13, 1),
    "lv_nmos_max_l_inside":   (1.0, 10.0, 1),
    "lv_nmos_max_ng_inside":  (100.0, 1.0, 100),
    "lv_pmos_min_w_inside":   (0.3, 1.0, 2),
    "lv_pmos_max_w_inside":   (20.0, 1.0, 2),
    "lv_pmos_min_l_inside":   (1.0, 0.13, 1),
    "lv_pmos_max_l_inside":   (1.0, 10.0, 1),
    "lv_pmos_max_ng_inside":  (100.0, 1.0, 100),
    "hv_nmos_total_w_inside": (1000.0, 10.0, 100),
}


@pytest.mark.parametrize("cell, message", SIZES_PAST.items())
def test_size_past_kit_range(cell, message):
    path = CASES / "sizes.spice"
    with pytest.raises(NetlistError) as caught:
        read_subckt(path, cell)
    line = instance_line(cell)
    assert str(caught.value) == f"{path}, line {line}: {message}"
    assert caught.value.line == line


@pytest.mark.parametrize("cell, size", SIZES_INSIDE.items())
def test_size_inside_kit_range(cell, size):
    instance = read_subckt(CASES / "sizes.spice", cell).instance("M1")
    assert (instance.w, instance.l, instance.fingers) == pytest.approx(size, rel=1e-12)
    assert instance.line == instance_line(cell)


def test_every_size_case_is_listed():
    text = (CASES / "sizes.spice").read_text()
    cells = {line.split()[1] for line in text.splitlines() if line.startswith(".subckt")}
    assert cells == set(SIZES_PAST) | set(SIZES_INSIDE)


@pytest.mark.parametrize("parameters, words", [
    ("w=10 l=0.6 ng=2", "w/ng of M1 is 5000000 um"),
    ("w=10u l=0.6 ng=2", "l of M1 is 600000 um"),
    ("w=10u l=0.6u ng=1e999", "ng of M1 is 1e[+]999,"),
    ("w=1e400 l=0.6u", "w/ng of M1 is 1e[+]406 um"),
    ("w=10u l=1e-400", "l of M1 is 1e-394 um"),
    ("w=9e999999 l=0.6u", "w/ng of M1 is 9e[+]1000005 um"),
    ("w=1e999999meg l=0.6u", "cannot read number 1e999999meg"),
    ("w=10u l=0.6u ng=101 m=1", "ng of M1 is 101"),
    ("w=10u l=20u ng=200", "ng of M1 is 200"),
    ("w=1u l=0.6u ng=200", "ng of M1 is 200"),
    ("w=200u l=0.6u ng=2", "w/ng of M1 is 100 um"),
    ("w=200u l=20u ng=2", "w/ng of M1 is 100 um"),
    ("w=10u l=0.6u ng=3", None),
    ("w=30.001u l=0.6u ng=3", "w/ng of M1 is 10.00033333 um"),
])
def test_size_in_metres_or_past_range(tmp_path, parameters, words):
    path = one_mos(tmp_path, parameters)
    if words is None:
        assert read_subckt(path, "nmos_tub").instances[0].fingers == 3
        return
    with pytest.raises(NetlistError, match=words) as caught:
        read_subckt(path, "nmos_tub")
    assert caught.value.line == 2


def test_size_multiplier_not_bounded(tmp_path):
    instance = read_subckt(one_mos(tmp_path, "w=10u l=0.6u ng=1 m=1000"), "nmos_tub").instances[0]
    assert instance.m == 1000


def test_size_checked_on_requested_cell_only(tmp_path):
    text = (
        ".subckt other D G S GND\n"
        "XM1 D G S S sg13_hv_nmos w=10 l=0.6 ng=2 m=1\n"
        ".ends\n"
        ".subckt nmos_tub D G S GND\n"
        "XM1 D G S S sg13_hv_nmos w=10u l=0.6u ng=2 m=1\n"
        ".ends\n"
    )
    path = write(tmp_path, text)
    assert read_subckt(path, "nmos_tub").instances[0].w == 10.0
    with pytest.raises(NetlistError, match="5000000 um") as caught:
        read_subckt(path, "other")
    assert caught.value.line == 2


# ============================================================================
# Byte-order marks
# ============================================================================

GOOD_NMOS = ".subckt nmos_tub D G S GND\nXM1 D G S S sg13_hv_nmos w=10u l=0.6u ng=2 m=1\n.ends\n"


@pytest.mark.parametrize("encoding, words", [
    ("utf-8-sig", "UTF-8 byte-order mark (EF BB BF)"),
    ("utf-16-le", "UTF-16 byte-order mark (FF FE)"),
    ("utf-16-be", "UTF-16 byte-order mark (FE FF)"),
    ("utf-32-le", "UTF-32 byte-order mark (FF FE 00 00)"),
    ("utf-32-be", "UTF-32 byte-order mark (00 00 FE FF)"),
])
def test_byte_order_mark_at_start(tmp_path, encoding, words):
    path = tmp_path / "case.spice"
    data = GOOD_NMOS.encode(encoding)
    if not encoding.endswith("-sig"):
        data = "\ufeff".encode(encoding) + data
    path.write_bytes(data)
    with pytest.raises(NetlistError) as caught:
        read_subckt(path, "nmos_tub")
    assert str(caught.value) == f"{path}, line 1: file starts with a {words}"
    assert caught.value.line == 1


@pytest.mark.parametrize("text, line", [
    ("\n\n\ufeff" + GOOD_NMOS, 3),
    (GOOD_NMOS + "\ufeff", 4),
    (GOOD_NMOS.replace("XM1", "\ufeffXM1"), 2),
    ("* note \ufeff\n" + GOOD_NMOS, 1),
])
def test_byte_order_mark_inside(tmp_path, text, line):
    path = tmp_path / "case.spice"
    path.write_bytes(text.encode("utf-8"))
    with pytest.raises(NetlistError) as caught:
        read_subckt(path, "nmos_tub")
    assert str(caught.value) == f"{path}, line {line}: byte-order mark (U+FEFF) inside the file"


def test_file_without_mark_reads(tmp_path):
    path = tmp_path / "case.spice"
    path.write_bytes(GOOD_NMOS.encode("utf-8"))
    assert read_subckt(path, "nmos_tub").instances[0].w == 10.0


# ============================================================================
# Batch netlisting through xschem
# ============================================================================

def run_script(tmp_path, *arguments, script=SCRIPT, path=None):
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(
        ["bash", str(script), *arguments],
        env=environment, capture_output=True, text=True, timeout=300,
    )


def test_xschem_netlists_every_schematic(tmp_path):
    out = tmp_path / "netlist"
    result = run_script(tmp_path, "-o", str(out))
    assert result.returncode == 0, result.stderr

    for cell, expected in SCHEMATICS.items():
        subckt = read_subckt(out / f"{cell}.spice", cell)
        assert summary(subckt) == (expected[0], sorted(expected[1])), cell
        assert all(i.m == 1 for i in subckt.instances)


def test_xschem_runs_started_together(tmp_path):
    runs = []
    for index in range(3):
        folder = tmp_path / f"run{index}"
        folder.mkdir()
        home = folder / "home"
        home.mkdir()
        runs.append(subprocess.Popen(
            ["bash", str(SCRIPT), "-o", str(folder / "netlist")],
            env=dict(os.environ, HOME=str(home)),
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
        ))
    for run in runs:
        _, error = run.communicate(timeout=300)
        assert run.returncode == 0, error
    for index in range(3):
        for cell in SCHEMATICS:
            assert read_subckt(tmp_path / f"run{index}" / "netlist" / f"{cell}.spice", cell)


def copy_project(tmp_path):
    copy = tmp_path / "project" / "xschem"
    shutil.copytree(ROOT / "xschem", copy)
    return copy


def test_port_order_kept_when_pins_move(tmp_path):
    folder = copy_project(tmp_path)
    lines = (folder / "stack_n4.sch").read_text().splitlines()
    pins = [line for line in lines if line.startswith(("C {ipin.sym}", "C {iopin.sym}"))]
    others = [line for line in lines if line not in pins]
    assert len(pins) == 10
    (folder / "stack_n4.sch").write_text("\n".join(others + pins[::-1]) + "\n")

    out = tmp_path / "out"
    result = run_script(tmp_path, "-o", str(out), "stack_n4", script=folder / "netlist.sh")
    assert result.returncode == 0, result.stderr
    assert read_subckt(out / "stack_n4.spice", "stack_n4").ports == SCHEMATICS["stack_n4"][0]


def test_script_fails_on_missing_symbol(tmp_path):
    folder = copy_project(tmp_path)
    text = (folder / "nmos_tub.sch").read_text().replace("sg13_hv_nmos.sym", "sg13_hv_nmos_absent.sym")
    (folder / "broken.sch").write_text(text)
    result = run_script(tmp_path, "-o", str(tmp_path / "out"), "broken", script=folder / "netlist.sh")
    assert result.returncode != 0
    assert "symbol missing" in result.stderr


def test_script_fails_on_garbled_schematic(tmp_path):
    folder = copy_project(tmp_path)
    (folder / "garbled.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\nC {sg13g2_pr/sg13\nN 1 2\n")
    result = run_script(tmp_path, "-o", str(tmp_path / "out"), "garbled", script=folder / "netlist.sh")
    assert result.returncode != 0


def test_script_fails_on_truncated_schematic(tmp_path):
    folder = copy_project(tmp_path)
    text = (folder / "stack_n4.sch").read_text()
    (folder / "truncated.sch").write_text(text[:len(text) // 2])
    result = run_script(tmp_path, "-o", str(tmp_path / "out"), "truncated", script=folder / "netlist.sh")
    assert result.returncode != 0


def test_script_fails_on_unknown_cell(tmp_path):
    result = run_script(tmp_path, "-o", str(tmp_path / "out"), "no_such_cell")
    assert result.returncode != 0
    assert "no_such_cell" in result.stderr


def test_script_fails_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    result = run_script(tmp_path, "-o", str(tmp_path / "out"), "nmos_tub")
    assert result.returncode != 0
    monkeypatch.delenv("PDK_ROOT")
    result = run_script(tmp_path, "-o", str(tmp_path / "out"), "nmos_tub")
    assert result.returncode != 0
    assert not (tmp_path / "out" / "nmos_tub.spice").exists()


def test_script_fails_without_xschem(tmp_path):
    result = run_script(tmp_path, "-o", str(tmp_path / "out"), "nmos_tub", path="/usr/bin:/bin")
    assert result.returncode != 0
    assert "xschem not found" in result.stderr
