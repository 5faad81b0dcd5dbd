import re
import tomllib
from pathlib import Path

import pytest

from ilmos.design import DEFAULT, load_sizes

ROOT = Path(__file__).resolve().parent.parent
# the first cut with the placeholder bleed, whose text the edits below expect
FIRST_CUT = ROOT / "tests" / "cases" / "swgm_core_bias.toml"


def schematic_devices():
    """Instance properties of the core schematic, one per line as xschem writes them."""
    text = (ROOT / "xschem" / "swgm_core.sch").read_text()
    devices = {}
    for match in re.finditer(r"^C \{[^}]*\} [^{]*\{(.*?)\n\}", text, re.M | re.S):
        fields = dict(line.split("=", 1) for line in match.group(1).splitlines() if "=" in line)
        if "name" in fields:
            devices[fields["name"]] = fields
    return devices


def microns(value):
    value = value.strip('"')
    if value.endswith("u"):
        return float(value[:-1])
    return float(value) * 1e6


def test_schematic_carries_the_sizing_file():
    # the layout's finger form: finger width, ng = 1 and the finger count as m
    sizes = load_sizes()
    devices = schematic_devices()
    for names, mos in ((("M1", "M2", "M4", "M5"), sizes.pair), (("M3", "M6"), sizes.tail)):
        for name in names:
            assert microns(devices[name]["w"]) == pytest.approx(mos.w_finger_um)
            assert microns(devices[name]["l"]) == pytest.approx(mos.l_um)
            assert int(devices[name]["ng"]) == 1
            assert int(devices[name]["m"]) == mos.fingers
    for name in ("RL1", "RL2"):
        assert microns(devices[name]["w"]) == pytest.approx(sizes.load_w_um)
        assert microns(devices[name]["l"]) == pytest.approx(sizes.load_l_um)
    for name in ("M7", "M8"):
        assert devices[name]["model"] == "sg13_lv_nmos"
        assert microns(devices[name]["w"]) == pytest.approx(sizes.bleed.w_finger_um)
        assert microns(devices[name]["l"]) == pytest.approx(sizes.bleed.l_um)
        assert int(devices[name]["m"]) == sizes.bleed.fingers


def test_placeholder_bleed():
    sizes = load_sizes(FIRST_CUT)
    assert (sizes.bleed.w_finger_um, sizes.bleed.l_um, sizes.bleed.fingers) == (5.0, 1.0, 12)
    assert (sizes.bleed_units, sizes.bleed_unit_fingers) == (2, 6)


def test_missing_key_fails(tmp_path):
    text = FIRST_CUT.read_text().replace("l_um = 3.97", "")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="missing key"):
        load_sizes(path)


def test_uneven_units_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(FIRST_CUT.read_text().replace("units = 4", "units = 3"))
    with pytest.raises(ValueError, match="equal units"):
        load_sizes(path)


def bleed_table(fingers, units):
    text = FIRST_CUT.read_text()
    start = text.index("[bleed]")
    bleed = text[start:].replace("fingers = 12", f"fingers = {fingers}").replace(
        "units = 2", f"units = {units}")
    return text[:start] + bleed


@pytest.mark.parametrize("fingers, units, says", [
    (13, 2, "13 bleed fingers do not split into 2 equal units"),
    (12, 5, "12 bleed fingers do not split into 5 equal units"),
    (12, 0, "12 bleed fingers do not split into 0 equal units"),
    (12, 4, "bleed units of 3 fingers"),
    (6, 2, "bleed units of 3 fingers"),
    (2, 2, "bleed units of 1 fingers"),
])
def test_bleed_that_does_not_split_into_even_units_fails(tmp_path, fingers, units, says):
    path = tmp_path / "sizes.toml"
    path.write_text(bleed_table(fingers, units))
    with pytest.raises(ValueError, match=says):
        load_sizes(path)


@pytest.mark.parametrize("fingers, units, per_unit",
                         [(12, 3, 4), (4, 2, 2), (24, 2, 12), (8, 1, 8)])
def test_bleed_that_splits_into_even_units_passes(tmp_path, fingers, units, per_unit):
    path = tmp_path / "sizes.toml"
    path.write_text(bleed_table(fingers, units))
    assert load_sizes(path).bleed_unit_fingers == per_unit


def test_missing_bleed_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(FIRST_CUT.read_text().replace("[bleed]", "[bleeds]"))
    with pytest.raises(ValueError, match="missing key 'bleed'"):
        load_sizes(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[pair\nw_finger_um = ")
    with pytest.raises(tomllib.TOMLDecodeError, match="end of a table declaration"):
        load_sizes(path)
