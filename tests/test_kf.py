import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ilmos import cli, kf, spice
from ilmos.kf import KfError, Point
from ilmos.spice import SpiceError

NGSPICE = Path(os.environ.get("PDK_ROOT", "/PDK_ROOT-is-unset")) / spice.KIT / "libs.tech/ngspice"
MODEL_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")
FREQUENCY = np.logspace(0, 7, kf.SPECTRUM_POINTS)
A = 1.5e-11                     # V^2
B = 4e-17                       # V^2/Hz
PMOS = Point("sg13_lv_pmos", "pair", 5.0, 0.2, 0.1, 0.4)
NMOS = Point("sg13_lv_nmos", "bleed", 5.0, 1.0, 0.05, 0.45)
C_OX = 0.0175                   # F/m^2, only for the stand-in runs


# SPECTRUM FIT

def test_fit_recovers_a_and_b():
    a, b, miss = kf.fit_spectrum(FREQUENCY, A / FREQUENCY + B)
    assert a == pytest.approx(A, rel=1e-9)
    assert b == pytest.approx(B, rel=1e-9)
    assert miss < 1e-12


def test_pure_flicker_noise_has_no_floor():
    a, b, miss = kf.fit_spectrum(FREQUENCY, A / FREQUENCY)
    assert a == pytest.approx(A, rel=1e-9)
    assert b <= 1e-12 * B
    assert miss < 1e-12


# A/f at 1 Hz is 0.1 % of the floor, so the sign of A is far above the rounding
@pytest.mark.parametrize("sign", [1, -1])
def test_flicker_part_just_either_side_of_zero(sign):
    a_true = sign * 1e-3 * B
    density = a_true / FREQUENCY + B
    if sign > 0:
        assert kf.fit_spectrum(FREQUENCY, density)[0] == pytest.approx(a_true, rel=1e-6)
    else:
        with pytest.raises(KfError, match="no 1/f part"):
            kf.fit_spectrum(FREQUENCY, density)


def bumped(height):
    """The A/f + B spectrum with a Lorentzian bump at 1 kHz, as a trap would add."""
    shape = 1 / (1 + (FREQUENCY / 1e3 - 1e3 / FREQUENCY) ** 2)
    return (A / FREQUENCY + B) * (1 + height * shape)


def miss_of(height):
    return kf.fit_spectrum(FREQUENCY, bumped(height), limit=math.inf)[2]


@pytest.mark.parametrize("scale, passes", [(1 - 1e-4, True), (1 + 1e-4, False)])
def test_miss_limit_edges(scale, passes):
    height = brentq(lambda value: miss_of(value) - scale * kf.MISS_LIMIT, 0, 1, xtol=1e-14)
    density = bumped(height)
    if passes:
        assert kf.fit_spectrum(FREQUENCY, density)[2] <= kf.MISS_LIMIT
    else:
        with pytest.raises(KfError, match="misses the spectrum"):
            kf.fit_spectrum(FREQUENCY, density)


@pytest.mark.parametrize("frequency, density, says", [
    (FREQUENCY, np.where(FREQUENCY == 1e3, np.nan, A / FREQUENCY), "non-finite"),
    (FREQUENCY, -A / FREQUENCY, "positive"),
    (FREQUENCY[:-1], A / FREQUENCY, "at least three"),
    (FREQUENCY[:2], A / FREQUENCY[:2], "at least three"),
])
def test_bad_spectrum_fails(frequency, density, says):
    with pytest.raises(KfError, match=says):
        kf.fit_spectrum(frequency, density)


# GEOMETRIC MEAN AND RESIDUAL

def test_unequal_points_in_both_orders():
    values = [1e-23, 4e-23, 2e-23, 3.3e-23, 0.7e-23]
    forward = kf.combine(values)
    backward = kf.combine(values[::-1])
    assert forward == backward
    logs = np.log(values)
    assert forward["kf"] == pytest.approx(math.exp(logs.mean()), rel=1e-12)
    assert forward["max"] == pytest.approx(np.max(np.abs(logs - logs.mean())), rel=1e-12)
    assert forward["rms_factor"] == pytest.approx(math.exp(forward["rms"]), rel=1e-15)


def test_geometric_mean_of_two_to_one():
    result = kf.combine([1e-23, 4e-23])
    assert result["kf"] == pytest.approx(2e-23, rel=1e-12)
    assert result["max_factor"] == pytest.approx(2, rel=1e-12)
    assert result["rms_factor"] == pytest.approx(2, rel=1e-12)


