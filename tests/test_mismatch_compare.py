import csv
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import run_core_tran  # noqa: E402
import run_mismatch_compare as compare  # noqa: E402
from run_core_tran import BenchError  # noqa: E402

CORE = ".subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN VBLEED\n.ends\n"
CASES = Path(__file__).resolve().parent / "cases"
SIZES = CASES / "swgm_core_bias.toml"

# CLAMP CURRENTS
# dI_A = 5 uA and dI_B = -20 uA, so the imbalance is 25 uA. G_dm,A = -10 mA/V and G_dm,B = 10 mA/V
# differ by 20 mA/V, G_cm,A = 4+5j uA/V and G_cm,B = -2-3j uA/V by 6+8j uA/V of magnitude 10 uA/V,
# so the MCMRR is 20 log10(2000) = 66.0206 dB. The DC step moves dI by -20 uA over 2 mV, -10 mA/V.
CURRENTS = {
    "mc_a_ifp": 110e-6, "mc_a_ifn": 105e-6,
    "mc_b_ifp": 100e-6, "mc_b_ifn": 120e-6,
    "mc_a_dm_ifp": -5e-3 + 0j, "mc_a_dm_ifn": 5e-3 + 0j,
    "mc_b_dm_ifp": 5e-3 + 0j, "mc_b_dm_ifn": -5e-3 + 0j,
    "mc_a_cm_ifp": 3.04e-4 + 1.0e-5j, "mc_a_cm_ifn": 3.00e-4 + 5e-6j,
    "mc_b_cm_ifp": 3.00e-4 + 2e-6j, "mc_b_cm_ifn": 3.02e-4 + 5e-6j,
    "mc_a_repeat_ifp": 110e-6, "mc_a_repeat_ifn": 105e-6,
    "mc_a_step_up_ifp": 100e-6, "mc_a_step_up_ifn": 110e-6,
    "mc_a_step_down_ifp": 110e-6, "mc_a_step_down_ifn": 100e-6,
}
EXPECTED_MCMRR_DB = 66.02059991327962


def sample_log(**changes):
    """An ngspice log that prints the clamp currents, complex ones as _re and _im."""
    values = {**CURRENTS, **changes}
    lines = ["Circuit: swgm_core mismatch sample", "No. of Data Rows : 1"]
    for name, value in values.items():
        if value is None:
            continue
        if isinstance(value, complex):
            lines += [f"{name}_re = {value.real:.12e}", f"{name}_im = {value.imag:.12e}"]
        else:
            lines.append(f"{name} = {value if isinstance(value, str) else format(value, '.12e')}")
    return "\n".join(lines) + "\n"


# PER-SAMPLE ARITHMETIC

def test_mcmrr_of_known_gains():
    assert compare.mcmrr_db(-10e-3, 10e-3, 4e-6 + 5e-6j, -2e-6 - 3e-6j) == pytest.approx(EXPECTED_MCMRR_DB, abs=1e-9)


def test_mcmrr_keeps_its_value_with_the_states_swapped():
    assert compare.mcmrr_db(10e-3, -10e-3, -2e-6 - 3e-6j, 4e-6 + 5e-6j) == pytest.approx(EXPECTED_MCMRR_DB, abs=1e-9)


def test_mcmrr_takes_the_complex_difference():
    # magnitudes alone would give equal G_cm in both states here
    assert compare.mcmrr_db(-10e-3, 10e-3, 5e-6j, -5e-6j) == pytest.approx(20 * math.log10(2000), abs=1e-9)


def test_imbalance_is_state_a_less_state_b():
    assert compare.imbalance_ua(5e-6, -20e-6) == pytest.approx(25.0, abs=1e-9)
    assert compare.imbalance_ua(-20e-6, 5e-6) == pytest.approx(-25.0, abs=1e-9)


def test_differential_current_is_ifp_less_ifn():
    assert compare.differential(110e-6, 105e-6) == pytest.approx(5e-6, abs=1e-15)
    assert compare.differential(105e-6, 110e-6) == pytest.approx(-5e-6, abs=1e-15)


