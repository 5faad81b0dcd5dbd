import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import core_iip3_post as post  # noqa: E402
import run_core_iip3  # noqa: E402
import run_core_tran  # noqa: E402
from core_tran_post import BelowFloor, PostError  # noqa: E402

# The bench's tones scaled up tenfold in IF, so that a 50 ns window holds whole periods of all.
F_LO, F_RF1, F_RF2 = 1e9, 1.06e9, 1.08e9
IF_1, IF_2 = 60e6, 80e6
T_START = 2e-9
WINDOW = 50e-9
STEP = 2e-12
ORDER = ("time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "i(vdd)")
CORE = ".subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN VBLEED\n.ends\n"


# SYNTHETIC SAMPLES

def amplitude_at(dbm):
    """Differential peak of one tone of dbm into 100 ohm."""
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (dbm / 10))


def synthetic(pin_dbm=-25.0, a1=2.0, a3=-4.0, extra=None, imbalance_db=0.0, i_core=-1.8e-3):
    """Two tones through y = a1 x + a3 x^3, with the mixer taken as a pure frequency shift."""
    time = np.append(np.arange(1.9e-9, T_START + WINDOW + 0.1e-9, 1.9e-12), T_START + WINDOW + 0.1e-9)
    first = amplitude_at(pin_dbm)
    second = first * 10 ** (imbalance_db / 20)
    rf = first * np.cos(2 * np.pi * F_RF1 * time) + second * np.cos(2 * np.pi * F_RF2 * time)
    x = first * np.cos(2 * np.pi * IF_1 * time) + second * np.cos(2 * np.pi * IF_2 * time)
    y = a1 * x + a3 * x ** 3
    if extra:
        frequency, amplitude = extra
        y = y + amplitude * np.sin(2 * np.pi * frequency * time)
    ripple = 0.02 * np.cos(2 * np.pi * 2 * F_LO * time)
    return {
        "time": time,
        "v(ifp)": 0.3 + ripple + y / 2,
        "v(ifn)": 0.3 + ripple - y / 2,
        "v(rfp)": 0.19 + rf / 2,
        "v(rfn)": 0.19 - rf / 2,
        "i(vdd)": np.full_like(time, i_core),
    }


def write(path, columns, order=ORDER):
    data = np.column_stack([columns[name] for name in order])
    header = " ".join(f"{name:<15}" for name in order)
    np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=" " + header, comments="")
    return path


def figures(path, **changes):
    settings = dict(f_lo=F_LO, f_rf1=F_RF1, f_rf2=F_RF2, t_start=T_START, window=WINDOW, step=STEP)
    settings.update(changes)
    return post.level_figures(path, **settings)


def closed_form_iip3_dbm(a1, a3):
    """Input power of each tone where a1 x meets the IM3 part 3/4 a3 x^3."""
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (2 * 100) / 1e-3)


def im3_amplitude(pin_dbm, a3):
    return 0.75 * abs(a3) * amplitude_at(pin_dbm) ** 3


@pytest.fixture(scope="module")
def main_level(tmp_path_factory):
    return write(tmp_path_factory.mktemp("iip3") / "main.txt", synthetic())


@pytest.fixture(scope="module")
def low_level(tmp_path_factory):
    return write(tmp_path_factory.mktemp("iip3") / "low.txt", synthetic(pin_dbm=-35.0))


# CLOSED FORM

def test_iip3_matches_closed_form(main_level):
    result = figures(main_level)
    # a1 = 2 and a3 = -4 put the IIP3 at an amplitude of 0.816 V, 5.23 dBm
    assert closed_form_iip3_dbm(2.0, -4.0) == pytest.approx(5.229, abs=0.001)
    assert result.iip3_dbm == pytest.approx(closed_form_iip3_dbm(2.0, -4.0), abs=0.05)
    assert result.pin_dbm == pytest.approx(-25.0, abs=0.01)


