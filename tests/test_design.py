import re
import tomllib
from pathlib import Path

import pytest

from ilmos.design import DEFAULT, load_sizes

ROOT = Path(__file__).resolve().parent.parent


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


def test_missing_key_fails(tmp_path):
    text = DEFAULT.read_text().replace("l_um = 3.97", "")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="missing key"):
        load_sizes(path)


def test_uneven_units_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(DEFAULT.read_text().replace("units = 4", "units = 3"))
    with pytest.raises(ValueError, match="equal units"):
        load_sizes(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[pair\nw_finger_um = ")
    with pytest.raises(tomllib.TOMLDecodeError, match="end of a table declaration"):
        load_sizes(path)
