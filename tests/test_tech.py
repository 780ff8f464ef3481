# ----------------------------------------------------------------------------
# test_tech.py    MOS size ranges against the kit's tech file
# ----------------------------------------------------------------------------

import json
import os
from decimal import Decimal
from pathlib import Path

import pytest

from genstack import tech
from genstack.netlist import KIT_MOS_MODELS, parse_number

TECH_FILE = Path("ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")

# model: prefix of its keys in the tech file
KIT_PREFIXES = {
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
}

# size: suffix of the kit key, unit of the table
KIT_SUFFIXES = {
    "min_width":   ("minW",  Decimal("1e-9")),
    "max_width":   ("maxW",  Decimal("1e-9")),
    "min_length":  ("minL",  Decimal("1e-9")),
    "max_length":  ("maxL",  Decimal("1e-9")),
    "max_fingers": ("maxNG", Decimal(1)),
}


def kit_sizes(pdk_root):
    """Size table of every model as the tech file under pdk_root gives it."""
    if not pdk_root:
        raise FileNotFoundError("PDK_ROOT is not set")
    parameters = json.loads((Path(pdk_root) / TECH_FILE).read_text())["techParams"]

    sizes = {}
    for model, prefix in KIT_PREFIXES.items():
        sizes[model] = {}
        for size, (suffix, unit) in KIT_SUFFIXES.items():
            text = parameters[f"{prefix}_{suffix}"]
            value = parse_number(str(text)) / unit
            if value != value.to_integral_value():
                raise ValueError(f"{prefix}_{suffix} = {text} is not a whole number of table units")
            sizes[model][size] = int(value)
    return sizes


def write_tech_file(root, parameters):
    path = root / TECH_FILE
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"techParams": parameters}))


def kit_parameters():
    return {
        f"{prefix}_{suffix}": "100" if suffix == "maxNG" else "1u"
        for prefix in KIT_PREFIXES.values()
        for suffix, _ in KIT_SUFFIXES.values()
    }


# ============================================================================
# Tables against the kit
# ============================================================================

def test_sizes_match_kit():
    assert tech.MOS_SIZES == kit_sizes(os.environ.get("PDK_ROOT"))


def test_every_kit_model_has_sizes():
    assert sorted(tech.MOS_SIZES) == sorted(KIT_MOS_MODELS)
    for model, table in tech.MOS_SIZES.items():
        assert table is getattr(tech, model.upper())
        assert set(table) == set(KIT_SUFFIXES)
        assert table["min_width"] < table["max_width"], model
        assert table["min_length"] < table["max_length"], model


def test_project_devices_inside_sizes():
    nmos, pmos = tech.SG13_HV_NMOS, tech.SG13_HV_PMOS
    assert nmos["min_width"] * 20 <= 200000 <= nmos["max_width"] * 20
    assert nmos["min_length"] <= 600 <= nmos["max_length"]
    assert pmos["min_width"] * 40 <= 400000 <= pmos["max_width"] * 40
    assert pmos["min_length"] <= 500 <= pmos["max_length"]


# ============================================================================
# Reading the tech file
# ============================================================================

def test_written_tech_file_reads(tmp_path):
    write_tech_file(tmp_path, kit_parameters())
    sizes = kit_sizes(tmp_path)
    assert sizes["sg13_lv_pmos"] == {
        "min_width": 1000, "max_width": 1000, "min_length": 1000, "max_length": 1000, "max_fingers": 100,
    }


def test_missing_kit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_sizes(tmp_path / "nokit")
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        kit_sizes(None)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        kit_sizes("")


def test_missing_key_fails(tmp_path):
    parameters = kit_parameters()
    del parameters["pmosHV_maxL"]
    write_tech_file(tmp_path, parameters)
    with pytest.raises(KeyError, match="pmosHV_maxL"):
        kit_sizes(tmp_path)


@pytest.mark.parametrize("key, text", [
    ("nmosHV_minW", "0.3 u"),
    ("nmosHV_minW", "{wmin}"),
    ("nmosHV_minW", "0.3005u"),
    ("nmos_maxNG", "100.5"),
    ("pmos_maxL", ""),
])
def test_garbled_value_fails(tmp_path, key, text):
    parameters = kit_parameters()
    parameters[key] = text
    write_tech_file(tmp_path, parameters)
    with pytest.raises(ValueError):
        kit_sizes(tmp_path)


def test_garbled_tech_file_fails(tmp_path):
    path = tmp_path / TECH_FILE
    path.parent.mkdir(parents=True)
    path.write_text('{"techParams": {"nmosHV_minW": ')
    with pytest.raises(ValueError):
        kit_sizes(tmp_path)