def test_iip3_follows_a3(tmp_path):
    # four times a3 halves the IIP3 amplitude, 6.02 dB lower
    result = figures(write(tmp_path / "strong.txt", synthetic(a3=-16.0)))
    assert result.iip3_dbm == pytest.approx(closed_form_iip3_dbm(2.0, -4.0) - 20 * math.log10(2), abs=0.05)


def test_levels_match_closed_form(main_level):
    result = figures(main_level)
    fundamental = 2.0 * amplitude_at(-25.0)
    for frequency in (IF_1, IF_2):
        assert result.fundamental_dbm[frequency] == pytest.approx(
            10 * math.log10(fundamental ** 2 / 200 / 1e-3), abs=0.05)
    for item in result.products:
        assert item.dbc == pytest.approx(20 * math.log10(im3_amplitude(-25.0, -4.0) / fundamental), abs=0.05)
    assert [item.im3_hz for item in result.products] == [40e6, 100e6]
    assert [item.fundamental_hz for item in result.products] == [IF_1, IF_2]
    assert result.v_if_cm == pytest.approx(0.3, abs=1e-6)
    assert result.core_current_ma == pytest.approx(1.8, abs=1e-6)


def test_slope_is_three_for_a_cubic(main_level, low_level):
    assert post.im3_slope(figures(main_level), figures(low_level)) == pytest.approx(3.0, abs=0.02)


def test_levels_in_the_wrong_order_fail(main_level, low_level):
    with pytest.raises(PostError, match="does not grow"):
        post.im3_slope(figures(low_level), figures(main_level))


# WORSE PRODUCT

@pytest.mark.parametrize("frequency", [40e6, 100e6])
def test_the_larger_im3_product_sets_the_iip3(tmp_path, frequency):
    extra = (frequency, 2 * im3_amplitude(-25.0, -4.0))
    result = figures(write(tmp_path / "uneven.txt", synthetic(extra=extra)))
    assert result.worse.im3_hz == frequency
    assert result.iip3_dbm == pytest.approx(closed_form_iip3_dbm(2.0, -4.0) - 10 * math.log10(5) / 2, abs=0.05)
    other = next(item for item in result.products if item.im3_hz != frequency)
    assert other.iip3_dbm == pytest.approx(closed_form_iip3_dbm(2.0, -4.0), abs=0.05)


def item(iip3, im3_hz=40e6):
    dbc = BelowFloor(-150.0) if isinstance(iip3, post.AboveBound) else -60.0
    return post.Product(im3_hz, 60e6, dbc, iip3)


@pytest.mark.parametrize("first, second, expected, worse", [
    (5.0, 3.0, 3.0, 1),
    (3.0, 5.0, 3.0, 0),
    (3.0, post.AboveBound(10.0), 3.0, 0),
    (post.AboveBound(10.0), 3.0, 3.0, 1),
    (3.0, post.AboveBound(3.0), 3.0, 0),
    (3.0, post.AboveBound(1.0), post.AboveBound(1.0), None),
    (post.AboveBound(1.0), 3.0, post.AboveBound(1.0), None),
    (post.AboveBound(12.0), post.AboveBound(10.0), post.AboveBound(10.0), None),
    (post.AboveBound(10.0), post.AboveBound(12.0), post.AboveBound(10.0), None),
])
def test_worse_product_in_both_orders(first, second, expected, worse):
    products = (item(first, 40e6), item(second, 100e6))
    iip3, found = post.worse_product(products)
    assert iip3 == expected
    assert found is (None if worse is None else products[worse])


# FLOOR

def grid_tone(amplitude, frequency=40e6):
    grid = T_START + STEP * np.arange(int(round(WINDOW / STEP)))
    return grid, amplitude * np.cos(2 * np.pi * frequency * (grid - grid[0]))


