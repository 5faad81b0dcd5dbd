from collections import defaultdict
from pathlib import Path

import pytest

from ilmos import design, diffusion, spice
from ilmos.diffusion import DiffusionError, Junction, Widths

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "swgm_core.spice"
FIRST_CUT = ROOT / "tests" / "cases" / "swgm_core_bias.toml"
WIDTHS = Widths(end_um=0.34, inner_um=0.38)
SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "m": 1e-3}


def metres(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


# KIT WIDTHS

@pytest.mark.parametrize("device", diffusion.DEVICES)
def test_kit_widths(device):
    assert diffusion.kit_widths(device) == Widths(end_um=pytest.approx(0.34), inner_um=pytest.approx(0.38))


def test_unknown_device_and_kit_fail():
    with pytest.raises(DiffusionError, match="unknown device"):
        diffusion.kit_widths("sg13_hv_pmos")
    with pytest.raises(spice.SpiceError, match="nokit"):
        diffusion.kit_widths(kit="nokit")


@pytest.mark.parametrize("line, says", [
    ("+ w=0.35u z1=0.34e-6\n", "sets no z2"),
    ("+ w=0.35u z1=0 z2=0.38e-6\n", "not positive"),
    ("", "sets no z1"),
])
def test_garbled_model_file_fails(tmp_path, monkeypatch, line, says):
    folder = tmp_path / "ngspice"
    (folder / "models").mkdir(parents=True)
    (folder / diffusion.MODEL_FILE).write_text(f".subckt sg13_lv_pmos d g s b\n{line}.ends\n")
    monkeypatch.setattr(spice, "models_folder", lambda kit=spice.KIT: folder)
    with pytest.raises(DiffusionError, match=says):
        diffusion.kit_widths()


def test_model_file_without_the_device_fails(tmp_path, monkeypatch):
    folder = tmp_path / "ngspice"
    (folder / "models").mkdir(parents=True)
    (folder / diffusion.MODEL_FILE).write_text(".subckt sg13_lv_nmos d g s b\n+ z1=1e-6 z2=1e-6\n")
    monkeypatch.setattr(spice, "models_folder", lambda kit=spice.KIT: folder)
    with pytest.raises(DiffusionError, match="no .subckt sg13_lv_pmos"):
        diffusion.kit_widths()


# STRIP ARITHMETIC

def test_lone_finger_is_the_kit_default():
    # AS = w z1 and PS = 2 (w + z1) for ng = 1
    lone = diffusion.lone_finger(5.0, WIDTHS)
    assert lone.area_um2 == pytest.approx(1.7)
    assert lone.perimeter_um == pytest.approx(10.68)
    assert (lone.sti_um, lone.gate_um) == (pytest.approx(5.68), 5.0)


def test_first_cut_unit_strips():
    # 8 fingers of 5 um: sources on the four inner odd strips, drains on three inner strips
    # and both ends
    unit = diffusion.row(8, 5.0, diffusion.pair_role, WIDTHS)
    assert unit["source"] == Junction(pytest.approx(4 * 1.9), pytest.approx(4 * 0.76), pytest.approx(40.0))
    assert unit["drain"].area_um2 == pytest.approx(3 * 1.9 + 2 * 1.7)
    assert unit["drain"].sti_um == pytest.approx(3 * 0.76 + 2 * 5.68)
    assert unit["drain"].gate_um == pytest.approx(40.0)


def test_placeholder_bleed_unit_strips():
    # 6 fingers of 5 um: sources on both row ends and strips 2 and 4, drains on the three
    # odd strips, all shared
    unit = diffusion.row(6, 5.0, diffusion.bleed_role, WIDTHS)
    assert unit["drain"] == Junction(pytest.approx(3 * 1.9), pytest.approx(3 * 0.76),
                                     pytest.approx(30.0))
    assert unit["source"].area_um2 == pytest.approx(2 * 1.9 + 2 * 1.7)
    assert unit["source"].sti_um == pytest.approx(2 * 0.76 + 2 * 5.68)
    assert unit["source"].gate_um == pytest.approx(30.0)


@pytest.mark.parametrize("fingers", [2, 4, 12])
def test_bleed_drain_takes_only_shared_strips(fingers):
    unit = diffusion.row(fingers, 5.0, diffusion.bleed_role, WIDTHS)
    assert unit["drain"].sti_um == pytest.approx(fingers / 2 * 2 * WIDTHS.inner_um)
    assert unit["source"].sti_um == pytest.approx((fingers / 2 - 1) * 2 * WIDTHS.inner_um
                                                  + 2 * (5.0 + 2 * WIDTHS.end_um))


def test_bleed_junctions_cover_every_unit(tmp_path):
    sizes = design.load_sizes()
    bleed = diffusion.bleed_junctions(sizes, WIDTHS)
    assert bleed["source"].area_um2 == pytest.approx(14.4)
    assert bleed["source"].perimeter_um == pytest.approx(85.76)
    assert bleed["drain"].area_um2 == pytest.approx(11.4)
    assert bleed["drain"].perimeter_um == pytest.approx(64.56)
    # the same 12 fingers in three units of 4 add two row ends
    path = tmp_path / "sizes.toml"
    text = design.DEFAULT.read_text()
    start = text.index("[bleed]")
    path.write_text(text[:start] + text[start:].replace("units = 2", "units = 3"))
    three = diffusion.bleed_junctions(design.load_sizes(path), WIDTHS)
    assert three["source"].area_um2 == pytest.approx(3 * (2 * 1.7 + 1.9))
    assert three["drain"].area_um2 == pytest.approx(11.4)


def test_every_finger_has_one_gate_edge_on_each_node():
    for fingers in (1, 2, 7, 16):
        for role in (diffusion.pair_role, diffusion.tail_role, diffusion.bleed_role):
            nodes = diffusion.row(fingers, 2.5, role, WIDTHS)
            assert nodes["source"].gate_um == pytest.approx(fingers * 2.5)
            assert nodes["drain"].gate_um == pytest.approx(fingers * 2.5)


def test_per_finger_share():
    assert Junction(30.4, 12.16, 160.0).per_finger(32) == (pytest.approx(0.95), pytest.approx(5.38))
    with pytest.raises(DiffusionError, match="at least one finger"):
        Junction(1.0, 1.0, 1.0).per_finger(0)


@pytest.mark.parametrize("fingers, strips, says", [
    (8, [9], "do not lie"),
    (8, [-1], "do not lie"),
    (8, [], "do not lie"),
    (0, [0], "at least one finger"),
])
def test_bad_rows_fail(fingers, strips, says):
    with pytest.raises(DiffusionError, match=says):
        diffusion.node(fingers, 5.0, strips, WIDTHS)


def test_bad_strip_fails():
    with pytest.raises(DiffusionError):
        diffusion.strip(0.0, 0.38, True)


# AGAINST MAGIC'S EXTRACTION

def extracted_sums(path):
    """AS and PS summed over the fingers of Magic's netlist, by (node, gate net)."""
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract before the tests")
    sums = defaultdict(lambda: [0.0, 0.0, 0])
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 6 or words[5] not in diffusion.DEVICES:
            continue
        drain, gate, source = words[1:4]
        values = dict(word.split("=") for word in words[6:])
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            entry = sums[(node.upper(), gate)]
            entry[0] += metres(values[area]) * 1e12
            entry[1] += metres(values[perimeter]) * 1e6
            entry[2] += 1
    return sums


def test_core_junctions_match_magic_extraction():
    sizes = design.load_sizes()
    core = diffusion.core_junctions(sizes, diffusion.kit_widths())
    bleed = diffusion.bleed_junctions(sizes, diffusion.kit_widths("sg13_lv_nmos"))
    sums = extracted_sums(EXTRACTED)
    cases = {
        ("XA", "RFP"): core["pair"]["source"], ("IFP", "RFP"): core["pair"]["drain"],
        ("XB", "RFN"): core["pair"]["source"], ("IFN", "RFN"): core["pair"]["drain"],
        ("XA", "LOA"): core["tail"]["drain"], ("VDD", "LOA"): core["tail"]["source"],
        ("XB", "LOB"): core["tail"]["drain"], ("VDD", "LOB"): core["tail"]["source"],
        ("IFP", "VBLEED"): bleed["drain"], ("IFN", "VBLEED"): bleed["drain"],
        ("VSS", "VBLEED"): bleed["source"] * 2,
    }
    for key, junction in cases.items():
        area, perimeter, sides = sums[key]
        assert area == pytest.approx(junction.area_um2, abs=1e-3), key
        assert perimeter == pytest.approx(junction.perimeter_um, abs=1e-3), key

    # closed-form values of the sized core
    # A shared strip of a 5 um finger is 5 x 0.38 = 1.9 um2 with 2 x 0.38 + 2 x 5 = 10.76 um
    # of edge. The pair's 4 units of 8 fingers hold their sources on 4 shared strips each,
    # 16 x 1.9 = 30.4 um2 and 16 x 10.76 = 172.16 um. The tail's 22 fingers hold its drain on
    # the 11 odd strips, 11 x 1.9 = 20.9 um2 and 11 x 10.76 = 118.36 um, and its sources on
    # 10 shared strips and both row ends (5 x 0.34 = 1.7 um2 and 5 + 2 x 0.34 + 5 = 10.68 um
    # each), 22.4 um2 and 128.96 um.
    assert (sizes.pair_units, sizes.unit_fingers, sizes.tail.fingers) == (4, 8, 22), (
        "the values below are worked for 4 pair units of 8 fingers and 22 tail fingers")
    assert (sizes.pair.w_finger_um, sizes.tail.w_finger_um) == (5.0, 5.0)
    assert core["pair"]["source"].area_um2 == pytest.approx(30.4)
    assert core["pair"]["source"].perimeter_um == pytest.approx(172.16)
    assert core["tail"]["drain"].area_um2 == pytest.approx(20.9)
    assert core["tail"]["drain"].perimeter_um == pytest.approx(118.36)
    assert core["tail"]["source"].area_um2 == pytest.approx(22.4)
    assert core["tail"]["source"].perimeter_um == pytest.approx(128.96)


def test_first_cut_core_junctions():
    # 16 tail fingers of 5 um hold the drain on 8 shared strips, 8 x 1.9 = 15.2 um2 and
    # 8 x 10.76 = 86.08 um, and the sources on 7 shared strips and both row ends,
    # 7 x 1.9 + 2 x 1.7 = 16.7 um2 and 7 x 10.76 + 2 x 10.68 = 96.68 um
    core = diffusion.core_junctions(design.load_sizes(FIRST_CUT), WIDTHS)
    assert core["pair"]["source"].area_um2 == pytest.approx(30.4)
    assert core["pair"]["source"].perimeter_um == pytest.approx(172.16)
    assert core["tail"]["drain"].area_um2 == pytest.approx(15.2)
    assert core["tail"]["drain"].perimeter_um == pytest.approx(86.08)
    assert core["tail"]["source"].area_um2 == pytest.approx(16.7)
    assert core["tail"]["source"].perimeter_um == pytest.approx(96.68)