@pytest.mark.parametrize("values, says", [
    ([], "no points"), ([1e-23, 0.0], "positive"), ([1e-23, -1e-23], "positive"),
    ([1e-23, math.nan], "positive"), ([1e-23, math.inf], "positive"),
])
def test_bad_point_values_fail(values, says):
    with pytest.raises(KfError, match=says):
        kf.combine(values)


# OXIDE CAPACITANCE

def test_oxide_capacitance_of_the_kit():
    assert kf.oxide_capacitance("sg13_lv_pmos") == pytest.approx(
        3.9 * 8.8541878128e-12 / 1.9704e-9, rel=1e-12)
    assert kf.oxide_capacitance("sg13_lv_nmos") == pytest.approx(
        3.9 * 8.8541878128e-12 / 2.2404e-9, rel=1e-12)


@pytest.fixture
def fake_kit(tmp_path, stand_in):
    """A copy of the kit's MOS model files in a kit folder of its own."""
    folder = tmp_path / "pdk" / spice.KIT / "libs.tech" / "ngspice"
    (folder / "models").mkdir()
    (folder / "osdi").mkdir()
    for name in MODEL_FILES:
        source = NGSPICE / "models" / name
        assert source.is_file(), f"kit model file missing: {source}"
        shutil.copy(source, folder / "models" / name)
    (folder / "osdi" / "psp103.osdi").write_bytes(b"stand-in")
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


PMOS_TOXO = "toxo          =  '1.9704e-09*sg13g2_lv_pmos_toxo'"


def test_the_card_in_use_is_read(fake_kit):
    parameters = fake_kit / "models" / "sg13g2_moslv_parm.lib"
    text = parameters.read_text()
    # the second pMOS card is the rfmode = 1 card, which the default instance does not use
    rf_card = text.index(".model sg13g2_lv_pmos_psp_rf")
    parameters.write_text(text[:rf_card] + text[rf_card:].replace(PMOS_TOXO, PMOS_TOXO.replace(
        "1.9704e-09", "3e-09"), 1))
    assert kf.oxide_capacitance("sg13_lv_pmos") == pytest.approx(
        3.9 * 8.8541878128e-12 / 1.9704e-9, rel=1e-12)
    edit(parameters, PMOS_TOXO, PMOS_TOXO.replace("1.9704e-09", "2e-09"))
    assert kf.oxide_capacitance("sg13_lv_pmos") == pytest.approx(
        3.9 * 8.8541878128e-12 / 2e-9, rel=1e-12)


def test_the_section_factor_is_applied(fake_kit):
    edit(fake_kit / "models" / "cornerMOSlv.lib", ".param sg13g2_lv_pmos_toxo   = 1.0000",
         ".param sg13g2_lv_pmos_toxo   = 1.0400")
    found = kf.oxide("sg13_lv_pmos")
    assert found["model"] == "sg13g2_lv_pmos_psp"
    assert found["toxo"] == pytest.approx(1.04 * 1.9704e-9, rel=1e-12)
    assert kf.oxide("sg13_lv_pmos", section="mos_ss")["toxo"] == pytest.approx(
        1.04 * 1.9704e-9, rel=1e-12)


@pytest.mark.parametrize("name, old, new, says", [
    ("sg13g2_moslv_parm.lib", None, None, "model file missing"),
    ("cornerMOSlv.lib", None, None, "model file missing"),
    ("sg13g2_moslv_mod.lib", None, None, "model file missing"),
    ("sg13g2_moslv_parm.lib", PMOS_TOXO, "", "has no toxo"),
    ("sg13g2_moslv_parm.lib", "1.9704e-09*sg13g2_lv_pmos_toxo", "1.97O4e-09*sg13g2_lv_pmos_toxo",
     "cannot read"),
    ("sg13g2_moslv_parm.lib", "1.9704e-09*sg13g2_lv_pmos_toxo",
     "1.9704e-09*sg13g2_lv_pmos_toxo*2", "cannot read"),
    ("sg13g2_moslv_parm.lib", ".model sg13g2_lv_pmos_psp ", ".model sg13g2_lv_pmos_old ",
     "0 model cards named sg13g2_lv_pmos_psp"),
    ("cornerMOSlv.lib", ".param sg13g2_lv_pmos_toxo   = 1.0000", "", "is not set"),
    ("cornerMOSlv.lib", ".param sg13g2_lv_pmos_toxo   = 1.0000",
     ".param sg13g2_lv_pmos_toxo   = 1.OOOO", "cannot read"),
    ("cornerMOSlv.lib", ".ENDL mos_tt", "", "no .endl"),
    ("sg13g2_moslv_mod.lib", ".subckt sg13_lv_pmos ", ".subckt sg13_lv_pmos_old ",
     "no subcircuit sg13_lv_pmos"),
    ("sg13g2_moslv_mod.lib", "rfmode=0", "rf=0", "no default rfmode"),
])
def test_bad_model_files_fail(fake_kit, name, old, new, says):
    path = fake_kit / "models" / name
    if old is None:
        path.unlink()
    else:
        text = path.read_text()
        pmos = text.find(".subckt sg13_lv_pmos") if name == "sg13g2_moslv_mod.lib" else 0
        assert old in text[pmos:]
        path.write_text(text[:pmos] + text[pmos:].replace(old, new, 1))
    with pytest.raises(KfError, match=says):
        kf.oxide_capacitance("sg13_lv_pmos")