@pytest.mark.parametrize("scale, below", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_product_at_the_floor_edge(scale, below):
    floor = 1e-11
    grid, values = grid_tone(floor * scale)
    found = post.product(grid, values, 40e6, 60e6, 0.1, -25.0, floor)
    assert isinstance(found.dbc, BelowFloor) is below
    assert isinstance(found.iip3_dbm, post.AboveBound) is below
    if below:
        # 1e-11 V under 0.1 V is -200 dBc, which bounds the IIP3 at -25 + 100 dBm
        assert found.dbc == BelowFloor(pytest.approx(-200.0, abs=1e-9))
        assert found.iip3_dbm == post.AboveBound(pytest.approx(75.0, abs=1e-9))
    else:
        assert found.iip3_dbm == pytest.approx(75.0, abs=1e-4)


def test_no_im3_is_below_the_floor(tmp_path, low_level):
    result = figures(write(tmp_path / "linear.txt", synthetic(a3=0.0)))
    assert all(isinstance(item.dbc, BelowFloor) for item in result.products)
    assert isinstance(result.iip3_dbm, post.AboveBound) and result.worse is None
    assert isinstance(post.im3_slope(result, figures(low_level)), post.Unmeasured)


def test_low_level_under_the_floor_bounds_the_slope(tmp_path, main_level):
    low = figures(write(tmp_path / "linear_low.txt", synthetic(pin_dbm=-35.0, a3=0.0)))
    slope = post.im3_slope(figures(main_level), low)
    assert isinstance(slope, post.AboveBound) and slope.bound > 3


# WINDOW AND TONES

@pytest.mark.parametrize("window", [49.5e-9, WINDOW * (1 + 2e-6)])
def test_incoherent_window_fails(main_level, window):
    with pytest.raises(PostError, match="periods"):
        figures(main_level, window=window)


@pytest.mark.parametrize("f_rf1, f_rf2", [(1.08e9, 1.06e9), (1.02e9, 1.04e9), (1.06e9, 1.06e9)])
def test_tones_without_a_lower_im3_product_fail(f_rf1, f_rf2):
    with pytest.raises(PostError, match="no IM3 product"):
        post.if_tones(F_LO, f_rf1, f_rf2)


@pytest.mark.parametrize("imbalance, passes", [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False)])
def test_rf_tone_balance_edges(tmp_path, imbalance, passes):
    path = write(tmp_path / "balance.txt", synthetic(imbalance_db=imbalance))
    if passes:
        assert figures(path).pin_dbm == pytest.approx(-25.0 + imbalance / 2, abs=0.01)
    else:
        with pytest.raises(PostError, match="differ by more than 0.1 dB"):
            figures(path)


def test_missing_if_tone_fails(tmp_path):
    with pytest.raises(PostError, match="no IF tone"):
        figures(write(tmp_path / "silent.txt", synthetic(a1=0.0, a3=0.0)))


