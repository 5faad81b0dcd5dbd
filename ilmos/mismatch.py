import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ilmos import equations, spice
from ilmos.tables import sweep

SECTION = "mos_tt_mismatch"
NOMINAL_SECTION = "mos_tt"
TEMPERATURE = 27
FIT_FILE = "mismatch_fit.json"
SUMMARY_FILE = "mismatch_fit.txt"
DEFAULT_OUT = Path(__file__).resolve().parent.parent / "build" / "mismatch"
MAX_WORKERS = 4
MISMATCH_FILES = ("models/sg13g2_moslv_mismatch.lib", "models/sg13g2_moslv_mod_mismatch.lib")

# DRAWS
# Every instance of a deck draws its own w, l, delvto and factuo, so one deck holds a
# whole sample set. The seed of a geometry is fixed by its place in the fit set.
COUNT = 200
CHUNK = 50                   # instances a deck; 200 in one deck defeat the tight op
V_DS = 0.6
V_GS_START, V_GS_STOP, V_GS_STEP = 0.30, 1.00, 0.01
# Each instance's shift is read where the nominal device runs between these gm/I_D,
# moderate to strong inversion, where I = beta f(V_GS - V_th) describes it.
GM_ID_WINDOW = (4.0, 16.0)
MANY = 16                    # fingers of the instances that show the per-instance draw
FINGER_W_UM = 5.0
DRAWN = re.compile(r"^drawn_([lw])_(\d+) = (\S+)\s*$", re.MULTILINE)


class MismatchError(RuntimeError):
    pass


# FIT SET

@dataclass(frozen=True)
class Geometry:
    device: str
    w_um: float
    l_um: float
    m: int

    @property
    def name(self):
        text = f"{self.device}_w{self.w_um:g}_l{self.l_um:g}_m{self.m}"
        return text.replace(".", "p")

    def label(self):
        return f"{self.device} w {self.w_um:g} um, l {self.l_um:g} um, m {self.m}"

    @property
    def area_um2(self):
        return self.m * self.w_um * self.l_um


LENGTHS = {"sg13_lv_pmos": (0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0),
           "sg13_lv_nmos": (0.13, 0.25, 0.5, 1.0, 2.0)}
# narrow instances that the solve for each length leaves out, to show the width scaling
NARROW = {"sg13_lv_pmos": ((2.0, 0.13), (2.0, 0.5)), "sg13_lv_nmos": ((2.0, 0.5),)}


def fit_set():
    geometries = []
    for device, lengths in LENGTHS.items():
        geometries += [Geometry(device, FINGER_W_UM, l_um, m) for l_um in lengths for m in (1, MANY)]
        geometries += [Geometry(device, w_um, l_um, 1) for w_um, l_um in NARROW[device]]
    return tuple(geometries)


FIT_SET = fit_set()


# DECKS

def deck(geometry, section, count, data):
    return spice.render("mos_mismatch.sp.j2", device=geometry.device, w_um=f"{geometry.w_um:g}",
                        l_um=f"{geometry.l_um:g}", m=geometry.m, count=count, section=section,
                        temperature=TEMPERATURE, polarity=sweep.DEVICES[geometry.device],
                        v_ds=V_DS, v_gs_start=V_GS_START, v_gs_stop=V_GS_STOP,
                        v_gs_step=V_GS_STEP, data=data)


def gate_points():
    count = int(round((V_GS_STOP - V_GS_START) / V_GS_STEP)) + 1
    return V_GS_START + V_GS_STEP * np.arange(count)