def test_unknown_section_fails():
    with pytest.raises(KfError, match="no section mos_typ"):
        kf.oxide_capacitance("sg13_lv_pmos", section="mos_typ")


def test_unknown_device_fails():
    with pytest.raises(KfError, match="unknown device"):
        kf.oxide_capacitance("sg13_lv_qmos")


def test_kit_name_not_installed_fails():
    with pytest.raises(SpiceError, match="nokit"):
        kf.oxide_capacitance("sg13_lv_pmos", kit="nokit")


# RUNS WITH A STAND-IN NGSPICE

def write_raw(path, plot, columns):
    """A binary raw file as ngspice writes it, real vectors only."""
    names = list(columns)
    count = len(np.atleast_1d(columns[names[0]]))
    lines = ["Title: stand-in", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if name == 'frequency' else 'notype'}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    data = np.column_stack([np.atleast_1d(np.asarray(columns[name], dtype=float))
                            for name in names])
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes())


def operating_raw(path, point, miss=0.0, v_ds=None):
    polarity = 1 if point.device == "sg13_lv_nmos" else -1
    vth = 0.4
    write_raw(path, "Operating Point", {
        "v(g)": polarity * (vth + point.overdrive), "gm": 1e-4, "ids": 1e-5, "vth": vth,
        "vdsat": 0.1, "gds": 1e-6, "gate": polarity * (vth + point.overdrive + miss),
        "drain": polarity * (point.v_ds if v_ds is None else v_ds)})


def noise_raw(path, density, frequency=FREQUENCY):
    write_raw(path, "Noise Spectral Density Curves", {
        "frequency": frequency, "onoise_spectrum": 1e-4 * np.sqrt(density),
        "inoise_spectrum": np.sqrt(density)})


@pytest.fixture
def outputs(tmp_path, stand_in):
    """A stand-in ngspice that copies prepared raw files per device into its run folder."""
    prepared = tmp_path / "prepared"
    prepared.mkdir()
    for point in (PMOS, NMOS):
        operating_raw(prepared / f"{point.device}_op.raw", point)
        noise_raw(prepared / f"{point.device}_noise.raw", A / FREQUENCY + B)
    copy = (f'for device in sg13_lv_pmos sg13_lv_nmos; do grep -q "X1 .* $device " noise.sp && '
            f'cp {prepared}/$device"_op.raw" noise_op.raw && '
            f'cp {prepared}/$device"_noise.raw" noise_noise.raw; done; true')
    stand_in(copy)
    return prepared


def test_run_recovers_kf_point(tmp_path, outputs):
    result = kf.run_point(PMOS, tmp_path / "runs", C_OX)
    assert result["kf_point"] == pytest.approx(A * C_OX * 5e-6 * 0.2e-6, rel=1e-9)
    assert result["b"] == pytest.approx(B, rel=1e-9)
    assert result["v_gs"] == pytest.approx(0.5, abs=1e-12)
    assert result["v_ds"] == pytest.approx(0.4, abs=1e-12)
    assert result["gm_id"] == pytest.approx(10, rel=1e-12)
    deck = (tmp_path / "runs" / PMOS.name / "noise.sp").read_text()
    assert "X1 d g 0 0 sg13_lv_pmos w=5u l=0.2u ng=1" in deck
    assert "Vg 0 g DC 0.5 AC 1" in deck and "Vd 0 d DC 0.4" in deck
    assert deck.count("alter vg dc = vgs") == kf.SETTLE_STEPS


