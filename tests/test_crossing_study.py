import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import crossing_study as study  # noqa: E402
import run_core_iip3  # noqa: E402
import run_core_tran  # noqa: E402
from crossing_study import StudyError  # noqa: E402
from run_core_tran import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SIZES = CASES / "swgm_core_bias.toml"
LIMITS = run_core_tran.LIMITS
CROSSINGS = run_core_tran.CROSSINGS
CROSSING_BIAS = """
[bias.ss_cold]
vb = 0.2100
vlol = 0.4400
vbleed = 0.4300
vbleed_low = 0.4400
i_b_ma = 1.3990
i_bleed_ma = 0.4500
v_xa = 0.7800
v_if = 0.3700
"""

# figures of a sized core inside every limit
INSIDE = {"cg_db": 11.20, "cg_drop_db": 0.55, "core_current_ma": 1.180, "iip3_dbm": -1.40, "im3_slope": 2.97}
PREDICTED = {"cg_db": 11.50, "cg_drop_db": 0.45, "core_current_ma": 1.200, "iip3_dbm": -0.80}


@pytest.fixture(scope="module")
def rows():
    return study.limit_rows(LIMITS, CROSSINGS)[1]


def crossings_file(path, names):
    path.write_text('kit = "ihp-sg13g2"\n' + "".join(
        f'\n[[corner]]\nname = "{name}"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\n' for name in names))
    return path


def write_run(out, name, lines=None, **changes):
    """The figures files of both runners for one crossing, as the runners print them."""
    figures = INSIDE | changes
    tran = [f"cg_db = {figures['cg_db']:.2f}", f"core_current_ma = {figures['core_current_ma']:.3f}",
            "lo_if_feedthrough_dbc = below -194.2", "if_level_v = 0.3702", "cg_low_db = 11.75",
            f"cg_drop_db = {figures['cg_drop_db']:.2f}", "op_i_b_ma = 1.398000e+00", "predicted_i_b_ma = 1.399000e+00"]
    iip3 = [f"iip3_dbm = {figures['iip3_dbm']:.2f}", "pin_dbm = -25.00", "im3_worse_mhz = 4",
            "iip3_low_dbm = -1.32", f"im3_slope = {figures['im3_slope']:.2f}", "op_i_b_ma = 1.398000e+00"]
    for bench, text in (("tran", tran), ("iip3", iip3)):
        folder = out / bench / name
        folder.mkdir(parents=True, exist_ok=True)
        text = lines(bench, text) if lines else text
        (folder / "figures.txt").write_text("\n".join(text) + "\n")


def predictions(names):
    return {name: dict(PREDICTED) for name in names}


# RUNNERS TAKE CROSSINGS

def test_crossing_takes_its_corner_from_the_crossings_file(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text() + CROSSING_BIAS)
    corner = run_core_tran.load_corner("ss_cold", sizes)
    include = run_core_tran.corner_include(corner, low=True).splitlines()
    assert "from design/crossings.toml and" in include[0]
    assert include[1:4] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_typ", ".temp -40.0"]
    assert "vdd=1.08" in include[4] and "vbleed=0.44" in include[4]


def test_crossing_without_bias_fails(capsys):
    assert run_core_tran.main(["--sizes", str(SIZES), "--corner", "ss_cold"]) == 1
    assert r"has no [bias.ss_cold]" in capsys.readouterr().err


def test_name_in_both_files_fails(tmp_path, capsys):
    crossings = crossings_file(tmp_path / "crossings.toml", ["ss_cold", "tt"])
    with pytest.raises(BenchError, match="'tt' is both a corner of .* and a crossing of"):
        run_core_tran.load_corner("tt", SIZES, crossings_path=crossings)
    assert run_core_iip3.main(["--sizes", str(SIZES), "--crossings", str(crossings), "--corner", "tt"]) == 1
    assert "is both a corner" in capsys.readouterr().err


