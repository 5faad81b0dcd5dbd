import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import run_core_tran  # noqa: E402
import variants  # noqa: E402
from variants import VariantError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "variant_swgm_core.spice").read_text()
SIZES = CASES / "swgm_core_bias.toml"


def instance_line(text, name, block="swgm_core"):
    body = text.split(f".subckt {block} ", 1)[1].split(".ends", 1)[0]
    return next(line for line in body.splitlines() if line.split()[:1] == [name])


def value(line, parameter):
    return re.search(rf"\s{parameter}=(\S+)", line).group(1)


def changed_lines(before, after):
    return [(old, new) for old, new in zip(before.split("\n"), after.split("\n")) if old != new]


# NAMED VARIANTS

def test_narrow_transconductor_narrows_only_xm1():
    result = variants.named_variant(NETLIST, "narrow_transconductor")
    # 6u times 0.7
    assert value(instance_line(result, "XM1"), "w") == "4.2u"
    assert [old.split()[0] for old, _ in changed_lines(NETLIST, result)] == ["XM1"]
    assert instance_line(result, "XM1") == instance_line(NETLIST, "XM1").replace(" w=6u ", " w=4.2u ")


def test_long_switch_doubles_both_tails():
    result = variants.named_variant(NETLIST, "long_switch")
    assert [old.split()[0] for old, _ in changed_lines(NETLIST, result)] == ["XM3", "XM6"]
    for name in ("XM3", "XM6"):
        assert value(instance_line(result, name), "l") == "0.26u"
        assert value(instance_line(result, name), "w") == "4u"


def test_none_leaves_the_netlist_alone():
    assert variants.named_variant(NETLIST, "none") == NETLIST


def test_unknown_variant_fails():
    with pytest.raises(VariantError, match="variant 'nokit' is not one of"):
        variants.named_variant(NETLIST, "nokit")


def test_other_subcircuits_are_not_touched():
    result = variants.netlist_variant(NETLIST, {"XM1": {"w": 0.5, "l": 3}})
    assert instance_line(result, "XM1", "other") == instance_line(NETLIST, "XM1", "other")
    assert value(instance_line(result, "XM1"), "w") == "3u"
    assert value(instance_line(result, "XM1"), "l") == "0.45u"


# VALUE FORMS

@pytest.mark.parametrize("text, factor, expected", [
    ("5u", 0.7, "3.5u"),
    ("0.15u", 2, "0.3u"),
    ("5e-6", 0.7, "3.5e-06"),
    ("19.89e-6", 2, "3.978e-05"),
    (".5u", 2, "1u"),
    ("1meg", 2, "2meg"),
    ("1m", 2, "2m"),
    ("2U", 1.5, "3U"),
])
def test_values_keep_their_scale(text, factor, expected):
    assert variants.scaled(text, factor) == expected


@pytest.mark.parametrize("text", ["{wp}", "'2*wp'", "5x", "u5", "", "5e"])
def test_values_that_are_not_plain_numbers_fail(text):
    with pytest.raises(VariantError, match="not a plain SPICE number|unknown scale suffix"):
        variants.scaled(text, 2)


def test_resistor_w_in_exponent_form():
    result = variants.netlist_variant(NETLIST, {"XRL1": {"w": 0.5}})
    assert value(instance_line(result, "XRL1"), "w") == "1e-06"
    assert value(instance_line(result, "XRL2"), "w") == "2e-6"


def test_names_and_parameters_in_other_case():
    text = NETLIST.replace("XM1 IFP RFP XA VDD sg13_lv_pmos w=6u", "xm1 IFP RFP XA VDD sg13_lv_pmos W=6u")
    assert value(instance_line(variants.netlist_variant(text, {"XM1": {"w": 0.5}}), "xm1"), "W") == "3u"


def test_parameter_on_a_continuation_line():
    text = NETLIST.replace("XM1 IFP RFP XA VDD sg13_lv_pmos w=6u l=0.15u",
                           "XM1 IFP RFP XA VDD sg13_lv_pmos\n+ w=6u l=0.15u")
    result = variants.netlist_variant(text, {"XM1": {"l": 2}})
    assert "\n+ w=6u l=0.3u ng=1" in result


# FAULTS

@pytest.mark.parametrize("changes, says", [
    ({"XM9": {"w": 0.7}}, "instance XM9 is not in .subckt swgm_core"),
    ({"XM3": {"m": 2}}, "parameter 'm' is not one of w, l"),
    ({"XM3": {}}, "no parameter factors"),
    ({"XM3": 2}, "no parameter factors"),
    ({"XM3": {"l": 0}}, "not a positive number"),
    ({"XM3": {"l": -2}}, "not a positive number"),
    ({"XM3": {"l": float("nan")}}, "not a positive number"),
    ({"XM3": {"l": float("inf")}}, "not a positive number"),
    ({"XM3": {"l": True}}, "not a positive number"),
    ({"XM3": {"l": "2"}}, "not a positive number"),
    ({"XM3": {"l": 2}, "xm3": {"w": 2}}, "named twice"),
    (["XM3"], "must map instance names"),
])
def test_bad_changes_fail(changes, says):
    with pytest.raises(VariantError, match=says):
        variants.netlist_variant(NETLIST, changes)


def test_smallest_positive_factor_passes():
    result = variants.netlist_variant(NETLIST, {"XM3": {"l": 1e-3}})
    assert value(instance_line(result, "XM3"), "l") == "0.00013u"


