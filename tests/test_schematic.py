import re
from pathlib import Path

import pytest

from ilmos import schematic
from ilmos.design import load_sizes
from ilmos.schematic import SchematicError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "swgm_core.spice"
SIZES = (ROOT / "design" / "swgm_core.toml").read_text()


def table_body(text, table):
    """Start and end of the lines under the [table] header of a sizing text."""
    header = re.search(rf"^\[{re.escape(table)}\][^\n]*\n", text, re.MULTILINE)
    if header is None:
        pytest.fail(f"the sizing file has no [{table}]")
    end = text.find("\n[", header.end())
    return header.end(), len(text) if end < 0 else end + 1


def edit(text, table, old, new):
    """The sizing text with old replaced by new under [table] alone, exactly once."""
    start, end = table_body(text, table)
    body = text[start:end]
    if body.count(old) != 1:
        pytest.fail(f"[{table}] of the sizing file holds {old!r} {body.count(old)} times")
    return text[:start] + body.replace(old, new) + text[end:]


def test_committed_schematic_is_the_writer_output():
    assert schematic.render() == schematic.SCHEMATIC.read_text()


def test_netlist_carries_the_finger_form_and_the_diffusions():
    # The diffusions are worked out from the strip rule for the sized core. A shared
    # strip of a 5 um finger is 1.9 pm2 with 10.76 um of edge, a row end 1.7 pm2 with
    # 10.68 um. Pair units of 8 fingers hold the sources on 4 shared strips, 0.95 pm2 and
    # 5.38 um a finger, and the drains on 3 shared strips and both ends,
    # (3 x 1.9 + 2 x 1.7) / 8 = 1.1375 pm2 and (3 x 10.76 + 2 x 10.68) / 8 = 6.705 um.
    # The 22 tail fingers hold the drain on 11 shared strips, 0.95 pm2 and 5.38 um, and
    # the sources on 10 shared strips and both ends,
    # (10 x 1.9 + 2 x 1.7) / 22 = 1.01818 pm2 and (10 x 10.76 + 2 x 10.68) / 22 = 5.86182 um.
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make netlist before the tests")
    sizes = load_sizes()
    pair, tail = sizes.pair, sizes.tail
    assert (sizes.unit_fingers, tail.fingers, pair.w_finger_um, tail.w_finger_um) == (
        8, 22, 5.0, 5.0), "the diffusions below are worked for these fingers"
    lines = NETLIST.read_text().splitlines()
    assert (f"XM1 IFP RFP XA VDD sg13_lv_pmos w={pair.w_finger_um:g}u l={pair.l_um:g}u ng=1 "
            f"m={pair.fingers} as=0.95p ad=1.1375p ps=5.38u pd=6.705u") in lines
    assert (f"XM3 XA LOA VDD VDD sg13_lv_pmos w={tail.w_finger_um:g}u l={tail.l_um:g}u ng=1 "
            f"m={tail.fingers} as=1.01818p ad=0.95p ps=5.86182u pd=5.38u") in lines
    assert (f"XRL1 IFP VSS VSS rppd w={sizes.load_w_um:g}e-6 l={sizes.load_l_um:g}e-6 m=1 "
            "b=0") in lines


def test_netlist_carries_the_bleed():
    # two units of 6 fingers of 5 um. Sources on 2 row ends and 2 shared strips a unit:
    # 2 (2 x 1.7 + 2 x 1.9) / 12 = 1.2 pm2 and 2 (2 x 10.68 + 2 x 10.76) / 12 = 7.14667 um a
    # finger. Drains on 3 shared strips a unit: 6 x 1.9 / 12 = 0.95 pm2 and 6 x 10.76 / 12 = 5.38 um
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make netlist before the tests")
    sizes = load_sizes()
    bleed = sizes.bleed
    assert (bleed.fingers, sizes.bleed_units, bleed.w_finger_um) == (12, 2, 5.0), (
        "the diffusions below are worked for two bleed units of 6 fingers")
    lines = NETLIST.read_text().splitlines()
    assert ".subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN VBLEED" in lines
    for name, drain in (("M7", "IFP"), ("M8", "IFN")):
        assert (f"X{name} {drain} VBLEED VSS VSS sg13_lv_nmos w={bleed.w_finger_um:g}u "
                f"l={bleed.l_um:g}u ng=1 m={bleed.fingers} as=1.2p ad=0.95p ps=7.14667u "
                "pd=5.38u") in lines


