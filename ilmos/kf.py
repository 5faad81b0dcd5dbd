import argparse
import json
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import lsq_linear

from ilmos import spice
from ilmos.tables import sweep

EPSILON_0 = 8.8541878128e-12    # F/m
SECTION = "mos_tt"
TEMPERATURE = 27
MODEL_LIBRARY = "sg13g2_moslv_mod.lib"
FIT_FILE = "kf_fit.json"
SUMMARY_FILE = "kf_fit.txt"
DEFAULT_OUT = Path(__file__).resolve().parent.parent / "build" / "kf"
MAX_WORKERS = 4                 # cap on parallel ngspice runs

# SPECTRUM
PER_DECADE = 5
START_HZ = 1.0
STOP_HZ = 1e7
SPECTRUM_POINTS = 36
# largest |(A/f + B) / S_vg - 1| over one run's spectrum
MISS_LIMIT = 0.01

# GATE BIAS
SETTLE_STEPS = 3
V_GS_START = 0.5                # V, before the first threshold read-back
OVERDRIVE_TOLERANCE = 1e-3      # V

UNITS = {
    "w_um": "um", "l_um": "um", "overdrive": "V", "v_gs": "V", "v_ds": "V", "vth": "V",
    "vdsat": "V", "id": "A", "gm": "S", "gds": "S", "gm_id": "1/V", "a": "V^2",
    "b": "V^2/Hz", "corner_hz": "Hz", "miss": "1", "kf_point": "V^2 F", "kf": "V^2 F",
    "c_ox": "F/m^2", "toxo": "m", "epsroxo": "1",
}


class KfError(RuntimeError):
    pass


# FIT SET
@dataclass(frozen=True)
class Point:
    device: str
    role: str
    w_um: float
    l_um: float
    overdrive: float            # V_GS - V_th, magnitudes for the pMOS
    v_ds: float

    @property
    def name(self):
        text = (f"{self.device}_w{self.w_um:g}_l{self.l_um:g}_ov{self.overdrive:g}"
                f"_vds{self.v_ds:g}")
        return text.replace("-", "m").replace(".", "p")

    def label(self):
        return (f"{self.device} ({self.role}) W {self.w_um:g} um, L {self.l_um:g} um, "
                f"overdrive {self.overdrive:g} V, V_DS {self.v_ds:g} V")


def fit_set():
    pair = [Point("sg13_lv_pmos", "pair", 5.0, l_um, overdrive, 0.4)
            for l_um in (0.13, 0.2, 0.35) for overdrive in (0.05, 0.12, 0.2)]
    pair += [Point("sg13_lv_pmos", "pair", 5.0, 0.13, 0.12, v_ds) for v_ds in (0.3, 0.5)]
    pair += [Point("sg13_lv_pmos", "pair", 2.0, l_um, 0.12, 0.4) for l_um in (0.13, 0.35)]
    tail = [Point("sg13_lv_pmos", "tail", 5.0, 0.13, 0.3, v_ds) for v_ds in (0.2, 0.35)]
    bleed = [Point("sg13_lv_nmos", "bleed", 5.0, l_um, overdrive, 0.45)
             for l_um in (1.0, 1.5, 2.0) for overdrive in (0.0, 0.05, 0.1)]
    bleed += [Point("sg13_lv_nmos", "bleed", 5.0, 1.0, 0.05, v_ds) for v_ds in (0.3, 0.6)]
    bleed += [Point("sg13_lv_nmos", "bleed", 10.0, l_um, 0.05, 0.45) for l_um in (1.0, 2.0)]
    return tuple(pair + tail + bleed)


FIT_SET = fit_set()


def check_device(device):
    if device not in sweep.DEVICES:
        raise KfError(f"unknown device {device!r}; the fit covers {', '.join(sweep.DEVICES)}")


