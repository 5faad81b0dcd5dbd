import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "core_tran_post.py"
spec = importlib.util.spec_from_file_location("core_tran_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

F_IF = 50e6
T_START = 10e-9
WINDOW = 20e-9
STEP = 2e-12
ORDER = ("time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(loa)", "v(lob)", "v(x1.xa)", "i(vdd)")


# SYNTHETIC SAMPLES

def sample_times(t_first=9.9e-9, t_last=30.0e-9):
    pattern = np.array([1.0e-12, 1.9e-12, 0.5e-12])
    steps = np.resize(pattern, int((t_last - t_first) / pattern.mean()) + 10)
    time = t_first + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < t_last], t_last)


def trapezoid(phase, knots, values):
    return np.interp(phase, knots, values)


def synthetic(f_lo=1e9, a_if=0.02, a_rf=0.01414, lo_dbc=-40.0, i_core=-1.5e-3,
              xa_off_start=10e-12, xa_off_swing=0.2, xa_on_start=5e-12, xa_on_ramp=40e-12,
              off_ramp=200e-12, times=None):
    time = sample_times() if times is None else times
    period = 1.0 / f_lo
    f_rf = f_lo + F_IF
    low, high = 0.46, 1.2
    middle = 0.5 * (low + high)
    edge = 100e-12

    # LOA falls through its midpoint at whole periods and rises through it half a period later
    phase = np.mod(time, period)
    loa = trapezoid(phase, [0, edge / 2, period / 2 - edge / 2, period / 2 + edge / 2, period - edge / 2, period],
                    [middle, low, low, high, high, middle])
    lob = low + high - loa

    xa_on, xa_low = 1.0, 1.0 - xa_off_swing
    after_rise = phase - period / 2
    xa = np.where(
        after_rise >= 0,
        np.interp(after_rise, [0, xa_off_start, xa_off_start + off_ramp], [xa_on, xa_on, xa_low]),
        np.interp(phase, [0, xa_on_start, xa_on_start + xa_on_ramp], [xa_low, xa_low, xa_on]),
    )

    a_lo = 0.0 if lo_dbc is None else a_if * 10 ** (lo_dbc / 20)
    ripple = 0.03 * np.cos(2 * np.pi * 2 * f_lo * time)
    if_tone = 0.5 * a_if * np.cos(2 * np.pi * F_IF * time + 0.3)
    lo_tone = 0.5 * a_lo * np.sin(2 * np.pi * f_lo * time)
    rf_tone = 0.5 * a_rf * np.sin(2 * np.pi * f_rf * time)
    return {
        "time": time,
        "v(ifp)": 0.5 + ripple + if_tone + lo_tone,
        "v(ifn)": 0.5 + ripple - if_tone - lo_tone,
        "v(rfp)": 0.43 + rf_tone,
        "v(rfn)": 0.43 - rf_tone,
        "v(loa)": loa,
        "v(lob)": lob,
        "v(x1.xa)": xa,
        "i(vdd)": i_core + 0.3e-3 * np.cos(2 * np.pi * 2 * f_lo * time),
    }


def write(path, columns, order=ORDER):
    data = np.column_stack([columns[name] for name in order])
    header = " ".join(f"{name:<15}" for name in order)
    np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=" " + header, comments="")
    return path


def figures(path, f_lo=1e9, **options):
    settings = dict(f_if=F_IF, t_start=T_START, window=WINDOW, step=STEP, xa_drop=0.1)
    settings.update(options)
    return post.run_figures(path, f_lo, **settings)


@pytest.fixture
def nominal(tmp_path):
    return write(tmp_path / "nominal.txt", synthetic())


# TONES AND CURRENT

def test_cg_matches_closed_form(nominal):
    result = figures(nominal)
    assert result.cg_db == pytest.approx(20 * math.log10(0.02 / 0.01414), abs=0.05)


def test_cg_catches_factor_of_two(tmp_path):
    half = figures(write(tmp_path / "half.txt", synthetic(a_if=0.01)))
    assert half.cg_db == pytest.approx(20 * math.log10(0.01 / 0.01414), abs=0.05)


def test_feedthrough_matches_closed_form(nominal):
    assert figures(nominal).lo_if_feedthrough_dbc == pytest.approx(-40.0, abs=0.05)


# FFT FLOOR

# Samples written to 8 decimals below 1 V round in steps of 1e-9 V, and the 20 ns window
# holds 10000 points of 2 ps, so the floor is 6e-9 sqrt(2/120000) V against 0.02 V of IF.
FLOOR_DBC = 20 * math.log10(6e-9 * math.sqrt(2 / 120000) / 0.02)


def test_floor_closed_form():
    assert post.fft_floor(10000, 0.55, 8) == pytest.approx(6e-9 * math.sqrt(2 / 120000), rel=1e-12)
    assert post.fft_floor(10000, 1.2, 8) == pytest.approx(6e-8 * math.sqrt(2 / 120000), rel=1e-12)