def test_changed_sizes_change_the_schematic(tmp_path):
    tail = load_sizes().tail
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(edit(SIZES, "tail", f"fingers = {tail.fingers}",
                          f"fingers = {tail.fingers + 4}"))
    text = schematic.render(sizes_path=sizes)
    assert text != schematic.SCHEMATIC.read_text()
    assert (f"name=M3\nl={tail.l_um:g}u\nw={tail.w_finger_um:g}u\nng=1\n"
            f"m={tail.fingers + 4}\n") in text


def test_changed_bleed_changes_the_schematic(tmp_path):
    # 24 fingers in two units of 12: sources (2 x 1.7 + 5 x 1.9) x 2 / 24 = 1.075 pm2
    start, end = table_body(SIZES, "bleed")
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES[:start] + "w_finger_um = 5.0\nl_um = 2.0\nfingers = 24\nunits = 2\n"
                     + SIZES[end:])
    text = schematic.render(sizes_path=sizes)
    for name in ("M7", "M8"):
        assert f"name={name}\nl=2u\nw=5u\nng=1\nm=24\nas=1.075p\n" in text
    assert text.count("model=sg13_lv_nmos") == 2


def test_main_writes_elsewhere(tmp_path):
    out = tmp_path / "core.sch"
    assert schematic.main(["--out", str(out)]) == 0
    assert out.read_text() == schematic.SCHEMATIC.read_text()


@pytest.mark.parametrize("change, says", [
    # M7 is the bleed now, so a pMOS of that name has the wrong symbol
    (("{name=M6\n", "{name=M7\n"), "M7 is a sg13_lv_pmos, not a sg13_lv_nmos"),
    (("{name=M6\n", "{name=M9\n"), "M9 of sg13_lv_pmos has no size"),
    (("{name=RL2\n", "{name=M6\n"), "M6 is a rppd"),
    (("{name=M5\n", "{name=M4\n"), "M4 appears twice"),
    (("{name=M8\n", "{name=M9\n"), "M9 of sg13_lv_nmos has no size"),
    (("sg13_lv_nmos.sym} 440 -100 0 0 {name=M7", "sg13_lv_pmos.sym} 440 -100 0 0 {name=M7"),
     "M7 is a sg13_lv_pmos, not a sg13_lv_nmos"),
    (("sg13_lv_pmos.sym} 0 -250 0 0 {name=M1", "sg13_lv_nmos.sym} 0 -250 0 0 {name=M1"),
     "M1 is a sg13_lv_nmos, not a sg13_lv_pmos"),
])
def test_wrong_instances_fail(tmp_path, change, says):
    path = tmp_path / "core.sch"
    path.write_text(schematic.SCHEMATIC.read_text().replace(*change))
    with pytest.raises(SchematicError, match=says):
        schematic.render(path)


def test_missing_instance_fails(tmp_path):
    text = schematic.SCHEMATIC.read_text()
    start = text.index("C {sg13g2_pr/rppd.sym} 700")
    path = tmp_path / "core.sch"
    path.write_text(text[:start] + text[text.index("}\n", start) + 2:])
    with pytest.raises(SchematicError, match="no instance RL2"):
        schematic.render(path)


def test_missing_bleed_instance_fails(tmp_path):
    text = schematic.SCHEMATIC.read_text()
    start = text.index("C {sg13g2_pr/sg13_lv_nmos.sym} 840")
    path = tmp_path / "core.sch"
    path.write_text(text[:start] + text[text.index("}\n", start) + 2:])
    with pytest.raises(SchematicError, match="no instance M8"):
        schematic.render(path)


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert schematic.main(["--schematic", str(tmp_path / "none.sch"), "--out", str(tmp_path / "x")]) == 1
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.replace("[tail]", "[tails]"))
    assert schematic.main(["--sizes", str(sizes), "--out", str(tmp_path / "x")]) == 1
    fingers = f"fingers = {load_sizes().tail.fingers}"
    sizes.write_text(edit(SIZES, "tail", fingers, fingers.replace("= ", "= = ")))
    assert schematic.main(["--sizes", str(sizes), "--out", str(tmp_path / "x")]) == 1
    assert not (tmp_path / "x").exists()
    assert capsys.readouterr().err.count("ilmos schematic:") == 3
