import shutil
import subprocess
from pathlib import Path

import pytest

from ilmos.layout import balance

ROOT = Path(__file__).resolve().parent.parent
NETS = ("VDD", "VSS", "XA", "XB")


def netlist(tmp_path, lines):
    path = tmp_path / "caps.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def balanced(**changes):
    lines = []
    for side in ("IFP", "IFN"):
        for other in NETS:
            value = changes.get(f"{side}_{other}", 2.0)
            lines.append(f"C{side}{other} {side} {other} {value}f")
    return lines


def test_capacitors_add_up_in_either_node_order_and_unit(tmp_path):
    caps = balance.read_caps(netlist(tmp_path, ["C1 IFP VSS 2e-15", "C2 vss ifp 1f",
                                                "R1 IFP VSS 1k"]))
    assert balance.between(caps, "VSS", "IFP") == pytest.approx(3.0)


@pytest.mark.parametrize("heavier", ["IFP", "IFN"])
@pytest.mark.parametrize("extra, verdict", [(0.499, "PASS"), (0.501, "FAIL")])
def test_supply_bound_in_both_orders(tmp_path, heavier, extra, verdict):
    caps = balance.read_caps(netlist(tmp_path, balanced(**{f"{heavier}_VSS": 2.0 + extra})))
    lines, failures = balance.check(caps)
    vss = next(line for line in lines if "-VSS" in line)
    assert vss.endswith(verdict)
    assert len(failures) == (verdict == "FAIL")


@pytest.mark.parametrize("extra, verdict", [(0.099, "PASS"), (0.101, "FAIL")])
def test_tail_node_bound(tmp_path, extra, verdict):
    caps = balance.read_caps(netlist(tmp_path, balanced(IFN_XB=2.0 + extra)))
    lines, _ = balance.check(caps)
    assert next(line for line in lines if "-XB" in line).endswith(verdict)


def test_first_cut_routing_fails_on_vss():
    lines, failures = balance.check(balance.read_caps(ROOT / "tests" / "cases" /
                                                      "balance_first_cut.spice"))
    assert failures == ["IFP-VSS 3.023 fF, IFN-VSS 1.163 fF, difference +1.860 fF, "
                        "bound 0.5 fF: FAIL"]


def test_missing_and_garbled_input_fails(tmp_path):
    with pytest.raises(balance.BalanceError, match="is missing"):
        balance.read_caps(tmp_path / "none.spice")
    with pytest.raises(balance.BalanceError, match="unparsed capacitor"):
        balance.read_caps(netlist(tmp_path, ["C1 IFP VSS two_fF"]))
    with pytest.raises(balance.BalanceError, match="holds no capacitor"):
        balance.read_caps(netlist(tmp_path, ["R1 IFP VSS 1k"]))
    caps = balance.read_caps(netlist(tmp_path, ["C1 IFP VSS 1f"]))
    with pytest.raises(balance.BalanceError, match="net IFN is not in the netlist"):
        balance.check(caps)
    assert balance.main([str(tmp_path / "none.spice")]) == 1


def test_built_core_is_balanced():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / "gds" / "swgm_core.gds").is_file():
        pytest.fail("build/gds/swgm_core.gds is missing: run make layout before the tests")
    run = subprocess.run(["signoff", "extract", "signoff/swgm_mixer.toml", "swgm_core"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    lines, failures = balance.check(balance.read_caps(ROOT / "build" / "extracted" /
                                                      "swgm_core.spice"))
    assert failures == [], lines