def test_sample_from_a_log():
    sample = compare.sample_from_log(sample_log(), 7, 0.5)
    assert sample.seed == 7 and sample.wall_s == 0.5
    assert sample.di_a == pytest.approx(5e-6, abs=1e-15)
    assert sample.di_b == pytest.approx(-20e-6, abs=1e-15)
    assert sample.gdm_a == pytest.approx(-10e-3 + 0j, abs=1e-12)
    assert sample.gdm_b == pytest.approx(10e-3 + 0j, abs=1e-12)
    assert sample.gcm_a == pytest.approx(4e-6 + 5e-6j, abs=1e-15)
    assert sample.gcm_b == pytest.approx(-2e-6 - 3e-6j, abs=1e-15)
    assert sample.gdm_a_dc == pytest.approx(-10e-3, abs=1e-12)
    assert sample.mcmrr_db == pytest.approx(EXPECTED_MCMRR_DB, abs=1e-6)
    assert sample.imbalance_ua == pytest.approx(25.0, abs=1e-6)


def test_sample_with_the_states_swapped_flips_the_imbalance_only():
    swapped = {}
    for name in ("ifp", "ifn", "dm_ifp", "dm_ifn", "cm_ifp", "cm_ifn"):
        swapped[f"mc_a_{name}"], swapped[f"mc_b_{name}"] = CURRENTS[f"mc_b_{name}"], CURRENTS[f"mc_a_{name}"]
    swapped.update(mc_a_repeat_ifp=CURRENTS["mc_b_ifp"], mc_a_repeat_ifn=CURRENTS["mc_b_ifn"],
                   mc_a_step_up_ifp=CURRENTS["mc_a_step_down_ifp"], mc_a_step_up_ifn=CURRENTS["mc_a_step_down_ifn"],
                   mc_a_step_down_ifp=CURRENTS["mc_a_step_up_ifp"], mc_a_step_down_ifn=CURRENTS["mc_a_step_up_ifn"])
    sample = compare.sample_from_log(sample_log(**swapped), 1)
    assert sample.imbalance_ua == pytest.approx(-25.0, abs=1e-6)
    assert sample.mcmrr_db == pytest.approx(EXPECTED_MCMRR_DB, abs=1e-6)


# FACTOR OF 2
# A deck that drove 0.5 V ac on one pin only, or 1 V on each, would give half or twice the
# differential gain, which the DC step of the same state catches.

@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_differential_drive_off_by_two_fails(scale):
    changes = {f"mc_{state}_dm_{clamp}": CURRENTS[f"mc_{state}_dm_{clamp}"] * scale
               for state in "ab" for clamp in ("ifp", "ifn")}
    with pytest.raises(BenchError, match=r"from the DC step.*over 5%"):
        compare.sample_from_log(sample_log(**changes), 1)


def test_differential_drive_of_the_wrong_sign_fails():
    changes = {f"mc_{state}_dm_{clamp}": -CURRENTS[f"mc_{state}_dm_{clamp}"] for state in "ab" for clamp in ("ifp", "ifn")}
    with pytest.raises(BenchError, match="from the DC step"):
        compare.sample_from_log(sample_log(**changes), 1)


