import re

import pytest

from ilmos import spice
from ilmos.spice import SpiceError

DECK = "title\n.end\n"


# SWITCHES AND SEED

def test_defines_become_switches_in_order():
    assert spice.switches({"lo_freq": "1e9", "device_probes": 1}) == [
        "-D", "lo_freq=1e9", "-D", "device_probes=1"]


def test_no_defines_give_no_switches():
    assert spice.switches(None) == [] and spice.switches({}) == []


@pytest.mark.parametrize("defines, says", [
    ({"lo freq": 1}, "not a name"),
    ({"1lo": 1}, "not a name"),
    ({"lo_freq": "1 e9"}, "not a name"),
    ({"lo_freq": ""}, "not a name"),
    ({"rndseed": 1}, "seed is set by seed="),
    ({"RNDSEED": 1}, "seed is set by seed="),
    ({"ngbehavior": "hsa"}, "spicelib drops"),
])
def test_bad_define_fails(defines, says):
    with pytest.raises(SpiceError, match=says):
        spice.switches(defines)


def test_seed_goes_below_the_title():
    assert spice.seeded("title\nR1 a 0 1\n.end\n", 1) == "title\n.option seed=1\nR1 a 0 1\n.end\n"


@pytest.mark.parametrize("seed", [0, -1, 1.5, "1", True, None])
def test_bad_seed_fails(seed):
    with pytest.raises(SpiceError, match="positive integer"):
        spice.seeded(DECK, seed)


# LOG

@pytest.mark.parametrize("line", [
    "Error: no such vector v(xa)", "ERROR, library file cornerMOSlv.lib not found",
    "Warning: singular matrix:  check node ifn", "doAnalyses: TRAN:  Timestep too small",
])
def test_log_failures(line):
    with pytest.raises(SpiceError, match=re.escape(line.strip())):
        spice.check_log("Circuit: test\n" + line + "\n", "deck")


def test_clean_log_passes():
    spice.check_log("Circuit: test\nNote: Simulation executed from .control section\n", "deck")


# RUNS WITH A STAND-IN NGSPICE
def test_switches_reach_the_command_line(tmp_path, stand_in):
    stand_in('echo "$@" > arguments.txt')
    spice.run(DECK, tmp_path / "run", "deck", defines={"lo_freq": "1e9"})
    arguments = (tmp_path / "run" / "arguments.txt").read_text().split()
    assert arguments[:2] == ["-D", "lo_freq=1e9"]
    assert arguments[-1] == "deck.sp"
    assert (tmp_path / "run" / "deck.sp").read_text() == "title\n.option seed=1\n.end\n"
    assert (tmp_path / "run" / ".spiceinit").resolve().read_text() == "* empty\n"


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.NGspiceSimulator, "spice_exe", [str(tmp_path / "absent" / "ngspice")])
    with pytest.raises(SpiceError, match="ngspice not found"):
        spice.run(DECK, tmp_path / "run", "deck")


def test_missing_kit_fails(tmp_path, stand_in, monkeypatch):
    stand_in("exit 0")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="not installed"):
        spice.run(DECK, tmp_path / "run", "deck")


def test_nonzero_exit_fails(tmp_path, stand_in):
    stand_in("exit 1")
    with pytest.raises(SpiceError, match="exit code 1"):
        spice.run(DECK, tmp_path / "run", "deck")


def test_error_in_log_fails(tmp_path, stand_in):
    stand_in("echo 'Error: unknown subckt: xm1'")
    with pytest.raises(SpiceError, match="unknown subckt"):
        spice.run(DECK, tmp_path / "run", "deck")


# SEED IN NGSPICE

RANDOM_DECK = """random draw
V1 a 0 1
R1 a 0 1k
.control
op
let draw = sunif(0)
echo "draw = $&draw"
.endc
.end
"""


def draw(folder, **options):
    log = spice.run(RANDOM_DECK, folder, "random", **options)
    values = re.findall(r"^draw = (\S+)$", log, re.MULTILINE)
    assert len(values) == 1
    return float(values[0])


def test_fixed_seed_repeats_the_draw(tmp_path):
    assert draw(tmp_path / "first") == draw(tmp_path / "second")


def test_other_seed_gives_another_draw(tmp_path):
    assert draw(tmp_path / "first") != draw(tmp_path / "second", seed=2)


# POOL

def test_run_all_keeps_the_order_and_lists_failures():
    def work(item):
        if item % 3 == 0:
            raise spice.SpiceError(f"run {item} failed")
        return item * 10

    results, failures = spice.run_all(work, [5, 3, 1, 6, 2], lambda item: f"item {item}", 2,
                                      spice.SpiceError)
    assert results == [50, 10, 20]
    assert failures == ["item 3: run 3 failed", "item 6: run 6 failed"]


def test_run_all_lets_an_unexpected_error_through():
    def work(item):
        raise KeyError(item)

    with pytest.raises(KeyError):
        spice.run_all(work, [1], str, 1, spice.SpiceError)