def test_zero_if_nodes_fail():
    with pytest.raises(post.PostError, match="zero throughout"):
        post.fft_floor(10000, 0.0, 8)


def test_no_lo_tone_is_below_the_floor(tmp_path):
    result = figures(write(tmp_path / "no_lo.txt", synthetic(lo_dbc=None)))
    assert result.lo_if_feedthrough_dbc == post.BelowFloor(pytest.approx(FLOOR_DBC, abs=0.01))
    assert str(result.lo_if_feedthrough_dbc) == "below -178.2"


def test_lo_tone_just_above_the_floor_is_a_number(tmp_path):
    result = figures(write(tmp_path / "above.txt", synthetic(lo_dbc=FLOOR_DBC + 1)))
    assert result.lo_if_feedthrough_dbc == pytest.approx(FLOOR_DBC + 1, abs=0.5)


def test_lo_tone_just_below_the_floor_is_not_a_number(tmp_path):
    result = figures(write(tmp_path / "below.txt", synthetic(lo_dbc=FLOOR_DBC - 1)))
    assert isinstance(result.lo_if_feedthrough_dbc, post.BelowFloor)


def test_tone_at_the_floor_is_below_it():
    assert post.feedthrough(1e-11, 0.01, 1e-11) == post.BelowFloor(-180.0)
    assert post.feedthrough(1e-11 * (1 + 1e-9), 0.01, 1e-11) == pytest.approx(-180.0)


@pytest.mark.parametrize("garble", [
    lambda field: field.replace("e", "0e", 1),   # one decimal more than the other fields
    lambda field: "0.5",                          # no exponent
])
def test_unreadable_precision_fails(tmp_path, nominal, garble):
    lines = nominal.read_text().splitlines()
    fields = lines[1].split()
    fields[1] = garble(fields[1])
    lines[1] = " ".join(fields)
    path = tmp_path / "precision.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.PostError, match="written precision"):
        figures(path)


def test_core_current_is_the_window_mean(nominal):
    assert figures(nominal).core_current_ma == pytest.approx(1.5, abs=1e-4)


def test_current_into_vdd_fails(tmp_path):
    path = write(tmp_path / "reversed.txt", synthetic(i_core=+1.5e-3))
    with pytest.raises(post.PostError, match="not drawn from VDD"):
        figures(path)


def test_swapped_if_sense_gives_the_same_figures(tmp_path, nominal):
    columns = synthetic()
    columns["v(ifp)"], columns["v(ifn)"] = columns["v(ifn)"], columns["v(ifp)"]
    swapped = figures(write(tmp_path / "swapped.txt", columns))
    reference = figures(nominal)
    assert swapped.cg_db == pytest.approx(reference.cg_db, abs=1e-9)
    assert swapped.lo_if_feedthrough_dbc == pytest.approx(reference.lo_if_feedthrough_dbc, abs=1e-9)


def test_columns_are_found_by_name(tmp_path, nominal):
    shuffled = ORDER[:1] + tuple(reversed(ORDER[1:]))
    moved = figures(write(tmp_path / "moved.txt", synthetic(), order=shuffled))
    assert moved == figures(nominal)


# EDGES

def test_edges_match_closed_form(nominal):
    result = figures(nominal)
    assert result.xa_turn_off_ps == pytest.approx(10 + 100, abs=1.0)
    assert result.xa_turn_on_ps == pytest.approx(5 + 20, abs=1.0)


def test_edges_follow_their_own_lo_edge_in_both_orders(tmp_path):
    columns = synthetic(xa_off_start=2e-12, off_ramp=20e-12, xa_on_start=30e-12, xa_on_ramp=150e-12)
    result = figures(write(tmp_path / "reversed_edges.txt", columns))
    assert result.xa_turn_off_ps == pytest.approx(2 + 10, abs=1.0)
    assert result.xa_turn_on_ps == pytest.approx(30 + 75, abs=1.0)


def test_xa_drop_just_reached_passes(tmp_path):
    path = write(tmp_path / "reached.txt", synthetic(xa_off_swing=0.1005))
    # XA starts 10 ps after the LOA midpoint and falls 0.1005 V in 200 ps, so 0.1 V takes 199.005 ps
    assert figures(path).xa_turn_off_ps == pytest.approx(10 + 200 * 0.1 / 0.1005, abs=1e-3)


def test_xa_drop_just_missed_fails(tmp_path):
    path = write(tmp_path / "missed.txt", synthetic(xa_off_swing=0.0995))
    with pytest.raises(post.PostError, match="never crosses"):
        figures(path)


