# ----------------------------------------------------------------------------
# test_review.py    runner of the second-review decks
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches/review/run.sh"

GOOD = """good deck
v1 a 0 1
r1 a 0 1k
.control
op
echo "va = $&v(a)"
.endc
.end
"""


def run(tmp_path, *decks, environment=None):
    env = dict(os.environ, REVIEW_RUN_DIR=str(tmp_path / "run"), **(environment or {}))
    return subprocess.run(["bash", str(RUNNER), *map(str, decks)], capture_output=True, text=True, env=env, timeout=300)


def deck(tmp_path, name, text):
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    return path


def test_good_deck_prints_its_figure(tmp_path):
    result = run(tmp_path, deck(tmp_path, "good", GOOD))
    assert result.returncode == 0, result.stderr
    assert "va = 1" in result.stdout


@pytest.mark.parametrize("name, text, message", [
    ("garbled", GOOD.replace("r1 a 0 1k", "r1 a"), "error"),
    ("silent", GOOD.replace('echo "va = $&v(a)"', ""), "no figures"),
    ("word", GOOD.replace("$&v(a)", "high"), "not a number"),
])
def test_bad_decks_fail(tmp_path, name, text, message):
    result = run(tmp_path, deck(tmp_path, name, text))
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_deck_fails(tmp_path):
    result = run(tmp_path, tmp_path / "none.sp")
    assert result.returncode == 1 and "missing deck" in result.stderr


def test_missing_kit_fails(tmp_path):
    result = run(tmp_path, deck(tmp_path, "good", GOOD), environment={"PDK_ROOT": str(tmp_path)})
    assert result.returncode == 1 and ".spiceinit" in result.stderr


def test_inverter_gate_drain_stays_at_its_rail(tmp_path):
    """The input has left its rail when the output overshoots, so gate to drain reads the rail itself."""
    result = run(tmp_path, ROOT / "benches/review/s4_inverter_edges.sp")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    gate_drain = [float(value) for key, value in figures.items() if "gd" in key]
    assert gate_drain and all(abs(value - 3.3) < 0.002 or abs(value - 3.0) < 0.002 for value in gate_drain), figures


def test_equal_devices_split_the_supply_equally(tmp_path):
    """Four matched devices with their gates at equal taps each take a quarter of 12 V."""
    result = run(tmp_path, ROOT / "benches/review/s3_stack_taps.sp")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    direct = [float(figures[f"s3_direct_p{n}_vds"]) for n in range(1, 5)]
    assert all(abs(value - 3.0) < 0.002 for value in direct), direct