def test_name_in_neither_file_fails(capsys):
    with pytest.raises(BenchError, match="is not in .*tt, ss_hot, ff_cold.* nor a crossing of .*ss_cold, ff_hot"):
        run_core_tran.load_corner("ss_warm", SIZES)
    assert run_core_iip3.main(["--sizes", str(SIZES), "--corner", "ss_warm"]) == 1
    assert "nor a crossing of" in capsys.readouterr().err


def test_missing_crossings_file_fails(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        run_core_tran.load_corner("tt", SIZES, crossings_path=tmp_path / "absent.toml")


# LIMITS

@pytest.mark.parametrize("figure, past, inside", [
    ("cg_db", 9.99, 10.01), ("cg_drop_db", 1.01, 0.99), ("core_current_ma", 2.501, 2.499), ("iip3_dbm", -5.01, -4.99),
])
def test_figure_just_past_a_limit_is_flagged(tmp_path, rows, figure, past, inside):
    write_run(tmp_path, "ss_cold", **{figure: past})
    write_run(tmp_path, "ff_hot", **{figure: inside})
    text = study.study(tmp_path, ["ss_cold", "ff_hot"], predictions(["ss_cold", "ff_hot"]), rows)
    lines = {line.split()[0]: line for line in text.splitlines() if line.split()}
    assert lines["ss_cold"].endswith(f"  {figure}")
    assert lines["ff_hot"].endswith("  none")
    assert (tmp_path / "table.txt").read_text() == text


def test_table_gives_limits_and_predictions(tmp_path, rows):
    write_run(tmp_path, "sf")
    text = study.study(tmp_path, ["sf"], predictions(["sf"]), rows)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.split()}
    assert lines["limit"] == ["limit", "min", "10", "max", "1", "max", "2.5", "min", "-5"]
    assert lines["sf"] == ["sf", "11.20", "11.50", "0.55", "0.45", "1.180", "1.200", "-1.40", "-0.80", "2.97", "none"]


# WORST CROSSING

@pytest.mark.parametrize("figure, low, high, worse", [
    ("cg_db", 10.80, 11.30, "low"), ("cg_drop_db", 0.40, 0.70, "high"),
    ("core_current_ma", 1.150, 1.190, "high"), ("iip3_dbm", -2.10, -1.30, "low"),
])
@pytest.mark.parametrize("order", ["low first", "high first"])
def test_worst_crossing_in_both_orders(tmp_path, rows, figure, low, high, worse, order):
    values = {"ss_cold": low, "ff_hot": high} if order == "low first" else {"ss_cold": high, "ff_hot": low}
    for name, value in values.items():
        write_run(tmp_path, name, **{figure: value})
    expected = min(values, key=values.get) if worse == "low" else max(values, key=values.get)
    assert study.worst(study.simulated(tmp_path, list(values)), rows)[figure] == expected
    text = study.study(tmp_path, list(values), predictions(values), rows)
    label = next(item.label for item in study.FIGURES if item.row == figure)
    assert f"{label} {expected} (" in text.splitlines()[-1]


# BROKEN FIGURES FILES

def test_missing_figures_file_fails(tmp_path, rows):
    write_run(tmp_path, "ss_cold")
    write_run(tmp_path, "fs")
    (tmp_path / "iip3" / "fs" / "figures.txt").unlink()
    with pytest.raises(StudyError, match=r"iip3/fs/figures.txt not found"):
        study.study(tmp_path, ["ss_cold", "fs"], predictions(["ss_cold", "fs"]), rows)
    assert not (tmp_path / "table.txt").exists()


@pytest.mark.parametrize("bench, name", [("tran", "cg_drop_db"), ("tran", "core_current_ma"), ("iip3", "im3_slope")])
def test_missing_figure_fails(tmp_path, rows, bench, name):
    write_run(tmp_path, "fs", lines=lambda which, text: [line for line in text if which != bench
                                                          or not line.startswith(f"{name} = ")])
    with pytest.raises(StudyError, match=f"no {name}"):
        study.study(tmp_path, ["fs"], predictions(["fs"]), rows)