# MODEL FILES
def logical_lines(path):
    """Statements of a SPICE library with comments dropped and '+' lines joined."""
    path = Path(path)
    if not path.is_file():
        raise KfError(f"model file missing: {path}")
    lines = []
    for text in path.read_text(errors="replace").splitlines():
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise KfError(f"{path}: continuation line before any statement")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def assignments(text):
    return {name.lower(): value
            for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s=']+)", text)}


def keyword(line):
    return line.split()[0].lower()


def section_lines(path, section):
    lines = logical_lines(path)
    starts = [index for index, line in enumerate(lines)
              if re.fullmatch(rf"\.lib\s+{re.escape(section)}", line, re.IGNORECASE)]
    if not starts:
        raise KfError(f"{path}: no section {section}")
    body = []
    for line in lines[starts[0] + 1:]:
        if keyword(line) == ".endl":
            return body
        # a one-word .lib opens the next section, a two-word one only calls a section
        if keyword(line) == ".lib" and len(line.split()) == 2:
            break
        body.append(line)
    raise KfError(f"{path}: section {section} has no .endl")


def included(lines):
    return [line.split(maxsplit=1)[1].strip().strip("'\"") for line in lines
            if keyword(line) == ".include" and len(line.split()) > 1]


def number(text, where):
    text = text.strip()
    if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", text):
        raise KfError(f"{where}: cannot read {text!r} as a number")
    return float(text)


def evaluate(text, parameters, where):
    """A plain number or a product of a number and a section parameter, as the cards use."""
    factors = [factor.strip() for factor in text.strip().strip("'").split("*")]
    if not 1 <= len(factors) <= 2 or not all(factors):
        raise KfError(f"{where}: cannot read {text!r}")
    value = 1.0
    for factor in factors:
        if re.fullmatch(r"[A-Za-z_]\w*", factor):
            if factor.lower() not in parameters:
                raise KfError(f"{where}: parameter {factor} is not set")
            value *= number(parameters[factor.lower()], f"{where}, parameter {factor}")
        else:
            value *= number(factor, where)
    if not math.isfinite(value) or value <= 0:
        raise KfError(f"{where}: {text!r} gives {value:g}, not a positive value")
    return value


def subckt_model(path, device):
    """The model card and parameter file that the default subcircuit instance uses.

    Branches on rfmode are resolved with the subcircuit's default. Other branches
    (drain area, finger count) are kept, and they must all name the same card.
    """
    lines = logical_lines(path)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(device)}\s", line, re.IGNORECASE)]
    if not starts:
        raise KfError(f"{path}: no subcircuit {device}")
    header = lines[starts[0]]
    defaults = assignments(header)
    if "rfmode" not in defaults:
        raise KfError(f"{path}: {device} has no default rfmode")
    rfmode = number(defaults["rfmode"], f"{path}: {device} rfmode")

    branches, models, includes = [], set(), []
    for line in lines[starts[0] + 1:]:
        word = keyword(line)
        if word == ".ends":
            break
        if word == ".if":
            match = re.fullmatch(r"\.if\s*\(\s*rfmode\s*==\s*([^\s)]+)\s*\)", line, re.IGNORECASE)
            branches.append(None if match is None
                            else number(match.group(1), f"{path}: {line}") == rfmode)
        elif word == ".else":
            if not branches:
                raise KfError(f"{path}: .else without .if in {device}")
            branches[-1] = None if branches[-1] is None else not branches[-1]
        elif word == ".endif":
            if not branches:
                raise KfError(f"{path}: .endif without .if in {device}")
            branches.pop()
        elif word == ".include":
            includes += included([line])
        elif word.startswith("n") and False not in branches:
            fields = line.split()
            if len(fields) < 6:
                raise KfError(f"{path}: cannot read the instance line {line!r}")
            models.add(fields[5])
    else:
        raise KfError(f"{path}: {device} has no .ends")
    if branches:
        raise KfError(f"{path}: {device} has an .if without .endif")
    if len(models) != 1:
        raise KfError(f"{path}: {device} uses {len(models)} model cards at rfmode "
                      f"{rfmode:g}, not one ({', '.join(sorted(models))})")
    if len(includes) != 1:
        raise KfError(f"{path}: {device} includes {len(includes)} parameter files, not one")
    return models.pop(), includes[0]


def model_card(path, model):
    cards = [line for line in logical_lines(path)
             if re.match(rf"\.model\s+{re.escape(model)}\s", line, re.IGNORECASE)]
    if len(cards) != 1:
        raise KfError(f"{path}: {len(cards)} model cards named {model}, not one")
    return assignments(cards[0])


def oxide(device, section=SECTION, kit=spice.KIT):
    """toxo, epsroxo and C_ox of the card that the device uses in one corner section."""
    check_device(device)
    folder = spice.models_folder(kit) / "models"
    corner_file = folder / sweep.CORNER_FILE
    body = section_lines(corner_file, section)
    if MODEL_LIBRARY not in included(body):
        raise KfError(f"{corner_file}: section {section} does not include {MODEL_LIBRARY}")
    parameters = {}
    for line in body:
        if keyword(line) == ".param":
            parameters |= assignments(line)

    model, parameter_file = subckt_model(folder / MODEL_LIBRARY, device)
    card = model_card(folder / parameter_file, model)
    where = f"{folder / parameter_file}: {model}"
    values = {}
    for name in ("toxo", "epsroxo"):
        if name not in card:
            raise KfError(f"{where} has no {name}")
        values[name] = evaluate(card[name], parameters, f"{where} {name} in {section}")
    return {
        "model": model,
        "toxo": values["toxo"],
        "epsroxo": values["epsroxo"],
        "c_ox": values["epsroxo"] * EPSILON_0 / values["toxo"],
    }


