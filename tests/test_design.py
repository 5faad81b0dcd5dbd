import re
import tomllib
from pathlib import Path

import pytest

from ilmos.design import DEFAULT, load_sizes

ROOT = Path(__file__).resolve().parent.parent


def schematic_devices():
    text = (ROOT / "xschem" / "swgm_core.sch").read_text()
    devices = {}
    for match in re.finditer(r"^C \{[^}]*\} [^{]*\{(.*?)\}", text, re.M | re.S):
        fields = dict(re.findall(r"(\w+)=([^\s]+)", match.group(1)))
        if "name" in fields:
            devices[fields["name"]] = fields
    return devices


def microns(value):
    value = value.strip('"')
    if value.endswith("u"):
        return float(value[:-1])
    return float(value) * 1e6


def test_schematic_carries_the_sizing_file():
    sizes = load_sizes()
    devices = schematic_devices()
    for name in ("M1", "M2", "M4", "M5"):
        assert microns(devices[name]["w"]) == pytest.approx(sizes.pair.w_um)
        assert microns(devices[name]["l"]) == pytest.approx(sizes.pair.l_um)
        assert int(devices[name]["ng"]) == sizes.pair.fingers
    for name in ("M3", "M6"):
        assert microns(devices[name]["w"]) == pytest.approx(sizes.tail.w_um)
        assert microns(devices[name]["l"]) == pytest.approx(sizes.tail.l_um)
        assert int(devices[name]["ng"]) == sizes.tail.fingers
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