def test_nmos_deck_is_not_reversed():
    deck = kf.deck(NMOS, "noise")
    assert "Vg g 0 DC 0.5 AC 1" in deck and "Vd d 0 DC 0.45" in deck
    assert "let vgs = @n.x1.nsg13_lv_nmos[vth] + 0.05" in deck


def test_unknown_device_deck_fails():
    with pytest.raises(KfError, match="unknown device"):
        kf.deck(Point("sg13_lv_qmos", "pair", 5.0, 0.2, 0.1, 0.4), "noise")


@pytest.mark.parametrize("change, says", [
    (lambda prepared: (prepared / "sg13_lv_pmos_op.raw").unlink(), "raw file missing"),
    (lambda prepared: (prepared / "sg13_lv_pmos_noise.raw").unlink(), "raw file missing"),
    (lambda prepared: (prepared / "sg13_lv_pmos_op.raw").write_text("gm = 1e-4\n"),
     "unreadable raw file|not a binary raw file"),
    (lambda prepared: noise_raw(prepared / "sg13_lv_pmos_noise.raw", A / FREQUENCY[:-1],
                                FREQUENCY[:-1]), "35 points"),
    (lambda prepared: noise_raw(prepared / "sg13_lv_pmos_noise.raw",
                                np.where(FREQUENCY > 1e5, np.nan, A / FREQUENCY)), "not finite"),
    (lambda prepared: noise_raw(prepared / "sg13_lv_pmos_noise.raw", B - 1e-3 * B / FREQUENCY),
     "no 1/f part"),
    (lambda prepared: noise_raw(prepared / "sg13_lv_pmos_noise.raw", bumped(0.2)),
     "misses the spectrum"),
    (lambda prepared: operating_raw(prepared / "sg13_lv_pmos_op.raw", PMOS, miss=1.1e-3),
     "overdrive missed"),
    (lambda prepared: operating_raw(prepared / "sg13_lv_pmos_op.raw", PMOS, v_ds=0.41),
     "V_DS is 0.41 V"),
])
def test_bad_ngspice_output_fails(tmp_path, outputs, change, says):
    change(outputs)
    with pytest.raises((SpiceError, KfError), match=says):
        kf.run_point(PMOS, tmp_path / "runs", C_OX)


def test_overdrive_just_inside_passes(tmp_path, outputs):
    operating_raw(outputs / "sg13_lv_pmos_op.raw", PMOS, miss=0.9e-3)
    assert kf.run_point(PMOS, tmp_path / "runs", C_OX)["kf_point"] > 0


def test_ngspice_error_fails(tmp_path, stand_in):
    stand_in("exit 1")
    with pytest.raises(SpiceError, match="exit code 1"):
        kf.run_point(PMOS, tmp_path / "runs", C_OX)


# WHOLE FIT WITH A STAND-IN NGSPICE

POINTS = (PMOS, Point("sg13_lv_pmos", "pair", 2.0, 0.13, 0.1, 0.4),
          Point("sg13_lv_pmos", "tail", 8.0, 0.35, 0.1, 0.4), NMOS,
          Point("sg13_lv_nmos", "bleed", 10.0, 2.0, 0.05, 0.45))


def test_fit_with_unequal_points_in_both_orders(fake_kit, outputs, tmp_path):
    forward = kf.fit(tmp_path / "forward", POINTS, workers=2)
    backward = kf.fit(tmp_path / "backward", POINTS[::-1], workers=2)
    assert forward == backward
    pmos = forward["devices"]["sg13_lv_pmos"]
    areas = [5 * 0.2, 2 * 0.13, 8 * 0.35]
    expected = math.exp(np.mean(np.log([A * pmos["c_ox"] * area * 1e-12 for area in areas])))
    assert pmos["kf"] == pytest.approx(expected, rel=1e-9)
    assert len(pmos["points"]) == 3 and len(forward["devices"]["sg13_lv_nmos"]["points"]) == 2
    assert (tmp_path / "forward" / kf.FIT_FILE).read_text() == \
        (tmp_path / "backward" / kf.FIT_FILE).read_text()
    assert "sg13_lv_pmos: C_ox" in (tmp_path / "forward" / kf.SUMMARY_FILE).read_text()