def read_currents(path, count, gate=None):
    """Drain current magnitudes, one column per instance, from the deck's wrdata file.

    A missing or short file, a column too few or too many, a gate column off the sweep, a
    value that does not parse or a current that is not positive all fail."""
    gate = gate_points() if gate is None else gate
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no Monte Carlo output")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MismatchError(f"{path}: empty Monte Carlo output")
    header = lines[0].split()
    expected = [f"i(vid{index})" for index in range(count)]
    if [name.lower() for name in header[1:]] != expected:
        raise MismatchError(f"{path}: the header does not name the {count} ammeters in order")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != count + 1:
            raise MismatchError(f"{path}: line {number} has {len(fields)} fields, not {count + 1}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MismatchError(f"{path}: line {number} does not parse") from None
    data = np.array(rows)
    if data.shape[0] != len(gate):
        raise MismatchError(f"{path}: {data.shape[0]} gate points, not {len(gate)}")
    if not np.allclose(np.abs(data[:, 0]), gate, atol=1e-9):
        raise MismatchError(f"{path}: the gate column is not the sweep")
    currents = np.abs(data[:, 1:])
    if not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise MismatchError(f"{path}: a current is not finite and positive")
    return currents


def read_drawn(log, count, geometry):
    """(dw, dl) in nm of each instance, its drawn width and length less the geometry's, from
    the deck's printout. A value missing, doubled, unparsed or more than a micrometre off
    fails."""
    found = {}
    for name, index, text in DRAWN.findall(log):
        key = (name, int(index))
        if key in found:
            raise MismatchError(f"drawn_{name}_{index} is printed twice")
        try:
            found[key] = float(text)
        except ValueError:
            raise MismatchError(f"drawn_{name}_{index} = {text!r} does not parse") from None
    nominal = {"w": geometry.w_um * 1e-6, "l": geometry.l_um * 1e-6}
    drawn = np.empty((count, 2))
    for index in range(count):
        for column, name in enumerate("wl"):
            value = found.get((name, index))
            if value is None or not math.isfinite(value):
                raise MismatchError(f"the deck printed no drawn {name} of instance {index}")
            drawn[index, column] = (value - nominal[name]) * 1e9
    if len(found) != 2 * count or np.any(np.abs(drawn) > 1e3):
        raise MismatchError(f"the drawn w and l of {geometry.label()} do not fit its {count} instances")
    return drawn


def run_geometry(geometry, folder, index, section=SECTION, count=COUNT, kit=spice.KIT):
    """The currents of count instances against V_GS, the nominal device's, and the drawn
    (dw, dl) of each instance."""
    folder = Path(folder) / geometry.name
    chunks = count // CHUNK
    if chunks < 1 or count % CHUNK:
        raise MismatchError(f"{count} instances do not split into decks of {CHUNK}")
    parts, drawn = [], []
    for chunk in range(chunks):
        label = f"draws{chunk}"
        (folder / f"{label}.txt").unlink(missing_ok=True)
        log = spice.run(deck(geometry, section, CHUNK, f"{label}.txt"), folder, label, kit=kit,
                        seed=1 + index * chunks + chunk)
        parts.append(read_currents(folder / f"{label}.txt", CHUNK))
        drawn.append(read_drawn(log, CHUNK, geometry))
    (folder / "nominal.txt").unlink(missing_ok=True)
    spice.run(deck(geometry, NOMINAL_SECTION, 1, "nominal.txt"), folder, "nominal", kit=kit)
    return np.hstack(parts), read_currents(folder / "nominal.txt", 1)[:, 0], np.vstack(drawn)


# SHIFTS OF EACH INSTANCE
# ln(I / I_0) = d_beta - (g_m / I_D) d_vth at every gate point, with I_0 the nominal
# device and d_vth an increase of the threshold magnitude.

def shifts(draws, nominal, gate=None):
    """d_vth (V) and d_beta (fraction) of every instance, with the rms of the line misses."""
    gate = gate_points() if gate is None else gate
    nominal = np.asarray(nominal, dtype=float)
    draws = np.asarray(draws, dtype=float)
    if draws.ndim != 2 or draws.shape[0] != len(gate) or nominal.shape != (len(gate),):
        raise MismatchError("the draws and the nominal curve do not share the gate points")
    log_nominal = np.log(nominal)
    gm_id = np.gradient(log_nominal, gate)
    window = (gm_id >= GM_ID_WINDOW[0]) & (gm_id <= GM_ID_WINDOW[1])
    if window.sum() < 5:
        raise MismatchError(f"only {window.sum()} gate points lie in the gm/ID window")
    ratio = np.log(draws[window]) - log_nominal[window, None]
    design = np.column_stack([np.ones(window.sum()), -gm_id[window]])
    solution, _, _, _ = np.linalg.lstsq(design, ratio, rcond=None)
    miss = ratio - design @ solution
    spread = float(np.sqrt(np.mean(ratio ** 2)))
    return solution[1], solution[0], float(np.sqrt(np.mean(miss ** 2))), spread


def covariance(d_vth, d_beta):
    return np.cov(np.vstack([d_vth, d_beta]), ddof=1)


# PELGROM FIT
# Per instance of m fingers, cov = P / (m w l) + Q(l). P holds the delvto and factuo
# draws, which shrink with area. Q holds the draw of w and l, which the kit takes once
# per instance with absolute sigmas, so it shrinks only when fingers are separate
# instances. Each length gives P from its one-finger and many-finger sets, the Pelgrom
# constants are the weighted mean P over the lengths, and Q follows at each length.

def solve_length(single, many, w_um, l_um, fingers=MANY):
    area = w_um * l_um
    p = (single - many) * area * fingers / (fingers - 1)
    q = single - p / area
    return p, q


@dataclass(frozen=True)
class DeviceFit:
    a_vth: float            # V um
    a_beta: float           # um
    rho_area: float
    lengths: tuple          # um
    q: tuple                # 2 x 2 per length
    sigma_wl: tuple = ()    # nm, sigma of the w and of the l draw
    sensitivity: tuple = () # per length, d(d_vth, d_beta)/d(dw, dl) in V/nm and 1/nm

    def log_lengths(self, l_um):
        """The fit's lengths and a length inside them, as logs."""
        lengths = np.log(self.lengths)
        target = math.log(l_um)
        if not lengths[0] - 1e-9 <= target <= lengths[-1] + 1e-9:
            raise MismatchError(f"L = {l_um:g} um lies outside the fit's lengths "
                                f"{self.lengths[0]:g} to {self.lengths[-1]:g} um")
        return lengths, target

    def draw_sensitivity(self, l_um):
        """The sensitivity at a length, linear in log L between the fit's lengths."""
        if len(self.sensitivity) != len(self.lengths):
            raise MismatchError("the fit holds no sensitivity to the w and l draw")
        lengths, target = self.log_lengths(l_um)
        table = np.array(self.sensitivity)
        return np.array([[np.interp(target, lengths, table[:, row, column]) for column in (0, 1)]
                         for row in (0, 1)])

    def per_instance(self, l_um):
        """Q at a length, log-interpolated in sigma and linear in the correlation."""
        lengths, target = self.log_lengths(l_um)
        q = np.array(self.q)
        sigma = np.sqrt(np.clip(q[:, [0, 1], [0, 1]], 1e-30, None))
        rho = np.clip(q[:, 0, 1] / (sigma[:, 0] * sigma[:, 1]), -1, 1)
        s_vth = math.exp(np.interp(target, lengths, np.log(sigma[:, 0])))
        s_beta = math.exp(np.interp(target, lengths, np.log(sigma[:, 1])))
        r = float(np.interp(target, lengths, rho))
        return np.array([[s_vth ** 2, r * s_vth * s_beta], [r * s_vth * s_beta, s_beta ** 2]])

    def per_area(self):
        c = self.rho_area * self.a_vth * self.a_beta
        return np.array([[self.a_vth ** 2, c], [c, self.a_beta ** 2]])

    def device(self, w_um, l_um, fingers, groups):
        """Covariance of (d_vth, d_beta) of a device of fingers in groups instances, as the
        current-weighted mean of its instances."""
        if not 1 <= groups <= fingers or fingers % groups:
            raise MismatchError(f"{fingers} fingers do not split into {groups} equal instances")
        return self.per_area() / (fingers * w_um * l_um) + self.per_instance(l_um) / groups

    def parts(self, w_um, l_um, fingers, groups):
        """Lower Cholesky factors of the area part and of the per-instance part."""
        area = self.per_area() / (fingers * w_um * l_um)
        instance = self.per_instance(l_um) / groups
        return cholesky(area), cholesky(instance)

    def draw_parts(self, w_um, l_um, fingers, groups):
        """The Cholesky factor of the area part, and the factors that take two standard
        normals to the device's mean (dw, dl) in nm over its groups and on to its
        (d_vth, d_beta) through the fit's sensitivity."""
        area = self.per_area() / (fingers * w_um * l_um)
        drawn = np.diag(self.sigma_wl) / math.sqrt(groups)
        return cholesky(area), drawn, self.draw_sensitivity(l_um) @ drawn


def cholesky(matrix):
    a, c, b = matrix[0, 0], matrix[0, 1], matrix[1, 1]
    first = math.sqrt(max(a, 0.0))
    lower = c / first if first > 0 else 0.0
    return np.array([[first, 0.0], [lower, math.sqrt(max(b - lower ** 2, 0.0))]])


def fit_device(results):
    """P, Q and the Pelgrom constants of one device from {Geometry: (d_vth, d_beta)}.

    At short L the per-instance draw swamps the area part of the one-finger sets, so each
    length's P is weighted by the inverse square of its one-finger variance times area,
    which is how its sampling error scales."""
    by_length = {}
    for geometry, (d_vth, d_beta) in results.items():
        if geometry.w_um == FINGER_W_UM:
            by_length.setdefault(geometry.l_um, {})[geometry.m] = covariance(d_vth, d_beta)
    lengths = sorted(length for length, sets in by_length.items() if set(sets) >= {1, MANY})
    if len(lengths) < 2:
        raise MismatchError("the fit needs one-finger and many-finger sets at two lengths at least")
    ps, weights = [], []
    for length in lengths:
        single = by_length[length][1]
        p, _ = solve_length(single, by_length[length][MANY], FINGER_W_UM, length)
        scale = np.sqrt(np.outer(np.diag(single), np.diag(single))) * FINGER_W_UM * length
        ps.append(p)
        weights.append(1 / scale ** 2)
    p = np.sum(np.array(ps) * np.array(weights), axis=0) / np.sum(weights, axis=0)
    if not p[0, 0] > 0 or not p[1, 1] > 0:
        raise MismatchError("the area part of the variance is not positive")
    a_vth, a_beta = math.sqrt(p[0, 0]), math.sqrt(p[1, 1])
    # Q again from the many-finger set, with the weighted P
    q = []
    for length in lengths:
        part = positive_semidefinite(by_length[length][MANY] - p / (MANY * FINGER_W_UM * length))
        q.append(tuple(map(tuple, part)))
    return DeviceFit(a_vth=a_vth, a_beta=a_beta, rho_area=float(np.clip(p[0, 1] / (a_vth * a_beta), -1, 1)),
                     lengths=tuple(lengths), q=tuple(q))


def fit_draws(results):
    """The sigma of the w and l draws and the sensitivity of each length's shifts to them,
    from {Geometry: (d_vth, d_beta, drawn)}.

    The shifts are regressed on each instance's drawn (dw, dl). The area part is the
    scatter about the line, and it shrinks with the fingers of an instance, so each
    instance weighs m."""
    drawn = np.vstack([value[2] for value in results.values()])
    sigma = tuple(float(value) for value in np.std(drawn, axis=0, ddof=1))
    by_length = {}
    for geometry, (d_vth, d_beta, wl) in results.items():
        if geometry.w_um == FINGER_W_UM:
            by_length.setdefault(geometry.l_um, []).append((geometry.m, d_vth, d_beta, wl))
    lengths, sensitivity = [], []
    for length in sorted(by_length):
        sets = by_length[length]
        if {m for m, *_ in sets} < {1, MANY}:
            continue
        weight = np.sqrt(np.concatenate([np.full(len(wl), m, dtype=float) for m, _, _, wl in sets]))
        design = np.column_stack([np.ones(len(weight)), np.vstack([wl for *_, wl in sets])]) * weight[:, None]
        rows = []
        for column in (1, 2):
            target = np.concatenate([item[column] for item in sets]) * weight
            rows.append(np.linalg.lstsq(design, target, rcond=None)[0][1:])
        lengths.append(length)
        sensitivity.append(tuple(tuple(float(value) for value in row) for row in rows))
    if len(lengths) < 2:
        raise MismatchError("the draw sensitivity needs one-finger and many-finger sets at two lengths at least")
    return sigma, tuple(lengths), tuple(sensitivity)


def positive_semidefinite(matrix):
    """A sampled 2 x 2 covariance with negative variances set to zero and the correlation
    held within one."""
    a, b = max(matrix[0, 0], 0.0), max(matrix[1, 1], 0.0)
    limit = math.sqrt(a * b)
    c = float(np.clip(matrix[0, 1], -limit, limit))
    return np.array([[a, c], [c, b]])


# RECORD

def model_files(kit=spice.KIT):
    return spice.model_files(spice.MOS_MODEL_FILES + MISMATCH_FILES, kit)


def geometry_rows(fit, results):
    rows = []
    for geometry, (d_vth, d_beta, miss, spread) in sorted(results.items(), key=lambda item: (
            item[0].l_um, item[0].w_um, item[0].m)):
        measured = covariance(d_vth, d_beta)
        model = fit.device(geometry.w_um, geometry.l_um, geometry.m, 1)
        rows.append({"w_um": geometry.w_um, "l_um": geometry.l_um, "m": geometry.m,
                     "sigma_vth_mv": math.sqrt(measured[0, 0]) * 1e3,
                     "sigma_beta_pct": math.sqrt(measured[1, 1]) * 100,
                     "rho": measured[0, 1] / math.sqrt(measured[0, 0] * measured[1, 1]),
                     "model_vth_mv": math.sqrt(model[0, 0]) * 1e3,
                     "model_beta_pct": math.sqrt(model[1, 1]) * 100,
                     "line_miss_pct": miss * 100, "spread_pct": spread * 100,
                     "in_solve": geometry.w_um == FINGER_W_UM and geometry.l_um in fit.lengths})
    return rows


def residual(rows):
    logs = [math.log(row[f"sigma_{name}"] / row[f"model_{name}"]) for row in rows
            for name in ("vth_mv", "beta_pct")]
    return {"rms_factor": math.exp(math.sqrt(sum(value * value for value in logs) / len(logs))),
            "max_factor": math.exp(max(abs(value) for value in logs))}


def summary(record):
    lines = [
        "Pelgrom fit of the kit's mismatch models (generated by ilmos/mismatch.py, "
        "'ilmos mismatch-fit'). Do not edit.",
        f"Section {record['section']}, {record['temperature']} C, {record['count']} instances "
        f"a set, V_DS {record['v_ds']:g} V, shifts read where the nominal gm/ID lies in "
        f"{GM_ID_WINDOW[0]:g} to {GM_ID_WINDOW[1]:g} 1/V.",
        "Per instance of m fingers, cov(d_vth, d_beta) = P / (m W L) + Q(L).",
        "The residual compares each set's sigma with the fit's, as a factor. The many-finger sets",
        "fix Q, so they meet the fit exactly, and the one-finger and narrow sets test its form.",
    ]
    for device, entry in record["devices"].items():
        lines += ["", f"{device}: A_vth {entry['a_vth'] * 1e3:.3f} mV um, A_beta "
                      f"{entry['a_beta'] * 100:.3f} % um, area correlation {entry['rho_area']:.2f}",
                  f"residual rms factor {entry['residual']['rms_factor']:.3f}, max factor "
                  f"{entry['residual']['max_factor']:.3f}", "",
                  f"{'W':>5}{'L':>6}{'m':>4}{'s_vth mV':>10}{'fit':>7}{'s_beta %':>10}{'fit':>7}"
                  f"{'rho':>7}{'miss %':>8}  solve"]
        for row in entry["geometries"]:
            lines.append(f"{row['w_um']:>5g}{row['l_um']:>6g}{row['m']:>4d}{row['sigma_vth_mv']:>10.3f}"
                         f"{row['model_vth_mv']:>7.3f}{row['sigma_beta_pct']:>10.3f}"
                         f"{row['model_beta_pct']:>7.3f}{row['rho']:>7.2f}{row['line_miss_pct']:>8.3f}"
                         f"  {'yes' if row['in_solve'] else 'no'}")
        sigma_w, sigma_l = entry["sigma_wl_nm"]
        lines += ["", f"w and l draws: sigma {sigma_w:.3f} nm and {sigma_l:.3f} nm. The sensitivity of "
                      "each length's shifts to them, and Q against the draws through it:", "",
                  f"{'L':>6}{'Q s_vth mV':>12}{'Q s_beta %':>12}{'Q rho':>7}{'mV/nm w':>9}{'mV/nm l':>9}"
                  f"{'%/nm w':>8}{'%/nm l':>8}{'s_vth mV':>10}{'s_beta %':>10}"]
        for length, q, matrix in zip(entry["lengths"], entry["q"], entry["sensitivity"]):
            s_vth, s_beta = math.sqrt(max(q[0][0], 0)), math.sqrt(max(q[1][1], 0))
            rho = q[0][1] / (s_vth * s_beta) if s_vth * s_beta > 0 else 0.0
            through = np.array(matrix) @ np.diag(np.square([sigma_w, sigma_l])) @ np.array(matrix).T
            lines.append(f"{length:>6g}{s_vth * 1e3:>12.3f}{s_beta * 100:>12.3f}{rho:>7.2f}"
                         f"{matrix[0][0] * 1e3:>9.4f}{matrix[0][1] * 1e3:>9.4f}{matrix[1][0] * 100:>8.4f}"
                         f"{matrix[1][1] * 100:>8.4f}{math.sqrt(through[0, 0]) * 1e3:>10.3f}"
                         f"{math.sqrt(through[1, 1]) * 100:>10.3f}")
    return "\n".join(lines) + "\n"


def fit(out=DEFAULT_OUT, geometries=FIT_SET, workers=None, kit=spice.KIT):
    """Run every set, fit each device and write the fit and its summary."""
    spice.kit_folder(kit)
    geometries = list(geometries)
    names = [geometry.name for geometry in geometries]
    if not geometries or len(set(names)) != len(names):
        raise MismatchError("the fit set is empty or holds a set twice")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for stale in (out / FIT_FILE, out / SUMMARY_FILE):
        stale.unlink(missing_ok=True)
    files = model_files(kit)
    indexed = list(enumerate(geometries))
    runs, failures = spice.run_all(
        lambda item: run_geometry(item[1], out / "runs", item[0], kit=kit), indexed,
        lambda item: item[1].label(), workers or min(MAX_WORKERS, spice.worker_count()),
        (spice.SpiceError, MismatchError))
    if failures:
        raise MismatchError("mismatch fit failed:\n  " + "\n  ".join(failures))

    entries = {}
    for device in sorted({geometry.device for geometry in geometries}):
        results = {geometry: shifts(*run[:2]) for geometry, run in zip(geometries, runs)
                   if geometry.device == device}
        drawn = {geometry: run[2] for geometry, run in zip(geometries, runs) if geometry.device == device}
        device_fit = fit_device({geometry: value[:2] for geometry, value in results.items()})
        sigma, lengths, sensitivity = fit_draws({geometry: value[:2] + (drawn[geometry],)
                                                 for geometry, value in results.items()})
        if lengths != device_fit.lengths:
            raise MismatchError(f"{device}: the draw sensitivity and Q cover different lengths")
        rows = geometry_rows(device_fit, results)
        entries[device] = {"a_vth": device_fit.a_vth, "a_beta": device_fit.a_beta,
                           "rho_area": device_fit.rho_area, "lengths": list(device_fit.lengths),
                           "q": [[list(row) for row in q] for q in device_fit.q],
                           "sigma_wl_nm": list(sigma),
                           "sensitivity": [[list(row) for row in matrix] for matrix in sensitivity],
                           "residual": residual(rows), "geometries": rows}
    record = {"kit": kit, "section": SECTION, "temperature": TEMPERATURE, "count": COUNT,
              "v_ds": V_DS, "model_files": files, "simulator": spice.simulator_version(),
              "sign": "pMOS voltages and currents are magnitudes; d_vth raises |V_th|",
              "devices": entries}
    spice.write_text(out / SUMMARY_FILE, summary(record))
    spice.write_text(out / FIT_FILE, json.dumps(record, indent=1, sort_keys=True, allow_nan=False) + "\n")
    return record


def load_fit(folder=DEFAULT_OUT, kit=spice.KIT):
    """{device: DeviceFit} from the written fit, checked against the installed kit."""
    path = Path(folder) / FIT_FILE
    if not path.is_file():
        raise MismatchError(f"no mismatch fit at {path}; run 'make mismatch-fit'")
    try:
        record = json.loads(path.read_text())
        fits = {}
        for device, entry in record["devices"].items():
            values = [float(entry[name]) for name in ("a_vth", "a_beta", "rho_area")]
            q = tuple(tuple(tuple(float(value) for value in row) for row in matrix) for matrix in entry["q"])
            lengths = tuple(float(value) for value in entry["lengths"])
            sigma = tuple(float(value) for value in entry["sigma_wl_nm"])
            sensitivity = tuple(tuple(tuple(float(value) for value in row) for row in matrix)
                                for matrix in entry["sensitivity"])
            if not all(math.isfinite(value) for value in values) or min(values[:2]) <= 0:
                raise ValueError(f"{device}: a constant is not finite and positive")
            if len(q) != len(lengths) or len(lengths) < 2 or any(
                    len(matrix) != 2 or any(len(row) != 2 for row in matrix) for matrix in q):
                raise ValueError(f"{device}: the per-instance table is malformed")
            if (len(sigma) != 2 or not all(math.isfinite(value) and value > 0 for value in sigma)
                    or len(sensitivity) != len(lengths) or any(
                        len(matrix) != 2 or any(len(row) != 2 or not all(map(math.isfinite, row))
                                                for row in matrix) for matrix in sensitivity)):
                raise ValueError(f"{device}: the w and l draw table is malformed")
            fits[device] = DeviceFit(*values, lengths=lengths, q=q, sigma_wl=sigma, sensitivity=sensitivity)
        recorded = {entry["path"]: entry["sha256"] for entry in record["model_files"]}
        recorded_kit = record["kit"]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise MismatchError(f"{path}: unreadable fit ({error})") from None
    if recorded_kit != kit:
        raise MismatchError(f"{path}: fit of kit {recorded_kit!r}, not {kit}")
    installed = {entry["path"]: entry["sha256"] for entry in model_files(kit)}
    if recorded != installed:
        raise MismatchError(f"{path}: the model files differ from those the fit was made with")
    missing = [device for device in sweep.DEVICES if device not in fits]
    if missing:
        raise MismatchError(f"{path}: no fit for {', '.join(missing)}")
    return fits


# THE ROW'S STATISTIC

def statistic(values):
    """Mean minus three sigma of per-sample dB figures along the last axis, sigma with
    n - 1."""
    values = np.asarray(values, dtype=float)
    if values.ndim not in (1, 2) or values.shape[-1] < 2:
        raise MismatchError("the statistic needs two samples at least")
    if not np.all(np.isfinite(values)):
        raise MismatchError("a sample figure is not finite")
    result = np.mean(values, axis=-1) - 3 * np.std(values, axis=-1, ddof=1)
    return float(result) if values.ndim == 1 else result


# SAMPLED MCMRR OF THE CORE
# Devices in the order of the draws. Each pair's tail current is held by its tail, so a
# pair's two devices share it and their common source moves to keep the sum.

DEVICES = ("M1", "M2", "M4", "M5", "M3", "M6")
F_CM = 1.030e9               # common-mode tone of the MCMRR bench
F_LO = 1e9
RF_DBM = -30.0


@dataclass(frozen=True)
class CoreBias:
    """What the samples need of the tt operating point."""
    g_m: float              # S, one pair device
    c_gs: float             # F, one pair device, gate to source, driven by the common mode
    gm_id: float            # 1/V, pair device
    gm_slope: float         # 1/V, d(g_m)/dV_GS over g_m of a pair device
    tail_gm_id: float       # 1/V
    z_s: complex            # ohm, tail node to ground at the common-mode tone
    i_d: float              # A, one pair device
    z_if: complex           # ohm, one IF node at f_LO
    r_out: float            # ohm, one IF node at the IF
    drain: "Drain | None" = None


@dataclass(frozen=True)
class Drain:
    """How a pair device's drain current answers its gate and its source beyond g_m, at the
    tt operating point, for the two-phase leak. Slopes are of the log of g_o / g_m, x_gate
    and x_common, against V_SG and against log L at fixed voltages."""
    g_o: float              # S, g_mb + g_ds
    x_gate: float           # F, channel drain charge per volt of V_SG (C_dg)
    x_common: float         # F, per volt of gate and source moving together (C_dd - C_db)
    slopes_v: tuple         # 1/V
    slopes_l: tuple
    l_um: float
    finger_w_um: float = FINGER_W_UM


@dataclass(frozen=True)
class Grouping:
    pair: tuple             # (Cholesky of the area part, of the instance part) per pair device
    tail: tuple
    drawn: tuple = ()       # draw_parts of every device, in the order of DEVICES


def grouping(fits, pair_geometry, tail_geometry, pair_groups, tail_groups, narrow=None):
    """Cholesky factors of every device. A geometry is (w_um, l_um, fingers). narrow maps a
    pair device to its own geometry."""
    pmos = fits["sg13_lv_pmos"]
    narrow = narrow or {}
    pair = tuple(pmos.parts(*narrow.get(device, pair_geometry), pair_groups) for device in DEVICES[:4])
    tail = tuple(pmos.parts(*tail_geometry, tail_groups) for _ in DEVICES[4:])
    drawn = ()
    if pmos.sensitivity:
        drawn = tuple(pmos.draw_parts(*narrow.get(device, pair_geometry), pair_groups) for device in DEVICES[:4])
        drawn += tuple(pmos.draw_parts(*tail_geometry, tail_groups) for _ in DEVICES[4:])
    return Grouping(pair, tail, drawn)


def normals(seed, sets, samples):
    """Standard normal draws of shape (sets, samples, device, part, 2)."""
    generator = np.random.default_rng(seed)
    return generator.standard_normal((sets, samples, len(DEVICES), 2, 2))


def device_shifts(groups, draws):
    """(d_vth, d_beta) of every device from the draws, shape (..., device, 2)."""
    factors = list(groups.pair) + list(groups.tail)
    out = np.empty(draws.shape[:-3] + (len(DEVICES), 2))
    for index, (area, instance) in enumerate(factors):
        out[..., index, :] = draws[..., index, 0, :] @ area.T + draws[..., index, 1, :] @ instance.T
    return out


def drawn_shifts(groups, draws):
    """(d_vth, d_beta) and the mean (dw, dl) in nm of every device, each of shape
    (..., device, 2), with the instance part drawn as w and l."""
    if len(groups.drawn) != len(DEVICES):
        raise MismatchError("the grouping holds no factors of the w and l draw")
    shifts_all = np.empty(draws.shape[:-3] + (len(DEVICES), 2))
    drawn = np.empty_like(shifts_all)
    for index, (area, wl, instance) in enumerate(groups.drawn):
        shifts_all[..., index, :] = draws[..., index, 0, :] @ area.T + draws[..., index, 1, :] @ instance.T
        drawn[..., index, :] = draws[..., index, 1, :] @ wl.T
    return shifts_all, drawn


def common_shift(bias, shift_1, shift_2, tail, ratio=(1.0, 1.0)):
    """The move of a pair's common V_SG that keeps its two currents at the tail's."""
    u = bias.gm_id
    w_1, w_2 = ratio
    tail_shift = tail[..., 1] - bias.tail_gm_id * tail[..., 0]
    return ((w_1 + w_2) * tail_shift - w_1 * (shift_1[..., 1] - u * shift_1[..., 0])
            - w_2 * (shift_2[..., 1] - u * shift_2[..., 0])) / (u * (w_1 + w_2))


def pair_response(bias, shift_1, shift_2, tail, ratio=(1.0, 1.0)):
    """Relative g_m and current of a pair's two devices. ratio holds their widths over the
    nominal, so a narrower device carries its share of the tail at the common gate."""
    u, v = bias.gm_id, bias.gm_slope
    w_1, w_2 = ratio
    d_vth_1, d_beta_1 = shift_1[..., 0], shift_1[..., 1]
    d_vth_2, d_beta_2 = shift_2[..., 0], shift_2[..., 1]
    common = common_shift(bias, shift_1, shift_2, tail, ratio)
    gm_1 = w_1 * (1 + d_beta_1 - v * (d_vth_1 - common))
    gm_2 = w_2 * (1 + d_beta_2 - v * (d_vth_2 - common))
    current_1 = w_1 * (1 + d_beta_1 - u * (d_vth_1 - common))
    current_2 = w_2 * (1 + d_beta_2 - u * (d_vth_2 - common))
    return gm_1, gm_2, current_1, current_2


def drain_response(bias, g, shifts_all, drawn, widths):
    """g_o, x_gate and x_common of M1, M2, M4 and M5, each a list of arrays, from each
    device's g_m in S, its V_SG move and its drawn w and l. The beta draw moves the
    currents and not the charge."""
    drain = bias.drain
    commons = [common_shift(bias, shifts_all[..., first, :], shifts_all[..., first + 1, :],
                            shifts_all[..., 4 + first // 2, :], widths[first:first + 2]) for first in (0, 2)]
    outputs = ([], [], [])
    for index, width in enumerate(widths):
        gate = -(shifts_all[..., index, 0] - commons[index // 2])
        length = drawn[..., index, 1] * 1e-3 / drain.l_um
        area = drawn[..., index, 0] * 1e-3 / (drain.finger_w_um * width)
        relative = [1 + slope_v * gate + slope_l * length for slope_v, slope_l in zip(drain.slopes_v, drain.slopes_l)]
        outputs[0].append(drain.g_o / bias.g_m * g[index] * relative[0])
        outputs[1].append(drain.x_gate * width * (relative[1] + area))
        outputs[2].append(drain.x_common * width * (relative[2] + area))
    return outputs


@dataclass(frozen=True)
class Samples:
    mcmrr_db: np.ndarray        # (sets, samples)
    feedthrough_dbc: np.ndarray
    imbalance_ua: np.ndarray    # pair A's IF+ less IF- current, less pair B's

    def statistics(self):
        return statistic(self.mcmrr_db)


def sample_core(bias, groups, draws, pair_a=None, pair_b=None, phases=1):
    """Per-sample MCMRR and LO-to-IF feedthrough of the core.

    pair_a and pair_b give the width ratios of each pair's two devices to the nominal, for
    a faulted device; bias then holds the nominal-width device at the faulted current
    density. With one phase every device enters (23) through its g_m alone, and its
    instance part is drawn from Q. With two, the instance part is drawn as w and l, and
    each pair device's drain also answers the tail node's swing through its output
    conductance and channel charge, which puts the l draw at another phase."""
    widths = (pair_a or (1.0, 1.0)) + (pair_b or (1.0, 1.0))
    if phases == 1:
        shifts_all, drawn = device_shifts(groups, draws), None
    elif phases == 2:
        shifts_all, drawn = drawn_shifts(groups, draws)
    else:
        raise MismatchError(f"the leak is drawn with one or two phases, not {phases}")
    mcmrr, currents = core_mcmrr(bias, shifts_all, drawn, widths)
    mcmrr_db = 20 * np.log10(np.abs(mcmrr))

    # LO TONE
    # Each pair's current imbalance is switched by a 0/1 wave, the wanted tone by a +-1
    # wave, so the commutation factor cancels and the ratio is that of the two currents
    # into the IF node at its own frequency.
    i1, i2, i4, i5 = currents
    amplitude = math.sqrt(2 * 100 * 1e-3 * 10 ** (RF_DBM / 10))
    imbalance = bias.i_d * ((i1 - i2) - (i4 - i5))
    tone = np.abs(imbalance) * abs(bias.z_if) / (bias.g_m * amplitude * bias.r_out)
    with np.errstate(divide="ignore"):
        feedthrough = 20 * np.log10(tone)
    return Samples(mcmrr_db, feedthrough, imbalance * 1e6)


def core_mcmrr(bias, shifts_all, drawn=None, widths=(1.0,) * 4):
    """The complex MCMRR of the core and the relative currents of M1, M2, M4 and M5, from
    every device's (d_vth, d_beta), shape (..., device, 2). Without the drawn (dw, dl) of
    each device the leak has one phase."""
    g1, g2, i1, i2 = pair_response(bias, shifts_all[..., 0, :], shifts_all[..., 1, :],
                                   shifts_all[..., 4, :], widths[:2])
    g4, g5, i4, i5 = pair_response(bias, shifts_all[..., 2, :], shifts_all[..., 3, :],
                                   shifts_all[..., 5, :], widths[2:])
    g_m = bias.g_m
    omega = 2 * math.pi * F_CM
    gate = 1j * omega * bias.c_gs
    if drawn is None:
        mcmrr = equations.mixer_mcmrr_array(g1 * g_m + widths[0] * gate, g2 * g_m + widths[1] * gate,
                                            g4 * g_m + widths[2] * gate, g5 * g_m + widths[3] * gate,
                                            bias.z_s)
    else:
        if bias.drain is None:
            raise MismatchError("two phases need the pair's drain response")
        g = [value * g_m for value in (g1, g2, g4, g5)]
        y = [value + width * gate for value, width in zip(g, widths)]
        g_o, x_gate, x_common = drain_response(bias, g, shifts_all, drawn, widths)
        mcmrr = equations.mixer_mcmrr_drains(g, y, g_o, x_gate, x_common, bias.z_s, omega)
    return mcmrr, (i1, i2, i4, i5)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilmos mismatch-fit",
                                     description="Fit Pelgrom constants from the kit's Monte Carlo models.")
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    parser.add_argument("--workers", type=int)
    parser.add_argument("--kit", default=spice.KIT)
    args = parser.parse_args(argv)
    if args.workers is not None and not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")
    try:
        record = fit(args.out, workers=args.workers, kit=args.kit)
    except (spice.SpiceError, sweep.TableError, MismatchError) as error:
        print(f"ilmos mismatch-fit: {error}", file=sys.stderr)
        return 1
    for device, entry in record["devices"].items():
        print(f"ilmos mismatch-fit: {device} A_vth {entry['a_vth'] * 1e3:.3f} mV um, A_beta "
              f"{entry['a_beta'] * 100:.3f} % um, residual max factor "
              f"{entry['residual']['max_factor']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