@pytest.mark.parametrize("scale, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_drive_scale_limit(scale, passes):
    changes = {f"mc_a_dm_{clamp}": CURRENTS[f"mc_a_dm_{clamp}"] * scale for clamp in ("ifp", "ifn")}
    if passes:
        assert compare.sample_from_log(sample_log(**changes), 1).gdm_a == pytest.approx(-10e-3 * scale + 0j, abs=1e-12)
    else:
        with pytest.raises(BenchError, match="from the DC step"):
            compare.sample_from_log(sample_log(**changes), 1)


def test_quadrature_part_of_the_differential_gain_passes():
    changes = {"mc_a_dm_ifp": -5e-3 + 1e-3j, "mc_a_dm_ifn": 5e-3 - 1e-3j}
    assert compare.sample_from_log(sample_log(**changes), 1).gdm_a == pytest.approx(-10e-3 + 2e-3j, abs=1e-12)


def test_flat_dc_step_fails():
    with pytest.raises(BenchError, match="DC step moves no differential current"):
        compare.sample_from_log(sample_log(mc_a_step_up_ifp=105e-6, mc_a_step_up_ifn=105e-6,
                                         mc_a_step_down_ifp=105e-6, mc_a_step_down_ifn=105e-6), 1)


# FAILED SAMPLES

def test_equal_common_mode_gains_fail():
    with pytest.raises(BenchError, match="G_cm of states A and B are equal"):
        compare.sample_from_log(sample_log(mc_b_cm_ifp=CURRENTS["mc_a_cm_ifp"], mc_b_cm_ifn=CURRENTS["mc_a_cm_ifn"]), 3)


def test_zero_common_mode_gains_fail():
    zero = {f"mc_{state}_cm_{clamp}": 0j for state in "ab" for clamp in ("ifp", "ifn")}
    with pytest.raises(BenchError, match="G_cm of states A and B are equal"):
        compare.sample_from_log(sample_log(**zero), 1)


def test_equal_differential_gains_fail():
    with pytest.raises(BenchError, match="G_dm of states A and B are equal"):
        compare.mcmrr_db(-10e-3, -10e-3, 4e-6, -2e-6)


@pytest.mark.parametrize("gains", [(math.nan, 10e-3, 4e-6, -2e-6), (-10e-3, complex(10e-3, math.inf), 4e-6, -2e-6),
                                   (-10e-3, 10e-3, complex(math.nan, 0), -2e-6), (-10e-3, 10e-3, 4e-6, math.inf)])
def test_non_finite_gain_fails(gains):
    with pytest.raises(BenchError, match="is not finite"):
        compare.mcmrr_db(*gains)


@pytest.mark.parametrize("currents", [(math.nan, 0.0), (0.0, math.inf)])
def test_non_finite_current_fails(currents):
    with pytest.raises(BenchError, match="is not finite"):
        compare.imbalance_ua(*currents)


@pytest.mark.parametrize("changes, message", [
    ({"mc_a_dm_ifp": None}, "lacks mc_a_dm_ifp_re, mc_a_dm_ifp_im"),
    ({"mc_b_ifn": None}, "lacks mc_b_ifn"),
    ({"mc_a_repeat_ifp": None}, "lacks mc_a_repeat_ifp"),
    ({"mc_a_step_down_ifn": None}, "lacks mc_a_step_down_ifn"),
    ({"mc_b_ifp": "nan"}, "mc_b_ifp = nan is not finite"),
    ({"mc_a_step_up_ifp": "-inf"}, "is not finite"),
    ({"mc_a_ifn": "1.05e-04,2.0e-06"}, "unparsed line mc_a_ifn"),
    ({"mc_a_ifn": "1.0.5e-04"}, "unparsed line mc_a_ifn"),
    ({"mc_a_ifn": "no"}, "unparsed line mc_a_ifn"),
])
def test_garbled_or_missing_figure_fails(changes, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        compare.sample_from_log(sample_log(**changes), 1)


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="mc_a_ifp is printed twice"):
        compare.sample_from_log(sample_log() + "mc_a_ifp = 1.1e-04\n", 1)


def test_empty_log_fails():
    with pytest.raises(BenchError, match="the log lacks mc_a_ifp"):
        compare.sample_from_log("", 5)


@pytest.mark.parametrize("clamp", ["ifp", "ifn"])
@pytest.mark.parametrize("shift, passes", [(0.9e-9, True), (-0.9e-9, True), (1.1e-9, False), (-1.1e-9, False)])
def test_repeated_op_limit(clamp, shift, passes):
    log = sample_log(**{f"mc_a_repeat_{clamp}": CURRENTS[f"mc_a_{clamp}"] + shift})
    if passes:
        compare.sample_from_log(log, 1)
    else:
        with pytest.raises(BenchError, match="draw changed between analyses"):
            compare.sample_from_log(log, 1)


# CORNER INCLUDE

def sizes_with_v_if(tmp_path, value):
    """The test sizing file with v_if of [bias.tt] replaced, or removed for None."""
    text = SIZES.read_text()
    head, tail = text.split("[bias.tt]\n", 1)
    section, rest = tail.split("\n\n", 1)
    lines = [line for line in section.splitlines() if not line.startswith("v_if")]
    if value is not None:
        lines.append(f"v_if = {value}")
    path = tmp_path / "sizes.toml"
    path.write_text(head + "[bias.tt]\n" + "\n".join(lines) + "\n\n" + rest)
    return path


def test_include_takes_the_mismatch_section_and_the_clamp_level():
    corner = run_core_tran.load_corner("tt", SIZES)
    lines = compare.mismatch_include(corner).splitlines()
    assert lines[0].startswith("* Corner tt, generated by benches/run_core_tran.py")
    assert "benches/run_mismatch_compare.py" in lines[1]
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in lines
    assert ".lib cornerMOSlv.lib mos_tt" not in lines
    assert ".lib cornerRES.lib res_typ" in lines
    assert lines[-1] == ".param v_if=0.2739"


def test_include_without_the_kit_section_fails(monkeypatch):
    corner = run_core_tran.load_corner("tt", SIZES)
    monkeypatch.setattr(run_core_tran, "corner_include", lambda corner: "* corner\n.temp 27\n")
    with pytest.raises(BenchError, match="no single line '.lib cornerMOSlv.lib mos_tt'"):
        compare.mismatch_include(corner)


def test_sizing_without_v_if_fails(tmp_path):
    corner = run_core_tran.load_corner("tt", sizes_with_v_if(tmp_path, None))
    with pytest.raises(BenchError, match=r"\[bias.tt\] of .* lacks v_if"):
        compare.mismatch_include(corner)


@pytest.mark.parametrize("value, passes", [(0.001, True), (0.0, False), (1.199, True), (1.2, False), (-0.1, False)])
def test_clamp_level_limit(tmp_path, value, passes):
    corner = run_core_tran.load_corner("tt", sizes_with_v_if(tmp_path, value))
    if passes:
        assert compare.mismatch_include(corner).splitlines()[-1] == f".param v_if={value!r}"
    else:
        with pytest.raises(BenchError, match="outside 0 to vdd"):
            compare.mismatch_include(corner)


def test_deck_drives_one_volt_differential_and_one_volt_common_mode():
    deck = compare.DECK.read_text()
    assert re.search(r"^VRFP rfp 0 DC \{vb\} AC 0\.5 0$", deck, re.MULTILINE)
    assert re.search(r"^VRFN rfn 0 DC \{vb\} AC 0\.5 180$", deck, re.MULTILINE)
    for line in ("alter vrfp acmag = 1", "alter vrfn acmag = 1", "alter vrfn acphase = 0",
                 "alter vrfp acmag = 0.5", "alter vrfn acmag = 0.5", "alter vrfn acphase = 180"):
        assert deck.count(line + "\n") == 1, line
    for name in compare.PRINTED:
        assert re.search(rf"^print .*\b{name}\b", deck, re.MULTILINE), name
    # a reset or alterparam would read the netlist again and redraw the mismatch
    assert not re.search(r"^\s*(reset|alterparam)\b", deck, re.MULTILINE)


# RUNNER WITH A STAND-IN NGSPICE

@pytest.fixture
def stand_in_runs(tmp_path, stand_in, monkeypatch):
    """main() on a stand-in ngspice that prints the given log, with both netlists made for the test."""
    netlist = tmp_path / "core.spice"
    netlist.write_text("** written for this test\n" + CORE)
    monkeypatch.setattr(compare, "NETLISTS", {"schematic": netlist, "extracted": netlist})
    monkeypatch.setenv("RUN_DIR", str(tmp_path / "runs"))

    def install(log, code=0):
        printed = tmp_path / "printed.log"
        printed.write_text(log)
        stand_in(f'cat "{printed}"; exit {code}')
        return tmp_path / "runs"

    return install


def test_main_writes_one_folder_per_seed_with_its_own_seed(stand_in_runs, capsys):
    runs = stand_in_runs(sample_log())
    assert compare.main(["--samples", "3", "--jobs", "2", "--sizes", str(SIZES)]) == 0
    for name in ("schematic", "extracted"):
        for seed in (1, 2, 3):
            deck = (runs / name / f"seed_{seed:03d}" / "core_mismatch_ac.sp").read_text().splitlines()
            assert deck[1] == f".option seed={seed}"
            assert (runs / name / f"seed_{seed:03d}" / "corner.spice").read_text().count("mos_tt_mismatch") == 1
        rows = list(csv.reader((runs / f"{name}.csv").read_text().splitlines()[1:]))
        assert tuple(rows[0]) == compare.COLUMNS
        assert [row[0] for row in rows[1:]] == ["1", "2", "3"]
        assert float(rows[1][1]) == pytest.approx(EXPECTED_MCMRR_DB, abs=1e-5)
    figures = (runs / "figures.txt").read_text()
    assert figures.startswith("# Generated by benches/run_mismatch_compare.py")
    assert "schematic_mcmrr_db_mean = 66.021" in figures and "extracted_sets_of_40 = 0" in figures
    assert "jobs = 2" in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    (["--samples", "1"], "--samples 1 is under 2"),
    (["--jobs", "0"], "--jobs 0 is outside 1 to 4"),
    (["--jobs", "5"], "--jobs 5 is outside 1 to 4"),
])
def test_counts_past_their_limits_fail(stand_in_runs, capsys, arguments, message):
    runs = stand_in_runs(sample_log())
    assert compare.main(arguments + ["--sizes", str(SIZES)]) == 1
    assert message in capsys.readouterr().err
    assert not runs.exists()