def test_lo_that_never_switches_fails(tmp_path):
    columns = synthetic()
    columns["v(loa)"] = np.full_like(columns["time"], 0.46)
    with pytest.raises(post.PostError, match="does not switch"):
        figures(write(tmp_path / "still.txt", columns))


# WINDOW

def test_incoherent_window_fails(nominal):
    with pytest.raises(post.PostError, match="periods"):
        figures(nominal, window=19.5e-9)


def test_window_just_off_coherent_fails(nominal):
    with pytest.raises(post.PostError, match="periods"):
        figures(nominal, window=WINDOW * (1 + 2e-6))


def test_samples_starting_after_the_window_fail(tmp_path):
    path = write(tmp_path / "late.txt", synthetic(times=sample_times(t_first=T_START + 1e-12)))
    with pytest.raises(post.PostError, match="span"):
        figures(path)


def shifted_times(shift):
    times = np.arange(9.9e-9, 30.0e-9, 1e-12)
    index = np.searchsorted(times, 20e-9)
    return np.concatenate((times[:index], times[index:] + shift))


def test_gap_just_past_the_step_fails(tmp_path):
    path = write(tmp_path / "gap.txt", synthetic(times=shifted_times(1.04e-12)))
    with pytest.raises(post.PostError, match="gap"):
        figures(path)


def test_gap_at_the_step_passes(tmp_path, nominal):
    path = write(tmp_path / "step.txt", synthetic(times=shifted_times(1.0e-12)))
    assert figures(path).cg_db == pytest.approx(figures(nominal).cg_db, abs=0.01)


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(post.PostError, match="no such file"):
        figures(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(post.PostError, match="empty"):
        figures(path)


def test_missing_column_fails(tmp_path):
    order = tuple(name for name in ORDER if name != "v(x1.xa)")
    with pytest.raises(post.PostError, match="missing columns v\\(x1.xa\\)"):
        figures(write(tmp_path / "no_xa.txt", synthetic(), order=order))


def test_garbled_value_fails(tmp_path, nominal):
    lines = nominal.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.PostError, match="unparsed"):
        figures(path)


def test_row_cut_short_fails(tmp_path, nominal):
    text = nominal.read_text()
    path = tmp_path / "cut_row.txt"
    path.write_text(text[: len(text) - 40])
    with pytest.raises(post.PostError, match="unparsed"):
        figures(path)


def test_file_cut_at_a_row_fails(tmp_path, nominal):
    lines = nominal.read_text().splitlines()
    path = tmp_path / "cut_file.txt"
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(post.PostError, match="span"):
        figures(path)


def test_nan_sample_fails(tmp_path, nominal):
    lines = nominal.read_text().splitlines()
    fields = lines[800].split()
    fields[3] = "nan"
    lines[800] = " ".join(fields)
    path = tmp_path / "nan.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.PostError, match="non-finite"):
        figures(path)


# COMMAND LINE

def printed_figures(text):
    figures = dict(line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in figures.items()}


def command_line(main_file, low_file):
    return [str(main_file), str(low_file), "--f-if", str(F_IF), "--t-start", str(T_START),
            "--window", str(WINDOW), "--step", str(STEP)]


def test_main_prints_every_figure_and_the_drop(tmp_path, capsys):
    main_file = write(tmp_path / "main.txt", synthetic(a_if=0.02))
    low_file = write(tmp_path / "low.txt", synthetic(f_lo=0.5e9, a_if=0.025))
    assert post.main(command_line(main_file, low_file)) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert set(printed) == {"cg_db", "core_current_ma", "lo_if_feedthrough_dbc", "xa_turn_off_ps", "xa_turn_on_ps",
                            "if_level_v", "cg_low_db", "core_current_low_ma", "xa_turn_off_low_ps",
                            "xa_turn_on_low_ps", "if_level_low_v", "cg_drop_db"}
    # both IF nodes sit at 0.5 V under a ripple of whole periods
    assert printed["if_level_v"] == pytest.approx(0.5, abs=1e-4)
    assert printed["cg_drop_db"] == pytest.approx(20 * math.log10(0.025 / 0.02), abs=0.02)
    assert printed["lo_if_feedthrough_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_main_prints_a_tone_under_the_floor_as_below(tmp_path, capsys):
    main_file = write(tmp_path / "main.txt", synthetic(lo_dbc=None))
    low_file = write(tmp_path / "low.txt", synthetic(f_lo=0.5e9))
    assert post.main(command_line(main_file, low_file)) == 0
    text = capsys.readouterr().out
    assert "lo_if_feedthrough_dbc = below -178.2\n" in text


def test_main_fails_on_a_missing_low_run(tmp_path, capsys):
    main_file = write(tmp_path / "main.txt", synthetic())
    assert post.main(command_line(main_file, tmp_path / "absent.txt")) == 1
    assert "no such file" in capsys.readouterr().err
