import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import core_ac  # noqa: E402
import run_core_tran  # noqa: E402
from core_ac import AcError  # noqa: E402

from ilmos import design, wiring  # noqa: E402
from ilmos.tables.lookup import Tables  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
RECORD = ROOT / "design" / "wiring_allowance.toml"


@pytest.fixture(scope="module")
def tables():
    if not (TABLES / "index.json").is_file():
        pytest.fail("build/tables/index.json is missing; run 'make tables' first")
    return Tables(TABLES)


def netlist(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlist and make extract before the tests")
    return path


# SECOND SIMULATION OF C_P

def test_schematic_c_p(tables, tmp_path):
    result = core_ac.compare(netlist(core_ac.SCHEMATIC), tmp_path, tables, design.DEFAULT, "schematic")
    print(f"\nschematic: {result}")
    core_ac.judge(result)
    # the run took the include that the transient writes at tt
    tt = run_core_tran.load_corner("tt", design.DEFAULT)
    assert (tmp_path / run_core_tran.INCLUDE).read_text() == run_core_tran.corner_include(tt)
    # no wiring joins XA to XB in the schematic
    assert abs(result["c_xa_xb_ff"]) < 0.01
    # sizing of ilmos size, tt: 449.6 fF from the tables with the drawn diffusions
    assert result["c_p_model_ff"] == pytest.approx(449.6, abs=0.5)


def test_extracted_c_p_with_the_allowance(tables, tmp_path):
    extracted = netlist(core_ac.EXTRACTED)
    allowance = wiring.load(RECORD, extracted)
    result = core_ac.compare(extracted, tmp_path, tables, design.DEFAULT, "extracted", allowance)
    print(f"\nextracted: {result}")
    core_ac.judge(result)
    # XB in antiphase adds the XA to XB capacitor once more to the load of XA
    coupling = wiring.coupling(extracted) * 1e15
    assert result["c_xa_xb_ff"] == pytest.approx(coupling, rel=0.01)
    assert result["c_xa_antiphase_ff"] - result["c_xa_ground_ff"] == pytest.approx(coupling, rel=0.01)
    # sizing of ilmos size, tt: 451.8 fF, of which 105.9 fF is the wiring allowance
    assert result["c_p_model_ff"] == pytest.approx(451.8, abs=0.5)
    assert result["wiring_ff"] == pytest.approx(105.9, abs=0.5)


def test_pre_layout_devices_with_the_allowance_miss_the_extraction(tables, tmp_path):
    # Magic writes pre_layout=0 on every finger, which drops the gate fringe of the
    # devices on XA, while the extraction adds back only its wiring. The schematic form
    # plus the allowance therefore overstates the extracted C_P.
    extracted = netlist(core_ac.EXTRACTED)
    allowance = wiring.load(RECORD, extracted)
    result = core_ac.compare(extracted, tmp_path, tables, design.DEFAULT, "schematic", allowance)
    assert result["c_p_error"] < -0.15


# POST SCRIPT

@pytest.mark.parametrize("error, passes", [(0.0499, True), (0.0501, False), (-0.0499, True),
                                           (-0.0501, False), (float("nan"), False)])
def test_tolerance_edges(error, passes):
    result = {"c_p_error": error, "c_xa_antiphase_ff": 350.0, "c_p_model_ff": 350.0 / (1 + error)}
    if passes:
        core_ac.judge(result)
    else:
        with pytest.raises(AcError, match="library's C_P"):
            core_ac.judge(result)


def impedance_figures(y_aa, y_ab, y_bb, frequency=100e6):
    """The figures a run prints for a given admittance matrix of (XA, XB)."""
    determinant = y_aa * y_bb - y_ab * y_ab
    z = {("xa", "xa"): y_bb / determinant, ("xb", "xb"): y_aa / determinant,
         ("xa", "xb"): -y_ab / determinant, ("xb", "xa"): -y_ab / determinant}
    found = {f"ac_{node}_from_{drive}_{part}": getattr(value, "real" if part == "re" else "imag")
             for (node, drive), value in z.items() for part in ("re", "im")}
    found["ac_frequency"] = frequency
    return found


@pytest.mark.parametrize("c_a, c_b", [(350e-15, 200e-15), (200e-15, 350e-15)])
def test_capacitances_from_a_known_matrix(c_a, c_b):
    # XA: 33.6 mS and c_a to ground, XB: 1 uS and c_b, 12 fF between them
    omega = 2 * math.pi * 100e6
    c_m = 12e-15
    y_aa = 33.6e-3 + 1j * omega * (c_a + c_m)
    y_bb = 1e-6 + 1j * omega * (c_b + c_m)
    found = core_ac.capacitances(impedance_figures(y_aa, -1j * omega * c_m, y_bb))
    assert found["ground"] == pytest.approx(c_a + c_m, rel=1e-9)
    assert found["coupling"] == pytest.approx(c_m, rel=1e-9)
    assert found["antiphase"] == pytest.approx(c_a + 2 * c_m, rel=1e-9)


def test_singular_matrix_fails():
    found = impedance_figures(1 + 0j, 0j, 1 + 0j)
    found.update({name: 0.0 for name in found if name.startswith("ac_x")})
    with pytest.raises(AcError, match="singular"):
        core_ac.capacitances(found)


LOG = "\n".join(f"{name} = 1.0" for name in core_ac.OPERATING_POINT + core_ac.RESPONSES
                + ("ac_frequency",)) + "\n"


@pytest.mark.parametrize("text, says", [
    (LOG.replace("ac_xb_from_xb_im = 1.0\n", ""), "printed no ac_xb_from_xb_im"),
    (LOG + "op_v_xa = 1.0\n", "printed twice"),
    (LOG.replace("op_i_b_ma = 1.0", "op_i_b_ma = nan"), "not finite"),
    (LOG.replace("ac_frequency = 1.0", "ac_frequency = fast"), "unparsed"),
    ("", "printed no"),
])
def test_garbled_log_fails(text, says):
    with pytest.raises(AcError, match=says):
        core_ac.figures(text)


def test_netlist_gets_the_tail_ports(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN VBLEED\nR1 xa xb 1\n.ends\n")
    assert core_ac.probe_netlist(path).startswith(
        ".subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN VBLEED XA XB\n")
    path.write_text(".subckt swgm_core VDD VSS RFP RFN LOA LOB IFN IFP VBLEED\n.ends\n")
    with pytest.raises(AcError, match="expected .subckt"):
        core_ac.probe_netlist(path)
    with pytest.raises(AcError, match="not found"):
        core_ac.probe_netlist(tmp_path / "none.spice")


# BIAS AGAINST THE TRANSIENT'S

SIZES = ROOT / "tests" / "cases" / "swgm_core_bias.toml"
TT_BIAS = {"vdd": 1.2, "vb": 0.3303, "vlol": 0.4882, "vbleed": 0.4658}    # [bias.tt] of SIZES


def include(tmp_path, text=None):
    """corner.spice as the transient writes it at tt for SIZES, or the text given."""
    path = tmp_path / "corner.spice"
    if text is None:
        text = run_core_tran.corner_include(run_core_tran.load_corner("tt", SIZES))
    path.write_text(text)
    return path


def with_levels(bias):
    return ("* corner for this test\n.lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.temp 27.0\n"
            ".param " + " ".join(f"{name}={value!r}" for name, value in bias.items()) + "\n")


def test_include_of_the_transient_passes(tmp_path):
    assert core_ac.bench_bias(SIZES, include(tmp_path)) == TT_BIAS
    assert core_ac.bench_bias(SIZES, include(tmp_path, with_levels(TT_BIAS))) == TT_BIAS


@pytest.mark.parametrize("name", sorted(TT_BIAS))
@pytest.mark.parametrize("offset, passes", [(0.9e-6, True), (-0.9e-6, True),
                                             (1.1e-6, False), (-1.1e-6, False)])
def test_levels_must_be_the_transient_levels(tmp_path, name, offset, passes):
    path = include(tmp_path, with_levels(dict(TT_BIAS, **{name: TT_BIAS[name] + offset})))
    if passes:
        core_ac.bench_bias(SIZES, path)
    else:
        with pytest.raises(AcError, match=f"differs from the transient's at tt: {name} "):
            core_ac.bench_bias(SIZES, path)


@pytest.mark.parametrize("old, new, says", [
    ("mos_tt", "mos_ss", "process ss against tt"),
    ("res_typ", "res_bcs", "res bcs against typ"),
    (".temp 27.0", ".temp 27.5", "temp 27.5 against 27.0"),
])
def test_sections_must_be_the_transient_sections(tmp_path, old, new, says):
    path = include(tmp_path, with_levels(TT_BIAS).replace(old, new))
    with pytest.raises(AcError, match=says):
        core_ac.bench_bias(SIZES, path)


@pytest.mark.parametrize("old, new, says", [
    (" vbleed=0.4658", "", "lacks .param vbleed"),
    ("vb=0.3303", "vb=fast", "lacks .param vb"),
    (".temp 27.0", ".temp hot", "unparsed .temp hot"),
    (".temp 27.0", ".temp 27.0\n.temp 27.0", "2 .temp lines"),
    (".lib cornerRES.lib res_typ\n", "", "no res_<section> of cornerres.lib"),
    (".lib cornerMOSlv.lib mos_tt\n", ".lib cornerMOSlv.lib mos_tt\n" * 2, "loaded twice"),
])
def test_garbled_include_fails(tmp_path, old, new, says):
    text = with_levels(TT_BIAS)
    assert old in text
    with pytest.raises(AcError, match=says):
        core_ac.bench_bias(SIZES, include(tmp_path, text.replace(old, new)))


def test_missing_include_fails(tmp_path):
    with pytest.raises(AcError, match="not found"):
        core_ac.bench_bias(SIZES, tmp_path / "corner.spice")


@pytest.mark.parametrize("old, new, says", [
    (".include corner.spice\n", "", "does not include corner.spice"),
    (".param cbig=1", ".param cbig=1 vb=0.3303", "sets vb itself"),
    (".param cbig=1", ".param vdd=1.2 vlol=0.4882", "sets vdd, vlol itself"),
])
def test_deck_must_take_its_bias_from_the_include(tmp_path, old, new, says):
    text = core_ac.DECK.read_text()
    assert old in text
    deck = tmp_path / "core_ac.sp"
    deck.write_text(text.replace(old, new))
    with pytest.raises(AcError, match=says):
        core_ac.bench_bias(SIZES, include(tmp_path), deck)


def test_sizes_without_a_tt_bias_fail(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().split("[bias]")[0])
    path = include(tmp_path)
    with pytest.raises(AcError, match=r"no \[bias.tt\]"):
        core_ac.bench_bias(sizes, path)
    with pytest.raises(AcError, match="not found"):
        core_ac.bench_bias(tmp_path / "none.toml", path)


def test_extracted_form_needs_a_current_allowance(tmp_path, capsys):
    stale = tmp_path / "allowance.toml"
    stale.write_text(RECORD.read_text().replace(RECORD.read_text().split('"')[1], "0" * 64))
    assert core_ac.main(["--form", "extracted", "--netlist", str(netlist(core_ac.EXTRACTED)),
                         "--wiring", str(stale), "--run-dir", str(tmp_path)]) == 1
    assert "another extraction" in capsys.readouterr().err


def test_complex_helper_is_consistent():
    # the helper above inverts the matrix that the post script inverts back
    y_aa, y_ab, y_bb = 0.03 + 0.002j, -0.0001j, 1e-6 + 0.001j
    found = impedance_figures(y_aa, y_ab, y_bb)
    z_aa = complex(found["ac_xa_from_xa_re"], found["ac_xa_from_xa_im"])
    assert cmath.isclose(z_aa, y_bb / (y_aa * y_bb - y_ab ** 2))
