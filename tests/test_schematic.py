from pathlib import Path

import pytest

from ilmos import schematic
from ilmos.schematic import SchematicError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "swgm_core.spice"
SIZES = (ROOT / "design" / "swgm_core.toml").read_text()


def test_committed_schematic_is_the_writer_output():
    assert schematic.render() == schematic.SCHEMATIC.read_text()


def test_netlist_carries_the_finger_form_and_the_diffusions():
    # pair sources on 16 shared strips of 5 um x 0.38 um, 32 fingers: 0.95 pm2 and 5.38 um a
    # finger; pair drains on 12 shared strips and 8 row ends: (12 x 1.9 + 8 x 1.7) / 32 pm2
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make netlist before the tests")
    lines = NETLIST.read_text().splitlines()
    assert ("XM1 IFP RFP XA VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=32 as=0.95p ad=1.1375p "
            "ps=5.38u pd=6.705u") in lines
    assert ("XM3 XA LOA VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=16 as=1.04375p ad=0.95p "
            "ps=6.0425u pd=5.38u") in lines
    assert "XRL1 IFP VSS VSS rppd w=2e-6 l=3.97e-6 m=1 b=0" in lines


def test_changed_sizes_change_the_schematic(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.replace("fingers = 16", "fingers = 20"))
    text = schematic.render(sizes_path=sizes)
    assert text != schematic.SCHEMATIC.read_text()
    assert "name=M3\nl=0.13u\nw=5u\nng=1\nm=20\n" in text


def test_main_writes_elsewhere(tmp_path):
    out = tmp_path / "core.sch"
    assert schematic.main(["--out", str(out)]) == 0
    assert out.read_text() == schematic.SCHEMATIC.read_text()


@pytest.mark.parametrize("change, says", [
    (("{name=M6\n", "{name=M7\n"), "M7 of sg13_lv_pmos has no size"),
    (("{name=RL2\n", "{name=M6\n"), "M6 is a rppd"),
    (("{name=M5\n", "{name=M4\n"), "M4 appears twice"),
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


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert schematic.main(["--schematic", str(tmp_path / "none.sch"), "--out", str(tmp_path / "x")]) == 1
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.replace("[tail]", "[tails]"))
    assert schematic.main(["--sizes", str(sizes), "--out", str(tmp_path / "x")]) == 1
    sizes.write_text(SIZES.replace("fingers = 16", "fingers = = 16"))
    assert schematic.main(["--sizes", str(sizes), "--out", str(tmp_path / "x")]) == 1
    assert not (tmp_path / "x").exists()
    assert capsys.readouterr().err.count("ilmos schematic:") == 3