@pytest.mark.parametrize("old, new, says", [
    ("cg_db = 11.20", "cg_db 11.20", "unparsed"),
    ("cg_db = 11.20", "cg_db = 11.2O", "not a number"),
    ("iip3_dbm = -1.40", "iip3_dbm = above -1.40", "not a number"),
    ("im3_slope = 2.97", "im3_slope = nan", "not finite"),
    ("pin_dbm = -25.00", "", "unparsed"),
    ("pin_dbm = -25.00", "iip3_dbm = -1.40", "repeated"),
])
def test_garbled_line_fails(tmp_path, rows, old, new, says):
    def garble(bench, text):
        return [new if line == old else line for line in text]

    write_run(tmp_path, "fs", lines=garble)
    with pytest.raises(StudyError, match=says):
        study.study(tmp_path, ["fs"], predictions(["fs"]), rows)


# RUNS

def test_both_runners_run_every_crossing_within_the_job_count(tmp_path, monkeypatch):
    calls = []

    def run(command, env, cwd):
        calls.append((command, env["RUN_DIR"]))
        return types.SimpleNamespace(returncode=0)

    monkeypatch.setattr(study.subprocess, "run", run)
    study.run_benches(["ss_cold", "ff_hot"], tmp_path, 3, SIZES, LIMITS, CROSSINGS)
    assert [Path(command[1]).name for command, _ in calls] == ["run_core_tran.py", "run_core_iip3.py"]
    assert [folder for _, folder in calls] == [str(tmp_path / "tran"), str(tmp_path / "iip3")]
    for command, _ in calls:
        assert command[command.index("--jobs") + 1] == "3"
        assert command[command.index("--crossings") + 1] == str(CROSSINGS)
        assert [command[index + 1] for index, word in enumerate(command) if word == "--corner"] == ["ss_cold", "ff_hot"]


def test_failed_runner_fails_the_study(tmp_path, monkeypatch):
    monkeypatch.setattr(study.subprocess, "run", lambda command, env, cwd: types.SimpleNamespace(returncode=1))
    with pytest.raises(StudyError, match="run_core_tran.py failed"):
        study.run_benches(["ss_cold"], tmp_path, 4, SIZES, LIMITS, CROSSINGS)


def test_zero_jobs_fail(capsys):
    assert study.main(["--jobs", "0"]) == 1
    assert "not a positive count" in capsys.readouterr().err


def test_prediction_is_the_schematic_form():
    point = types.SimpleNamespace(cg_db=10.0, cg_low_db=10.9, cg_schematic_db=11.0, cg_schematic_low_db=11.4,
                                  i_b_ma=1.4, duty=0.85, iip3_dbm=-1.0)
    assert study.prediction(point) == pytest.approx(
        {"cg_db": 11.0, "cg_drop_db": 0.4, "core_current_ma": 1.19, "iip3_dbm": -1.0})


# ONE CROSSING THROUGH THE RUNNER

def test_transient_at_one_crossing(tmp_path, monkeypatch):
    if not run_core_tran.SCHEMATIC.is_file():
        pytest.fail("no schematic netlist; run make netlist")
    monkeypatch.setenv("RUN_DIR", str(tmp_path))
    assert run_core_tran.main(["--corner", "ss_cold", "--jobs", "2"]) == 0
    include = (tmp_path / "ss_cold" / "lo_1g" / "corner.spice").read_text().splitlines()
    assert "from design/crossings.toml and design/swgm_core.toml" in include[0]
    assert include[1:4] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_typ", ".temp -40.0"]
    needed = [figure.name for figure in study.FIGURES if figure.bench == "tran"]
    figures = study.read_figures(tmp_path / "ss_cold" / "figures.txt", needed)
    assert figures["core_current_ma"] > 0 and figures["cg_db"] > 0