def test_current_into_vdd_fails(tmp_path):
    with pytest.raises(PostError, match="not drawn from VDD"):
        figures(write(tmp_path / "reversed.txt", synthetic(i_core=1.8e-3)))


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(PostError, match="no such file"):
        figures(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    order = tuple(name for name in ORDER if name != "v(rfn)")
    with pytest.raises(PostError, match=r"missing columns v\(rfn\)"):
        figures(write(tmp_path / "no_rfn.txt", synthetic(), order=order))


def rewritten(tmp_path, source, change):
    lines = source.read_text().splitlines()
    lines = change(lines)
    path = tmp_path / "changed.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def garble(lines):
    lines[700] = lines[700].replace("e-", "x-", 1)
    return lines


@pytest.mark.parametrize("change, says", [
    (garble, "unparsed"),
    (lambda lines: lines[:-1] + [lines[-1][:40]], "unparsed"),
    (lambda lines: lines[: len(lines) // 2], "span"),
    (lambda lines: lines[:1], "at least two rows"),
    (lambda lines: [], "empty"),
])
def test_garbled_or_truncated_samples_fail(tmp_path, main_level, change, says):
    with pytest.raises(PostError, match=says):
        figures(rewritten(tmp_path, main_level, change))


# COMMAND LINE

def command_line(main_file, low_file):
    return [str(main_file), str(low_file), "--f-lo", str(F_LO), "--f-rf1", str(F_RF1), "--f-rf2", str(F_RF2),
            "--t-start", str(T_START), "--window", str(WINDOW), "--step", str(STEP)]


def test_main_prints_every_figure(main_level, low_level, capsys):
    assert post.main(command_line(main_level, low_level)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    level = ["iip3{}_dbm", "pin{}_dbm", "fund_60m{}_dbm", "fund_80m{}_dbm", "im3_40m{}_dbc", "im3_100m{}_dbc",
             "v_if_cm{}", "core_current{}_ma"]
    assert list(printed) == ([name.format("") for name in level] + ["im3_worse_mhz"]
                             + [name.format("_low") for name in level] + ["im3_slope"])
    assert float(printed["iip3_dbm"]) == pytest.approx(closed_form_iip3_dbm(2.0, -4.0), abs=0.05)
    assert float(printed["im3_slope"]) == pytest.approx(3.0, abs=0.02)


def test_main_prints_products_under_the_floor_as_bounds(tmp_path, low_level, capsys):
    linear = write(tmp_path / "linear.txt", synthetic(a3=0.0))
    assert post.main(command_line(linear, low_level)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["im3_40m_dbc"].startswith("below -") and printed["im3_100m_dbc"].startswith("below -")
    assert printed["iip3_dbm"].startswith("above ")
    assert printed["im3_worse_mhz"].startswith("none") and printed["im3_slope"].startswith("none")


def test_main_fails_on_a_missing_low_level(main_level, tmp_path, capsys):
    assert post.main(command_line(main_level, tmp_path / "absent.txt")) == 1
    assert "no such file" in capsys.readouterr().err


# DECK AND RUNNER

def test_deck_window_and_tones_match_the_runner():
    deck = run_core_iip3.DECK.read_text()
    assert ".include corner.spice" in deck.splitlines()
    stop, start, max_step = re.search(r"^tran 2p (\S+)n (\S+)n (\S+)p$", deck, re.MULTILINE).groups()
    assert float(stop) * 1e-9 == pytest.approx(run_core_iip3.START + run_core_iip3.WINDOW)
    assert float(start) * 1e-9 < run_core_iip3.START
    assert float(max_step) * 1e-12 == pytest.approx(run_core_iip3.STEP)
    tones = re.search(r"^\.param flo=(\S+) frf1=(\S+) frf2=(\S+)$", deck, re.MULTILINE).groups()
    assert tuple(map(float, tones)) == (run_core_iip3.F_LO, run_core_iip3.F_RF1, run_core_iip3.F_RF2)
    assert [level for _, level in run_core_iip3.LEVELS] == ["-25", "-35"]


def test_run_passes_the_level_and_the_corner(tmp_path, stand_in):
    stand_in('echo "$@" > arguments.txt; echo "op_i_b_ma = 2.0"; echo "0 0" > core_iip3.txt')
    include = run_core_tran.corner_include(run_core_tran.load_corner(
        "ss_hot", Path(__file__).resolve().parent / "cases" / "swgm_core_bias.toml"))
    run_core_iip3.run_level(CORE, include, tmp_path / "pin_m25", "-25", True)
    arguments = (tmp_path / "pin_m25" / "arguments.txt").read_text().split()
    assert arguments[:4] == ["-D", "tone_dbm=-25", "-D", "device_probes=1"]
    assert (tmp_path / "pin_m25" / "corner.spice").read_text() == include


def test_run_without_samples_fails(tmp_path, stand_in):
    stand_in('echo "op_i_b_ma = 2.0"')
    with pytest.raises(run_core_tran.BenchError, match="no samples"):
        run_core_iip3.run_level(CORE, "* corner\n", tmp_path / "pin_m35", "-35", False)


def test_main_with_nokit_corner_fails(capsys):
    assert run_core_iip3.main(["--corner", "nokit"]) == 1
    assert "corner 'nokit' is not in" in capsys.readouterr().err