def test_one_failed_point_fails_the_fit_and_writes_nothing(fake_kit, outputs, tmp_path, stand_in):
    out = tmp_path / "fit"
    out.mkdir()
    (out / kf.FIT_FILE).write_text("{}")
    (out / kf.SUMMARY_FILE).write_text("stale")
    stand_in(f'grep -q "w=2u" noise.sp && exit 1; cp {outputs}/sg13_lv_pmos_op.raw noise_op.raw; '
             f'cp {outputs}/sg13_lv_pmos_noise.raw noise_noise.raw')
    with pytest.raises(KfError, match="W 2 um, L 0.13 um"):
        kf.fit(out, POINTS[:3], workers=2)
    assert sorted(path.name for path in out.iterdir()) == ["runs"]


def test_interrupted_write_leaves_no_fit(fake_kit, outputs, tmp_path, monkeypatch):
    calls = []

    def interrupted(source, target):
        calls.append(target)
        if Path(target).name == kf.FIT_FILE:
            raise KeyboardInterrupt
        os.rename(source, target)

    monkeypatch.setattr(os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        kf.fit(tmp_path / "fit", POINTS, workers=2)
    assert not (tmp_path / "fit" / kf.FIT_FILE).exists()


def test_duplicate_point_fails(tmp_path):
    with pytest.raises(KfError, match="twice"):
        kf.fit(tmp_path, (PMOS, PMOS))


def test_fit_of_kit_name_not_installed_fails(tmp_path):
    with pytest.raises(SpiceError, match="nokit"):
        kf.fit(tmp_path, POINTS, kit="nokit")


def test_command_of_kit_name_not_installed_fails(tmp_path, capsys):
    assert cli.main(["kf-fit", "--out", str(tmp_path), "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / kf.FIT_FILE).exists()


# READING THE FIT BACK

@pytest.fixture
def fitted(fake_kit, outputs, tmp_path):
    folder = tmp_path / "fit"
    kf.fit(folder, POINTS, workers=2)
    return folder


def rewrite(folder, change):
    path = folder / kf.FIT_FILE
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def test_fit_reads_back(fitted):
    record = kf.load_fit(fitted)
    assert set(record["devices"]) == {"sg13_lv_pmos", "sg13_lv_nmos"}
    assert [entry["path"] for entry in record["model_files"]][0].startswith("$PDK_ROOT/")


def test_missing_fit_fails(tmp_path):
    with pytest.raises(KfError, match="run 'make kf-fit'"):
        kf.load_fit(tmp_path)


@pytest.mark.parametrize("change, says", [
    (lambda record: record["devices"].pop("sg13_lv_nmos"), "no fit for sg13_lv_nmos"),
    (lambda record: record.update(kit="nokit"), "fit of kit 'nokit'"),
    (lambda record: record.pop("model_files"), "unreadable fit"),
    (lambda record: record["model_files"].pop(), "recorded model files"),
    (lambda record: record["model_files"][0].update(sha256="0" * 64), "differs from the file"),
    (lambda record: record["devices"]["sg13_lv_pmos"].update(kf=math.nan), "not a finite number"),
    (lambda record: record["devices"]["sg13_lv_pmos"].update(kf="1e-23"), "not a finite number"),
    (lambda record: record["devices"]["sg13_lv_pmos"].update(c_ox=-1.0), "wrong sign"),
    (lambda record: record["devices"]["sg13_lv_pmos"].pop("residual"), "unreadable fit"),
    (lambda record: record["devices"]["sg13_lv_pmos"].update(points=[]), "no points"),
])
def test_bad_fit_fails(fitted, change, says):
    rewrite(fitted, change)
    with pytest.raises(KfError, match=says):
        kf.load_fit(fitted)


def test_garbled_fit_fails(fitted):
    path = fitted / kf.FIT_FILE
    path.write_text(path.read_text()[:-200])
    with pytest.raises(KfError, match="unreadable fit"):
        kf.load_fit(fitted)


def test_changed_model_file_fails(fitted, fake_kit):
    with (fake_kit / "models" / "sg13g2_moslv_parm.lib").open("a") as handle:
        handle.write("* changed\n")
    with pytest.raises(KfError, match="sg13g2_moslv_parm.lib differs"):
        kf.load_fit(fitted)


def test_unknown_device_in_read_back_fails(fitted):
    with pytest.raises(KfError, match="unknown device"):
        kf.load_fit(fitted, devices=("sg13_lv_qmos",))
