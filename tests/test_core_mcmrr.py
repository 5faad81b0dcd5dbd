import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import core_mcmrr_post as post  # noqa: E402
import run_core_mcmrr  # noqa: E402
import run_core_tran  # noqa: E402
from core_iip3_post import AboveBound  # noqa: E402
from core_tran_post import BelowFloor, PostError  # noqa: E402

F_LO, F_DM, F_CM = run_core_mcmrr.F_LO, run_core_mcmrr.F_DM, run_core_mcmrr.F_CM
T_START, WINDOW, STEP = run_core_mcmrr.START, run_core_mcmrr.WINDOW, run_core_mcmrr.STEP
COUNT = 50000
ORDER = ("time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "i(vdd)")
CASES = Path(__file__).resolve().parent / "cases"
SIZES = CASES / "swgm_core_bias.toml"
CORE = (CASES / "variant_swgm_core.spice").read_text()

# -30 dBm into 100 ohm differential is 14.142 mV peak, 7.0711 mV on each pin.
V_PIN = math.sqrt(2 * 100 * 1e-3 * 1e-3) / 2


# SYNTHETIC SAMPLES

def synthetic(a_dm=0.07, a_cm=3e-4, v_dm_pin=V_PIN, v_cm_pin=V_PIN, f_dm=F_DM, f_cm=F_CM, rf_levels=(0.34, 0.34),
              if_levels=(0.38, 0.38), leak=0.0, i_core=-1.2e-3, spacing=1.9e-12, residue=0.0):
    """The core taken as a pure frequency shift, a_dm and a_cm being the differential IF peaks of the two tones.

    leak puts a differential part of that peak into the common-mode tone, and residue a tone of
    that peak into every other bin of the IF difference below 2 GHz, as the simulator's residue."""
    time = np.append(np.arange(19.9e-9, T_START + WINDOW + 0.1e-9, spacing), T_START + WINDOW + 0.1e-9)
    dm = v_dm_pin * np.cos(2 * np.pi * f_dm * time)
    cm = v_cm_pin * np.cos(2 * np.pi * f_cm * time + 0.7)
    skew = leak / 2 * np.cos(2 * np.pi * f_cm * time + 0.7)
    out = a_dm * np.cos(2 * np.pi * (f_dm - F_LO) * time + 0.3) + a_cm * np.cos(2 * np.pi * (f_cm - F_LO) * time + 1.1)
    ripple = 0.02 * np.cos(2 * np.pi * 2 * F_LO * time)
    tones = {round((f_dm - F_LO) * WINDOW), round((f_cm - F_LO) * WINDOW)}
    for index in range(1, post.RESIDUE_BINS + 1):
        if residue and index not in tones:
            out = out + residue * np.cos(2 * np.pi * index / WINDOW * (time - T_START) + 0.1 * index)
    return {
        "time": time,
        "v(ifp)": if_levels[0] + ripple + out / 2,
        "v(ifn)": if_levels[1] + ripple - out / 2,
        "v(rfp)": rf_levels[0] + dm + cm + skew,
        "v(rfn)": rf_levels[1] - dm + cm - skew,
        "i(vdd)": np.full_like(time, i_core),
    }


def write(path, columns, order=ORDER):
    data = np.column_stack([columns[name] for name in order])
    header = " ".join(f"{name:<15}" for name in order)
    np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=" " + header, comments="")
    return path


def figures(path, **changes):
    settings = dict(f_lo=F_LO, f_dm=F_DM, f_cm=F_CM, t_start=T_START, window=WINDOW, step=STEP)
    settings.update(changes)
    return post.mcmrr_figures(path, **settings)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return write(tmp_path_factory.mktemp("mcmrr") / "nominal.txt", synthetic())


@pytest.fixture(scope="module")
def matched(tmp_path_factory):
    return write(tmp_path_factory.mktemp("mcmrr") / "matched.txt", synthetic(a_cm=0.0))


def floor_db(largest_if, v_cm=V_PIN):
    """Floor of the common-mode gain for IF nodes written to 8 decimals, over 50000 points."""
    ulp = 10.0 ** (math.floor(math.log10(largest_if)) - 8)
    return 20 * math.log10(6 * ulp * math.sqrt(2 / (12 * COUNT)) / v_cm)