def test_missing_w_fails():
    text = NETLIST.replace("XM1 IFP RFP XA VDD sg13_lv_pmos w=6u ", "XM1 IFP RFP XA VDD sg13_lv_pmos ")
    with pytest.raises(VariantError, match="XM1 has 0 w= values, expected one"):
        variants.netlist_variant(text, {"XM1": {"w": 0.7}})


def test_doubled_w_fails():
    text = NETLIST.replace("XM1 IFP RFP XA VDD sg13_lv_pmos w=6u ", "XM1 IFP RFP XA VDD sg13_lv_pmos w=6u w=6u ")
    with pytest.raises(VariantError, match="XM1 has 2 w= values"):
        variants.netlist_variant(text, {"XM1": {"w": 0.7}})


def test_w_inside_another_name_is_not_taken():
    text = NETLIST.replace(" w=6u l=0.15u ng=1 m=28 as=1.14p", " pw=6u l=0.15u ng=1 m=28 as=1.14p", 1)
    with pytest.raises(VariantError, match="XM1 has 0 w= values"):
        variants.netlist_variant(text, {"XM1": {"w": 0.7}})


def test_duplicate_instance_fails():
    line = instance_line(NETLIST, "XM2")
    text = NETLIST.replace(line, line + "\n" + line.replace("IFN RFN", "IFP RFP"))
    with pytest.raises(VariantError, match="instance XM2 appears twice"):
        variants.netlist_variant(text, {"XM1": {"w": 0.7}})


@pytest.mark.parametrize("change, says", [
    ((".subckt swgm_core ", ".subckt swgm_other "), "0 .subckt swgm_core blocks"),
    ((".subckt other A B", ".subckt swgm_core A B"), "2 .subckt swgm_core blocks"),
    (("XM8 IFN VBLEED VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=12 as=1.2p ad=0.95p ps=7.14667u pd=5.38u\n.ends",
      "XM8 IFN VBLEED VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=12 as=1.2p ad=0.95p ps=7.14667u pd=5.38u"),
     "has no .ends"),
])
def test_missing_or_doubled_block_fails(change, says):
    text = NETLIST.replace(*change)
    assert text != NETLIST
    with pytest.raises(VariantError, match=says):
        variants.named_variant(text, "none")


def test_empty_netlist_fails():
    with pytest.raises(VariantError, match="0 .subckt swgm_core blocks"):
        variants.named_variant("", "narrow_transconductor")


# SCHEMATIC NETLIST

def test_variants_of_the_schematic_scale_its_own_sizes():
    path = run_core_tran.SCHEMATIC
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlist before the tests")
    drawn = path.read_text()
    for name, changes in variants.VARIANTS.items():
        result = variants.named_variant(drawn, name)
        assert len(changed_lines(drawn, result)) == len(changes)
        for instance, factors in changes.items():
            for parameter, factor in factors.items():
                before = variants.scaled(value(instance_line(drawn, instance), parameter), factor)
                assert value(instance_line(result, instance), parameter) == before


# TRANSIENT RUNNER

def test_transient_runner_puts_a_variant_one_level_down(tmp_path, stand_in, monkeypatch, capsys):
    # the stand-in writes samples that the post script refuses, so main fails after the runs
    stand_in('echo "op_i_b_ma = 2.0"; echo "0 0" > core_tran.txt')
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("NETLIST", str(netlist))
    monkeypatch.setenv("RUN_DIR", str(tmp_path / "runs"))
    arguments = ["--sizes", str(SIZES), "--corner", "tt", "--jobs", "2",
                 "--variant", "none", "--variant", "long_switch"]
    assert run_core_tran.main(arguments) == 1
    assert "core_tran.txt" in capsys.readouterr().err
    for case, _ in run_core_tran.CASES:
        assert (tmp_path / "runs" / "tt" / case / "core_netlist.spice").read_text() == NETLIST
        varied = (tmp_path / "runs" / "long_switch" / "tt" / case / "core_netlist.spice").read_text()
        assert varied == variants.named_variant(NETLIST, "long_switch")


def test_transient_runner_defaults_to_the_netlist_as_drawn(tmp_path, stand_in, monkeypatch):
    stand_in('echo "op_i_b_ma = 2.0"; echo "0 0" > core_tran.txt')
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("NETLIST", str(netlist))
    monkeypatch.setenv("RUN_DIR", str(tmp_path / "runs"))
    assert run_core_tran.main(["--sizes", str(SIZES), "--corner", "tt", "--jobs", "1"]) == 1
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["tt"]


def test_transient_runner_fails_on_a_netlist_without_the_instance(tmp_path, stand_in, monkeypatch, capsys):
    stand_in('echo "op_i_b_ma = 2.0"; echo "0 0" > core_tran.txt')
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST.replace("XM3 XA", "XT3 XA"))
    monkeypatch.setenv("NETLIST", str(netlist))
    monkeypatch.setenv("RUN_DIR", str(tmp_path / "runs"))
    assert run_core_tran.main(["--sizes", str(SIZES), "--corner", "tt", "--variant", "long_switch"]) == 1
    assert "instance XM3 is not in .subckt swgm_core" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_transient_runner_refuses_an_unknown_variant(capsys):
    with pytest.raises(SystemExit):
        run_core_tran.main(["--variant", "nokit"])
    assert "invalid choice: 'nokit'" in capsys.readouterr().err