@pytest.mark.parametrize("arguments", [["--samples", "2", "--jobs", "1"], ["--samples", "2", "--jobs", "4"]])
def test_counts_at_their_limits_pass(stand_in_runs, arguments):
    stand_in_runs(sample_log())
    assert compare.main(arguments + ["--netlist", "schematic", "--sizes", str(SIZES)]) == 0


def test_failed_run_fails_main_and_leaves_no_figures(stand_in_runs, capsys):
    runs = stand_in_runs(sample_log())
    assert compare.main(["--samples", "2", "--netlist", "schematic", "--sizes", str(SIZES)]) == 0
    stand_in_runs(sample_log(), code=1)
    assert compare.main(["--samples", "2", "--netlist", "schematic", "--sizes", str(SIZES)]) == 1
    error = capsys.readouterr().err
    assert "schematic seed 1: core_mismatch_ac: ngspice exit code 1" in error and "schematic seed 2:" in error
    assert not (runs / "figures.txt").exists() and not (runs / "schematic.csv").exists()


def test_garbled_run_fails_main(stand_in_runs, capsys):
    stand_in_runs(sample_log(mc_b_ifn="1.2e-04x"))
    assert compare.main(["--samples", "2", "--netlist", "extracted", "--sizes", str(SIZES)]) == 1
    assert "extracted seed 1: unparsed line mc_b_ifn = 1.2e-04x" in capsys.readouterr().err


