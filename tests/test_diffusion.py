from collections import defaultdict
from pathlib import Path

import pytest

from ilmos import design, diffusion, spice
from ilmos.diffusion import DiffusionError, Junction, Widths

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "swgm_core.spice"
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


def test_every_finger_has_one_gate_edge_on_each_node():
    for fingers in (1, 2, 7, 16):
        for role in (diffusion.pair_role, diffusion.tail_role):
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
        if len(words) < 6 or words[5] != "sg13_lv_pmos":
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
    sums = extracted_sums(EXTRACTED)
    cases = {
        ("XA", "RFP"): core["pair"]["source"], ("IFP", "RFP"): core["pair"]["drain"],
        ("XB", "RFN"): core["pair"]["source"], ("IFN", "RFN"): core["pair"]["drain"],
        ("XA", "LOA"): core["tail"]["drain"], ("VDD", "LOA"): core["tail"]["source"],
        ("XB", "LOB"): core["tail"]["drain"], ("VDD", "LOB"): core["tail"]["source"],
    }
    for key, junction in cases.items():
        area, perimeter, sides = sums[key]
        assert area == pytest.approx(junction.area_um2, abs=1e-3), key
        assert perimeter == pytest.approx(junction.perimeter_um, abs=1e-3), key
    # hand values of the first cut (32 pair fingers, 16 tail fingers, 5 um each)
    assert core["pair"]["source"].area_um2 == pytest.approx(30.4)
    assert core["pair"]["source"].perimeter_um == pytest.approx(172.16)
    assert core["tail"]["drain"].area_um2 == pytest.approx(15.2)
    assert core["tail"]["drain"].perimeter_um == pytest.approx(86.08)