# CLOSED-FORM VALUES

def test_gains_match_closed_form(nominal):
    result = figures(nominal)
    # differential: 0.07 V over the 14.142 mV differential peak is 4.9497, 13.891 dB
    assert result.cg_dm_db == pytest.approx(13.891, abs=0.01)
    # common mode: 0.3 mV over the 7.0711 mV pin peak is 0.042426, -27.447 dB
    assert result.cg_cm_db == pytest.approx(-27.447, abs=0.01)
    assert result.mcmrr_db == pytest.approx(41.338, abs=0.01)
    assert result.v_dm_in_mv == pytest.approx(14.142, abs=1e-3)
    assert result.v_cm_in_mv == pytest.approx(7.0711, abs=1e-3)
    assert result.core_current_ma == pytest.approx(1.2, abs=1e-9)


def test_common_mode_gain_takes_the_pin_peak(tmp_path):
    # the common-mode tone at twice the pin peak of the differential one halves its gain, 6.02 dB lower
    result = figures(write(tmp_path / "strong_cm.txt", synthetic(v_cm_pin=2 * V_PIN)))
    assert result.cg_cm_db == pytest.approx(-27.447 - 6.021, abs=0.01)
    assert result.cg_dm_db == pytest.approx(13.891, abs=0.01)
    assert result.mcmrr_db == pytest.approx(41.338 + 6.021, abs=0.01)
    assert result.v_cm_in_mv == pytest.approx(14.142, abs=1e-3)


def test_differential_gain_takes_the_full_differential_peak(tmp_path):
    # half the differential drive at the same IF doubles the gain, 6.02 dB higher
    result = figures(write(tmp_path / "weak_dm.txt", synthetic(v_dm_pin=V_PIN / 2)))
    assert result.cg_dm_db == pytest.approx(13.891 + 6.021, abs=0.01)
    assert result.cg_cm_db == pytest.approx(-27.447, abs=0.01)
    assert result.v_dm_in_mv == pytest.approx(7.0711, abs=1e-3)


def test_each_gain_reads_its_own_if_bin(tmp_path):
    # the two IF peaks exchanged, 0.3 mV at 20 MHz and 70 mV at 30 MHz
    result = figures(write(tmp_path / "exchanged.txt", synthetic(a_dm=3e-4, a_cm=0.07)))
    assert result.cg_dm_db == pytest.approx(20 * math.log10(3e-4 / (2 * V_PIN)), abs=0.01)
    assert result.cg_cm_db == pytest.approx(20 * math.log10(0.07 / V_PIN), abs=0.01)
    assert result.mcmrr_db == pytest.approx(-41.338 - 2 * 6.021, abs=0.01)


def test_tones_on_the_wrong_pins_fail(tmp_path):
    # the differential tone at 1.030 GHz and the common-mode one at 1.020 GHz
    path = write(tmp_path / "swapped.txt", synthetic(f_dm=F_CM, f_cm=F_DM))
    with pytest.raises(PostError, match=r"(no differential RF tone at|RF tone at) 1.02e\+09 Hz"):
        figures(path)


# FLOOR

def test_matched_core_reads_a_floor(matched):
    result = figures(matched)
    assert result.cg_cm_db == BelowFloor(pytest.approx(floor_db(0.4), abs=0.01))
    assert result.mcmrr_db == AboveBound(pytest.approx(13.891 - floor_db(0.4), abs=0.01))
    assert str(result.cg_cm_db).startswith("below -1") and str(result.mcmrr_db).startswith("above 1")


@pytest.mark.parametrize("levels", [(1.5, 0.38), (0.38, 1.5)])
def test_floor_follows_the_larger_if_node(tmp_path, levels):
    result = figures(write(tmp_path / "uneven.txt", synthetic(a_cm=0.0, if_levels=levels)))
    assert result.cg_cm_db == BelowFloor(pytest.approx(floor_db(1.5), abs=0.01))
    assert floor_db(1.5) == pytest.approx(floor_db(0.4) + 20, abs=1e-9)