def test_silent_run_fails_main(stand_in_runs, capsys):
    stand_in_runs("")
    assert compare.main(["--samples", "2", "--netlist", "schematic", "--sizes", str(SIZES)]) == 1
    assert "schematic seed 2: the log lacks mc_a_ifp" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", CORE.replace("IFP IFN", "IFN IFP"), CORE.replace("swgm_core", "other")])
def test_netlist_without_the_core_is_refused(tmp_path, stand_in_runs, monkeypatch, capsys, text):
    runs = stand_in_runs(sample_log())
    netlist = tmp_path / "broken.spice"
    netlist.write_text(text)
    monkeypatch.setitem(compare.NETLISTS, "extracted", netlist)
    assert compare.main(["--samples", "2", "--sizes", str(SIZES)]) == 1
    assert re.search("not found|expected .subckt", capsys.readouterr().err)
    assert not runs.exists()


def test_missing_netlist_is_refused(tmp_path, stand_in_runs, monkeypatch, capsys):
    stand_in_runs(sample_log())
    monkeypatch.setitem(compare.NETLISTS, "schematic", tmp_path / "absent.spice")
    assert compare.main(["--samples", "2", "--netlist", "schematic", "--sizes", str(SIZES)]) == 1
    assert "absent.spice not found" in capsys.readouterr().err


# SUMMARY

def samples_with(mcmrr_values):
    """Samples whose MCMRR takes the given values, G_dm held and G_cm scaled."""
    samples = []
    for seed, value in enumerate(mcmrr_values, start=1):
        cm = 20e-3 / 10 ** (value / 20)
        samples.append(compare.Sample(seed, 1e-6 * seed, 0.0, -10e-3, 10e-3, cm / 2, -cm / 2, -10e-3, 0.1))
    return samples


@pytest.mark.parametrize("count, sets", [(39, 0), (40, 1), (79, 1), (80, 2), (200, 5)])
def test_summary_takes_whole_sets_of_40(count, sets):
    lines = compare.summary("schematic", samples_with([60.0 + (seed % 7) for seed in range(count)]), 1.0)
    assert f"schematic_sets_of_40 = {sets}" in lines
    assert len([line for line in lines if "minus_3sigma" in line]) == sets