def oxide_capacitance(device, section=SECTION, kit=spice.KIT):
    """Gate oxide capacitance per area in F/m^2."""
    return oxide(device, section, kit)["c_ox"]


# SPECTRUM FIT
def spectrum_miss(frequency, density, a, b):
    return float(np.max(np.abs((a / frequency + b) / density - 1)))


def fit_spectrum(frequency, density, where="spectrum", limit=MISS_LIMIT):
    """A and B of S_vg(f) = A/f + B, least squares on the ratio to the spectrum, B >= 0.

    Returns A, B and the largest relative miss. A spectrum without a rising 1/f part
    (A <= 0) or one that the form misses by more than the limit fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 3:
        raise KfError(f"{where}: needs at least three frequencies with one density each")
    if not np.all(np.isfinite(frequency) & np.isfinite(density)):
        raise KfError(f"{where}: non-finite frequency or density")
    if not np.all(frequency > 0) or not np.all(density > 0):
        raise KfError(f"{where}: frequency and density must be positive")

    # each row divided by S_vg, so that every point weighs by its relative error
    matrix = np.column_stack([1 / (frequency * density), 1 / density])
    result = lsq_linear(matrix, np.ones_like(frequency), bounds=([-np.inf, 0], [np.inf, np.inf]),
                        method="bvls")
    if not result.success:
        raise KfError(f"{where}: least squares did not converge ({result.message})")
    a, b = (float(value) for value in result.x)
    if not a > 0:
        raise KfError(f"{where}: no 1/f part at low frequency (A = {a:.3e} V^2)")
    miss = spectrum_miss(frequency, density, a, b)
    if miss > limit:
        raise KfError(f"{where}: A/f + B misses the spectrum by {miss:.3%}, more than "
                      f"{limit:.3%}")
    return a, b, miss


def combine(values, where="fit"):
    """Geometric mean of Kf_point and the residual ln(Kf_point / Kf)."""
    values = [float(value) for value in values]
    if not values:
        raise KfError(f"{where}: no points")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise KfError(f"{where}: every Kf_point must be positive and finite")
    # fsum is exactly rounded, so the order of the points cannot change a digit
    logs = [math.log(value) for value in values]
    mean = math.fsum(logs) / len(logs)
    deviations = [value - mean for value in logs]
    rms = math.sqrt(math.fsum(value * value for value in deviations) / len(deviations))
    largest = max(abs(value) for value in deviations)
    return {"kf": math.exp(mean), "rms": rms, "max": largest,
            "rms_factor": math.exp(rms), "max_factor": math.exp(largest)}


# RUNS
def deck(point, name, section=SECTION, temperature=TEMPERATURE):
    check_device(point.device)
    return spice.render(
        "mos_noise.sp.j2", device=point.device, section=section, temperature=temperature,
        polarity=sweep.DEVICES[point.device], name=name, w_um=f"{point.w_um:.10g}",
        l_um=f"{point.l_um:.10g}", v_ds=f"{point.v_ds:.10g}", overdrive=f"{point.overdrive:.10g}",
        v_gs_start=f"{V_GS_START:g}", settle_steps=SETTLE_STEPS, per_decade=PER_DECADE,
        start=f"{START_HZ:g}", stop=f"{STOP_HZ:g}",
    )


def operating_point(path, point):
    polarity = sweep.DEVICES[point.device]
    vectors = spice.read_raw(path, 1, ("gm", "ids", "vth", "vdsat", "gds", "gate", "drain"))
    values = {name: float(vector[0]) for name, vector in vectors.items()}
    result = {
        "v_gs": polarity * values["gate"], "v_ds": polarity * values["drain"],
        "vth": values["vth"], "vdsat": values["vdsat"], "id": values["ids"],
        "gm": values["gm"], "gds": values["gds"],
    }
    if abs(result["v_ds"] - point.v_ds) > 1e-9:
        raise KfError(f"{point.label()}: V_DS is {result['v_ds']:g} V in the run")
    if not result["id"] > 0 or not result["gm"] > 0:
        raise KfError(f"{point.label()}: I_D {result['id']:g} A and g_m {result['gm']:g} S "
                      f"must be positive")
    missed = result["v_gs"] - result["vth"] - point.overdrive
    if abs(missed) > OVERDRIVE_TOLERANCE:
        raise KfError(f"{point.label()}: overdrive missed by {missed * 1e3:.2f} mV after "
                      f"{SETTLE_STEPS} threshold read-backs")
    result["gm_id"] = result["gm"] / result["id"]
    return result


def run_point(point, runs, c_ox, section=SECTION, temperature=TEMPERATURE, kit=spice.KIT):
    folder = Path(runs) / point.name
    if folder.exists():
        shutil.rmtree(folder)
    name = "noise"
    spice.run(deck(point, name, section, temperature), folder, name, kit=kit)
    result = operating_point(folder / f"{name}_op.raw", point)
    vectors = spice.read_raw(folder / f"{name}_noise.raw", SPECTRUM_POINTS,
                             ("frequency", "inoise_spectrum"))
    a, b, miss = fit_spectrum(vectors["frequency"], vectors["inoise_spectrum"] ** 2,
                              point.label())
    area = point.w_um * 1e-6 * point.l_um * 1e-6
    result.update(
        role=point.role, w_um=point.w_um, l_um=point.l_um, overdrive=point.overdrive,
        a=a, b=b, miss=miss, corner_hz=a / b if b > 0 else None,
        kf_point=a * c_ox * area,
    )
    return result


def worker_count():
    return min(MAX_WORKERS, spice.worker_count())


# RECORD
def point_key(result):
    return (result["role"], result["w_um"], result["l_um"], result["overdrive"], result["v_ds"])


def corner_text(frequency):
    return "none" if frequency is None else f"{frequency:.2e}"


def summary(record):
    lines = [
        f"Kf of v_n^2(f) = Kf / (C_ox W L f), {record['kit']} {record['section']}, "
        f"{record['temperature']} C",
        "",
        "Each point is one finger (ng = 1) with source and bulk at ground.",
        f"A/f + B is fitted to the gate-referred spectrum from {START_HZ:g} Hz to {STOP_HZ:g} Hz.",
        "Kf_point = A C_ox W L with drawn W and L, and Kf is the geometric mean of the points.",
        "The residual is ln(Kf_point / Kf), and its factor is exp(|ln(Kf_point / Kf)|).",
    ]
    for device, entry in record["devices"].items():
        residual = entry["residual"]
        lines += [
            "",
            f"{device}: C_ox {entry['c_ox'] * 1e3:.4f} fF/um^2 (toxo {entry['toxo'] * 1e9:.4f} nm, "
            f"epsroxo {entry['epsroxo']:g}, card {entry['model']})",
            f"Kf {entry['kf']:.4e} V^2 F, residual rms {residual['rms']:.3f} (factor "
            f"{residual['rms_factor']:.3f}), max {residual['max']:.3f} (factor "
            f"{residual['max_factor']:.3f})",
            "",
            f"{'role':<7}{'W (um)':>7}{'L (um)':>7}{'V_ov':>7}{'V_GS':>7}{'V_DS':>6}"
            f"{'I_D (A)':>11}{'gm/ID':>7}{'f_c (Hz)':>10}{'miss':>9}{'Kf_point':>11}{'ratio':>7}",
        ]
        for point in entry["points"]:
            lines.append(
                f"{point['role']:<7}{point['w_um']:>7.3g}{point['l_um']:>7.3g}"
                f"{point['overdrive']:>7.3g}{point['v_gs']:>7.3f}{point['v_ds']:>6.2f}"
                f"{point['id']:>11.3e}{point['gm_id']:>7.2f}{corner_text(point['corner_hz']):>10}"
                f"{point['miss']:>9.1e}{point['kf_point']:>11.3e}"
                f"{point['kf_point'] / entry['kf']:>7.3f}")
    return "\n".join(lines) + "\n"


def fit(out=DEFAULT_OUT, points=FIT_SET, workers=None, section=SECTION, temperature=TEMPERATURE,
        kit=spice.KIT):
    """Run every point, fit Kf per device and write kf_fit.json and kf_fit.txt."""
    spice.kit_folder(kit)
    points = list(points)
    if not points:
        raise KfError("no fit points")
    devices = sorted({point.device for point in points})
    for device in devices:
        check_device(device)
    names = [point.name for point in points]
    if len(set(names)) != len(names):
        raise KfError("the fit set holds a point twice")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for stale in (out / FIT_FILE, out / SUMMARY_FILE):
        stale.unlink(missing_ok=True)
    oxides = {device: oxide(device, section, kit) for device in devices}
    files = spice.model_files(kit=kit)
    runs = out / "runs"
    results, failures = spice.run_all(
        lambda point: run_point(point, runs, oxides[point.device]["c_ox"], section, temperature, kit),
        points, Point.label, workers or worker_count(), (spice.SpiceError, KfError))
    if failures:
        raise KfError("Kf fit failed:\n  " + "\n  ".join(failures))

    entries = {}
    for device in devices:
        mine = sorted((result for point, result in zip(points, results)
                       if point.device == device), key=point_key)
        residual = combine([result["kf_point"] for result in mine], device)
        entries[device] = oxides[device] | {
            "kf": residual.pop("kf"),
            "residual": residual,
            "points": mine,
        }
    record = {
        "kit": kit,
        "section": section,
        "temperature": temperature,
        "model_files": files,
        "simulator": spice.simulator_version(),
        "equation": "v_n^2(f) = Kf / (C_ox W L f), W and L drawn",
        "spectrum": {"start_hz": START_HZ, "stop_hz": STOP_HZ, "per_decade": PER_DECADE,
                     "miss_limit": MISS_LIMIT},
        "sign": "pMOS voltages and currents are magnitudes (V_SG, V_SD, I_SD)",
        "units": UNITS,
        "devices": entries,
    }
    spice.write_text(out / SUMMARY_FILE, summary(record))
    text = json.dumps(record, indent=1, sort_keys=True, allow_nan=False) + "\n"
    spice.write_text(out / FIT_FILE, text)
    return record


def check_entry(entry):
    values = [entry[name] for name in ("kf", "c_ox", "toxo", "epsroxo")]
    values += [entry["residual"][name] for name in ("rms", "max")]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("a value is not a finite number")
    if not min(values[:4]) > 0 or not min(values[4:]) >= 0:
        raise ValueError("a value has the wrong sign")
    if not isinstance(entry["points"], list) or not entry["points"]:
        raise ValueError("no points")


def load_fit(folder=DEFAULT_OUT, devices=tuple(sweep.DEVICES), kit=spice.KIT):
    """Read kf_fit.json back and check it against the installed kit."""
    for device in devices:
        check_device(device)
    path = Path(folder) / FIT_FILE
    if not path.is_file():
        raise KfError(f"no Kf fit at {path}; run 'make kf-fit'")
    try:
        record = json.loads(path.read_text())
        recorded_kit = record["kit"]
        recorded_files = {entry["path"]: entry["sha256"] for entry in record["model_files"]}
        entries = record["devices"]
        for device in devices:
            if device in entries:
                try:
                    check_entry(entries[device])
                except (ValueError, KeyError, TypeError) as exc:
                    raise ValueError(f"{device}: {exc}") from None
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise KfError(f"{path}: unreadable fit ({exc})") from exc

    if recorded_kit != kit:
        raise KfError(f"{path}: fit of kit {recorded_kit!r}, not {kit}")
    installed = {entry["path"]: entry["sha256"] for entry in spice.model_files(kit=kit)}
    if set(recorded_files) != set(installed):
        raise KfError(f"{path}: the recorded model files are not {', '.join(sorted(installed))}")
    for name, digest in installed.items():
        if recorded_files[name] != digest:
            raise KfError(f"{path}: {name} differs from the file the fit was made with")
    missing = [device for device in devices if device not in entries]
    if missing:
        raise KfError(f"{path}: no fit for {', '.join(missing)}")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ilmos kf-fit",
        description="Fit the flicker noise coefficient Kf from ngspice .noise runs.")
    parser.add_argument("--out", default="build/kf")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--kit", default=spice.KIT)
    args = parser.parse_args(argv)
    if args.workers is not None and not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")
    try:
        record = fit(args.out, workers=args.workers, kit=args.kit)
    except (spice.SpiceError, sweep.TableError, KfError) as exc:
        print(f"ilmos kf-fit: {exc}", file=sys.stderr)
        return 1
    for device, entry in record["devices"].items():
        residual = entry["residual"]
        print(f"ilmos kf-fit: {device} Kf {entry['kf']:.3e} V^2 F, residual rms factor "
              f"{residual['rms_factor']:.3f}, max factor {residual['max_factor']:.3f}, "
              f"{len(entry['points'])} points")
    print(f"ilmos kf-fit: {Path(args.out) / FIT_FILE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