@pytest.mark.parametrize("scale, below", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_common_mode_output_at_the_floor_edge(scale, below):
    # 1e-11 V out of 1e-2 V is -180 dB
    cg_cm, mcmrr = post.common_mode(10.0, 1e-11 * scale, 1e-2, 1e-11)
    if below:
        assert cg_cm == BelowFloor(pytest.approx(-180.0, abs=1e-9))
        assert mcmrr == AboveBound(pytest.approx(190.0, abs=1e-9))
    else:
        assert cg_cm == pytest.approx(-180.0, abs=1e-4)
        assert mcmrr == pytest.approx(190.0, abs=1e-4)


@pytest.mark.parametrize("scale, bounded", [(0.99, True), (1.01, False)])
def test_common_mode_output_at_the_residue_edge(tmp_path, scale, bounded):
    """A 1 uV residue in every other bin puts the floor at three times it. The common-mode
    tone just under that reads as a bound, and just over as a figure."""
    level = post.RESIDUE_MARGIN * 1e-6
    result = figures(write(tmp_path / "residue.txt", synthetic(a_cm=level * scale, residue=1e-6)))
    floor = 20 * math.log10(level / V_PIN)
    if bounded:
        assert result.cg_cm_db == BelowFloor(pytest.approx(floor, abs=0.01))
        assert result.mcmrr_db == AboveBound(pytest.approx(13.891 - floor, abs=0.01))
    else:
        assert result.cg_cm_db == pytest.approx(floor + 20 * math.log10(scale), abs=0.01)
        assert result.mcmrr_db == pytest.approx(13.891 - floor - 20 * math.log10(scale), abs=0.01)


def test_residue_floor_of_too_short_a_record_fails():
    grid = T_START + STEP * np.arange(100)
    with pytest.raises(PostError, match="too few"):
        post.residue_floor(grid, np.cos(grid), (20e6, 30e6), WINDOW)


def test_missing_differential_if_tone_fails(tmp_path):
    with pytest.raises(PostError, match="no IF tone at 2e"):
        figures(write(tmp_path / "silent.txt", synthetic(a_dm=0.0)))


# INPUT TONES

def grid_inputs(v_dm=2 * V_PIN, v_cm=V_PIN, common_at_dm=0.0, differential_at_cm=0.0):
    grid = T_START + STEP * np.arange(COUNT)
    first = np.cos(2 * np.pi * F_DM * (grid - grid[0]))
    second = np.cos(2 * np.pi * F_CM * (grid - grid[0]))
    plus = v_dm / 2 * first + v_cm * second + common_at_dm * first + differential_at_cm / 2 * second
    minus = -v_dm / 2 * first + v_cm * second + common_at_dm * first - differential_at_cm / 2 * second
    return grid, {"v(rfp)": plus, "v(rfn)": minus}


def test_input_tones_closed_form():
    v_dm, v_cm = post.input_tones(*grid_inputs(v_dm=0.02, v_cm=0.003), F_DM, F_CM, 1e-11)
    assert v_dm == pytest.approx(0.02, rel=1e-9)
    assert v_cm == pytest.approx(0.003, rel=1e-9)


@pytest.mark.parametrize("leak", ["common_at_dm", "differential_at_cm"])
@pytest.mark.parametrize("tone, floor, limit", [
    (7e-3, 1e-11, 7e-9),        # 1e-6 of the tone is the larger
    (1e-4, 1e-9, 1e-9),         # the floor is the larger
])
@pytest.mark.parametrize("scale, passes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_input_leak_at_the_limit_edge(leak, tone, floor, limit, scale, passes):
    inputs = grid_inputs(v_dm=tone, v_cm=tone, **{leak: limit * scale})
    if passes:
        post.input_tones(*inputs, F_DM, F_CM, floor)
    else:
        with pytest.raises(PostError, match="carries a (common-mode|differential) part"):
            post.input_tones(*inputs, F_DM, F_CM, floor)


@pytest.mark.parametrize("tone, says", [("v_dm", "no differential RF tone"), ("v_cm", "no common-mode RF tone")])
def test_missing_input_tone_fails(tone, says):
    with pytest.raises(PostError, match=says):
        post.input_tones(*grid_inputs(**{tone: 0.0}), F_DM, F_CM, 1e-11)


@pytest.mark.parametrize("leak, passes", [(5e-9, True), (1e-6, False)])
def test_leaking_common_mode_tone_fails(tmp_path, leak, passes):
    # 1e-6 of the 7.07 mV pin peak allows 7.07 nV
    path = write(tmp_path / "leak.txt", synthetic(leak=leak))
    if passes:
        assert figures(path).cg_cm_db == pytest.approx(-27.447, abs=0.01)
    else:
        with pytest.raises(PostError, match="tone at 1.03e.*differential part"):
            figures(path)


@pytest.mark.parametrize("levels, passes", [((0.34, 0.34), True), ((1.5, 0.34), False), ((0.34, 1.5), False)])
def test_input_floor_follows_the_larger_rf_node(tmp_path, levels, passes):
    # 50 pV of common-mode tone clears the floor of 0.34 V nodes (11 pV) but not that of a 1.5 V node (110 pV).
    # Samples on the grid itself keep interpolation out of the differential part.
    path = write(tmp_path / "faint.txt", synthetic(v_cm_pin=5e-11, rf_levels=levels, spacing=STEP))
    if passes:
        assert figures(path).v_cm_in_mv == pytest.approx(5e-8, rel=0.1)
    else:
        with pytest.raises(PostError, match="no common-mode RF tone"):
            figures(path)


# TONES AND WINDOW

@pytest.mark.parametrize("f_cm, passes", [
    (1.030e9, True),
    (1.050e9, True),
    (1.080e9, True),
    (1.020e9, False),      # same bin
    (1.040e9, False),      # second harmonic of the 20 MHz IF
    (1.060e9, False),      # third harmonic
    (1.010e9, False),      # the 20 MHz IF is the second harmonic of this one
])
def test_if_bins_must_be_clear_of_each_other(f_cm, passes):
    if passes:
        assert post.if_tones(F_LO, F_DM, f_cm, WINDOW) == (pytest.approx(20e6), pytest.approx(f_cm - F_LO))
    else:
        with pytest.raises(PostError, match="share a bin or a harmonic bin"):
            post.if_tones(F_LO, F_DM, f_cm, WINDOW)


@pytest.mark.parametrize("f_dm, f_cm", [(0.98e9, 1.03e9), (1.02e9, 0.97e9), (1.0e9, 1.03e9)])
def test_tones_below_or_at_the_lo_fail(f_dm, f_cm):
    with pytest.raises(PostError, match="not both above the LO"):
        post.if_tones(F_LO, f_dm, f_cm, WINDOW)


@pytest.mark.parametrize("window", [99.5e-9, WINDOW * (1 + 2e-6), 50e-9])
def test_incoherent_window_fails(window):
    with pytest.raises(PostError, match="periods"):
        post.if_tones(F_LO, F_DM, F_CM, window)


def test_current_into_vdd_fails(tmp_path):
    with pytest.raises(PostError, match="not drawn from VDD"):
        figures(write(tmp_path / "reversed.txt", synthetic(i_core=1.2e-3)))


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(PostError, match="no such file"):
        figures(tmp_path / "absent.txt")


@pytest.mark.parametrize("column", ["v(rfn)", "v(ifp)", "i(vdd)", "time"])
def test_missing_column_fails(tmp_path, column):
    order = tuple(name for name in ORDER if name != column)
    with pytest.raises(PostError, match=rf"missing columns {re.escape(column)}"):
        figures(write(tmp_path / "short_of_one.txt", synthetic(), order=order))


def rewritten(tmp_path, source, change):
    lines = change(source.read_text().splitlines())
    path = tmp_path / "changed.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def garble(lines):
    lines[900] = lines[900].replace("e-", "x-", 1)
    return lines


def gap(lines):
    return lines[:20000] + lines[20003:]


def backwards(lines):
    lines[500], lines[501] = lines[501], lines[500]
    return lines


@pytest.mark.parametrize("change, says", [
    (garble, "unparsed"),
    (lambda lines: lines[:-1] + [lines[-1][:40]], "unparsed"),
    (lambda lines: lines[: len(lines) // 2], "span"),
    (lambda lines: lines[:1] + lines[len(lines) // 3:], "span"),
    (lambda lines: lines[:1], "at least two rows"),
    (lambda lines: [], "empty"),
    (gap, "sample gap"),
    (backwards, "not strictly increasing"),
    (lambda lines: lines[:300] + [lines[300].replace("e-", "e-", 1) + " 1.0"] + lines[301:], "unparsed"),
])
def test_garbled_short_or_uneven_samples_fail(tmp_path, nominal, change, says):
    with pytest.raises(PostError, match=says):
        figures(rewritten(tmp_path, nominal, change))


def test_non_finite_sample_fails(tmp_path):
    columns = synthetic()
    columns["v(ifn)"][4000] = np.nan
    with pytest.raises(PostError, match="non-finite"):
        figures(write(tmp_path / "nan.txt", columns))


# COMMAND LINE

def test_main_prints_every_figure(nominal, capsys):
    assert post.main([str(nominal)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["mcmrr_db", "cg_dm_db", "cg_cm_db", "v_dm_in_mv", "v_cm_in_mv", "core_current_ma"]
    assert float(printed["mcmrr_db"]) == pytest.approx(41.34, abs=0.01)


def test_main_prints_a_floor_as_bounds(matched, capsys):
    assert post.main([str(matched)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["cg_cm_db"].startswith("below -") and printed["mcmrr_db"].startswith("above ")
    for name in ("cg_cm_db", "mcmrr_db"):
        with pytest.raises(ValueError):
            float(printed[name])


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert post.main([str(tmp_path / "absent.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


# DECK AND RUNNER

def test_deck_window_and_tones_match_the_runner():
    deck = run_core_mcmrr.DECK.read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("swgm_core ")
    assert ".include corner.spice" in lines and ".include core_netlist.spice" in lines
    assert "set num_threads=1" in lines
    assert "  set max_step = 2p" in lines
    stop, start = re.search(r"^tran \$max_step (\S+)n (\S+)n \$max_step$", deck, re.MULTILINE).groups()
    assert float(stop) * 1e-9 == pytest.approx(run_core_mcmrr.START + run_core_mcmrr.WINDOW)
    assert run_core_mcmrr.START - 0.2e-9 < float(start) * 1e-9 < run_core_mcmrr.START
    tones = re.search(r"^\.param flo=(\S+) fdm=(\S+) fcm=(\S+)$", deck, re.MULTILINE).groups()
    assert tuple(map(float, tones)) == (F_LO, F_DM, F_CM)
    written = re.search(r"^wrdata core_mcmrr.txt (.+)$", deck, re.MULTILINE).group(1).split()
    assert written == list(post.REQUIRED[1:])


def test_deck_tones_are_differential_and_common_mode():
    deck = run_core_mcmrr.DECK.read_text()
    sources = {line.split()[0]: line.split()[1:] for line in deck.splitlines() if line.startswith("VRF")}
    assert sources == {
        "VRFPD": ["rfp", "rfpc", "SIN({vb}", "{vrf}", "{fdm}", "0", "0", "0)"],
        "VRFPC": ["rfpc", "0", "SIN(0", "{vrf}", "{fcm}", "0", "0", "0)"],
        "VRFND": ["rfn", "rfnc", "SIN({vb}", "{vrf}", "{fdm}", "0", "0", "180)"],
        "VRFNC": ["rfnc", "0", "SIN(0", "{vrf}", "{fcm}", "0", "0", "0)"],
    }
    level = re.compile(r"^\.param vrf=(\S+) ;", re.MULTILINE)
    assert level.search(deck).group(1) == level.search(run_core_tran.DECK.read_text()).group(1)


def test_deck_keeps_the_operating_point_of_the_transient():
    def op_block(text):
        block = text.split("\nop\n", 1)[1].split("\n* TRANSIENT", 1)[0]
        return [line for line in block.splitlines() if not line.startswith("*")]

    assert op_block(run_core_mcmrr.DECK.read_text()) == op_block(run_core_tran.DECK.read_text())


def test_run_passes_the_defines_and_the_corner(tmp_path, stand_in):
    stand_in('echo "$@" > arguments.txt; echo "op_i_b_ma = 2.0"; echo "0 0" > core_mcmrr.txt')
    include = run_core_tran.corner_include(run_core_tran.load_corner("tt", SIZES))
    run_core_mcmrr.run_variant(CORE, include, tmp_path / "none" / "tt", True, "1p")
    folder = tmp_path / "none" / "tt"
    assert (folder / "arguments.txt").read_text().split()[:4] == ["-D", "device_probes=1", "-D", "max_step=1p"]
    assert (folder / "corner.spice").read_text() == include
    assert (folder / "core_netlist.spice").read_text() == CORE


def test_run_without_samples_fails(tmp_path, stand_in):
    stand_in('echo "op_i_b_ma = 2.0"')
    with pytest.raises(run_core_tran.BenchError, match="no samples"):
        run_core_mcmrr.run_variant(CORE, "* corner\n", tmp_path / "run", False)


def test_main_runs_one_folder_per_corner_and_variant(tmp_path, stand_in, monkeypatch, capsys):
    # the stand-in writes samples that the post script refuses, so main fails after the runs
    stand_in('echo "op_i_b_ma = 2.0"; echo "0 0" > core_mcmrr.txt')
    netlist = tmp_path / "core.spice"
    netlist.write_text(CORE)
    monkeypatch.setenv("NETLIST", str(netlist))
    monkeypatch.setenv("RUN_DIR", str(tmp_path / "runs"))
    arguments = ["--sizes", str(SIZES), "--corner", "tt", "--corner", "ss_hot", "--jobs", "2",
                 "--variant", "none", "--variant", "narrow_transconductor"]
    assert run_core_mcmrr.main(arguments) == 1
    assert "core_mcmrr.txt" in capsys.readouterr().err
    for variant in ("none", "narrow_transconductor"):
        for corner in ("tt", "ss_hot"):
            folder = tmp_path / "runs" / variant / corner
            assert (folder / "core_netlist.spice").read_text() == run_core_mcmrr.variants.named_variant(CORE, variant)
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["narrow_transconductor", "none"]


def test_main_with_nokit_corner_fails(capsys):
    assert run_core_mcmrr.main(["--corner", "nokit"]) == 1
    assert "corner 'nokit' is not in" in capsys.readouterr().err


def test_main_with_nokit_variant_fails(capsys):
    with pytest.raises(SystemExit):
        run_core_mcmrr.main(["--variant", "nokit"])
    assert "invalid choice: 'nokit'" in capsys.readouterr().err


# SCHEMATIC RUN

def test_narrow_transconductor_lowers_the_mcmrr_of_the_schematic(tmp_path):
    path = run_core_tran.SCHEMATIC
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlist before the tests")
    netlist = run_core_tran.read_netlist(path)
    include = run_core_tran.corner_include(run_core_tran.load_corner("tt"))
    runs = [(name,) for name in ("none", "narrow_transconductor")]

    def work(run):
        folder = tmp_path / run[0]
        run_core_mcmrr.run_variant(run_core_mcmrr.variants.named_variant(netlist, run[0]), include, folder, False)
        return run_core_mcmrr.run_figures(folder)

    drawn, narrow = run_core_tran.run_parallel(work, runs, 2)
    for result in (drawn, narrow):
        assert result.v_dm_in_mv == pytest.approx(2 * V_PIN * 1e3, abs=1e-3)
        assert result.v_cm_in_mv == pytest.approx(V_PIN * 1e3, abs=1e-3)
    assert narrow.mcmrr_db == pytest.approx(narrow.cg_dm_db - narrow.cg_cm_db, abs=1e-9)
    # The drawn core is matched, so its common-mode output is the simulator's residue, which
    # bounds the figure instead of giving one.
    assert isinstance(drawn.mcmrr_db, AboveBound)
    assert drawn.mcmrr_db.bound > narrow.mcmrr_db + 40
    assert abs(drawn.cg_dm_db - narrow.cg_dm_db) < 1