def test_summary_figures_closed_form():
    values = [70.0, 74.0] * 20 + [60.0] * 39 + [64.0]
    lines = dict(line.split(" = ") for line in compare.summary("extracted", samples_with(values), 12.34))
    assert float(lines["extracted_samples"]) == 80
    assert float(lines["extracted_mcmrr_db_mean"]) == pytest.approx(66.05, abs=1e-3)
    # set 1 alternates 70 and 74: mean 72, sample sigma 2 sqrt(40/39)
    assert float(lines["extracted_mcmrr_db_mean_minus_3sigma_seeds_1_40"]) == pytest.approx(
        72 - 6 * math.sqrt(40 / 39), abs=1e-3)
    # set 2 is 39 times 60 and once 64: mean 60.1, sample sigma sqrt(15.6/39)
    assert float(lines["extracted_mcmrr_db_mean_minus_3sigma_seeds_41_80"]) == pytest.approx(
        60.1 - 3 * math.sqrt(15.6 / 39), abs=1e-3)
    # the imbalance is the seed in uA: 1 to 80
    assert float(lines["extracted_imbalance_ua_mean"]) == pytest.approx(40.5, abs=1e-4)
    assert float(lines["extracted_imbalance_ua_sigma"]) == pytest.approx(math.sqrt(80 * 81 / 12), abs=1e-4)
    assert lines["extracted_wall_s"] == "12.3"


# SCHEMATIC RUN

def test_two_seeds_of_the_schematic(tmp_path, monkeypatch):
    path = compare.NETLISTS["schematic"]
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlist before the tests")
    monkeypatch.setenv("RUN_DIR", str(tmp_path / "runs"))
    assert compare.main(["--samples", "2", "--netlist", "schematic", "--jobs", "2"]) == 0

    text = (tmp_path / "runs" / "schematic.csv").read_text().splitlines()
    assert text[0].startswith("# Generated by benches/run_mismatch_compare.py from build/xschem/swgm_core.spice")
    rows = list(csv.DictReader(text[1:]))
    assert tuple(rows[0]) == compare.COLUMNS and [row["seed"] for row in rows] == ["1", "2"]
    for row in rows:
        values = {name: float(value) for name, value in row.items()}
        assert all(math.isfinite(value) for value in values.values())
        # pair A and pair B take the RF pins the other way round
        assert values["gdm_a_re_ua_per_v"] < 0 < values["gdm_b_re_ua_per_v"]
        assert values["gdm_a_re_ua_per_v"] == pytest.approx(-values["gdm_b_re_ua_per_v"], rel=0.1)
        assert values["gdm_a_re_ua_per_v"] == pytest.approx(values["gdm_a_dc_ua_per_v"], rel=0.02)
        assert values["di_a_ua"] != values["di_b_ua"]
        assert (values["gcm_a_re_ua_per_v"], values["gcm_a_im_ua_per_v"]) != (
            values["gcm_b_re_ua_per_v"], values["gcm_b_im_ua_per_v"])
        assert values["mcmrr_db"] > 20
    assert rows[0]["mcmrr_db"] != rows[1]["mcmrr_db"] and rows[0]["di_a_ua"] != rows[1]["di_a_ua"]

    figures = dict(line.split(" = ") for line in (tmp_path / "runs" / "figures.txt").read_text().splitlines()[1:])
    assert set(figures) == {"jobs", "schematic_samples", "schematic_mcmrr_db_mean", "schematic_mcmrr_db_sigma",
                            "schematic_sets_of_40", "schematic_imbalance_ua_mean", "schematic_imbalance_ua_sigma",
                            "schematic_wall_s"}

    # the same seed draws the same devices again
    netlist = run_core_tran.read_netlist(path)
    include = compare.mismatch_include(run_core_tran.load_corner(compare.CORNER))
    again = compare.run_sample(netlist, include, tmp_path / "again", 1)
    first = next(csv.DictReader(text[1:]))
    assert f"{again.mcmrr_db:.6f}" == first["mcmrr_db"] and f"{again.imbalance_ua:.6f}" == first["imbalance_ua"]
