import argparse
import math
import sys
import time
import tomllib
from collections import OrderedDict
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, differential_evolution

from ilmos import diffusion, equations, limits, mismatch, rppd, schematic, spice, wiring
from ilmos.equations import EquationError
from ilmos.tables.lookup import INTERPOLATED, OutsideGrid, Tables, along
from ilmos.tables.sweep import TableError, derive

REPO = Path(__file__).resolve().parent.parent
LIMITS = REPO / "signoff" / "swgm_mixer.limits.toml"
ALLOWANCE = REPO / "design" / "wiring_allowance_first_cut.toml"
CROSSINGS = REPO / "design" / "crossings.toml"
MISMATCH_FIT = REPO / "build" / "mismatch"

# ROWS THAT THE CORE ALONE DECIDES
BINDING = ("cg_db", "core_current_ma", "iip3_dbm", "cg_drop_db", "core_area_um2", "mcmrr_db")
MARGINS = {
    "cg_db": 1.0,
    "core_current_ma": 0.35,        # reference, replicas, bleed bias and VLOL restore, not drawn yet
    "iip3_dbm": 3.0,                # the model read 1.6 dB high at ss_hot on a first sizing
    "cg_drop_db": 0.3,
    "core_area_um2": 15000.0,       # bias, LO driver and MIM capacitors
    "mcmrr_db": 1.0,                # the model's own error; MCMRR_HELD takes the seed spread
}
# one unit of slack on each row weighs the same in the search
SCALES = {"cg_db": 1.0, "core_current_ma": 0.1, "iip3_dbm": 1.0, "cg_drop_db": 0.1, "mcmrr_db": 1.0,
          "core_area_um2": 1000.0, "headroom_tail": 0.02, "headroom_pair": 0.02,
          "headroom_bleed": 0.02, "bleed_ma": 0.05, "vb": 0.05}

# MISMATCH
MCMRR_SEED = 1
MCMRR_SETS = 100            # independent sets of the row's samples, against the seed spread
MCMRR_HELD = 5              # the row is held on this lowest set
MCMRR_CORNER = "tt"
NARROW = 0.7                # the narrow-transconductor fault, on M1
LONG = 2.0                  # the long-switch fault, on M3 and M6

# HEADROOM
SATURATION_MARGIN = 0.05    # V of V_DS above V_DSsat, under the peak IF swing
BLEED_MIN_MA = 0.1          # the common-mode loop must keep the bleed on at every corner
VB_MIN = 0.1                # V, lowest RF gate level that a replica can make

# BENCH CONDITIONS
F_LO, F_LO_LOW = 1e9, 0.5e9
LO_EDGE = 100e-12           # s, the ideal LO edges of the core benches until the driver is drawn
TONE_DBM = -25.0            # each of the two iip3 tones
Z_IN = 100.0                # ohm, differential input reference
OUTPUT_STEP = 0.03          # V, spacing of the IF-node points that the output fit uses
C_IF = 0.5e-12              # F, the benches' load on each IF pin

# FIXED GEOMETRY
FINGER_W_UM = 5.0
PAIR_UNITS = 4
DUMMY_FINGERS = 2
BLEED_UNITS = 2
LOAD_W_UM = 2.0
PMOS, NMOS = "sg13_lv_pmos", "sg13_lv_nmos"
LAWS = ("fixed", "resistor", "gm")


class SizingError(ValueError):
    pass


# SPECIFICATION

@dataclass(frozen=True)
class Row:
    name: str
    bound: float
    sense: str              # "min" or "max"
    unit: str
    samples: int = 0        # mismatch samples of a statistic row

    def slack(self, figure, margin=0.0):
        """How far the figure lies inside the bound and its margin; negative outside."""
        if not math.isfinite(figure):
            return -math.inf
        if self.sense == "min":
            return figure - (self.bound + margin)
        return (self.bound - margin) - figure


@dataclass(frozen=True)
class Specification:
    corners: tuple
    rows: dict
    kit: str
    crossings: tuple = ()   # corners that the report checks but the search does not hold


def read_limits(path=LIMITS, kit=spice.KIT, crossings=CROSSINGS):
    try:
        corners, table = limits.read_corners(path, kit)
        checked = limits.read_corners(crossings, kit)[0] if crossings is not None else []
    except limits.LimitsError as error:
        raise SizingError(str(error)) from None
    doubled = sorted({corner.name for corner in corners} & {corner.name for corner in checked})
    if doubled:
        raise SizingError(f"{crossings}: crossing {', '.join(doubled)} is also a corner of {path}")
    if "tt" not in {corner.name for corner in corners}:
        raise SizingError(f"{path}: no tt corner, which the bias laws are referred to")
    rows = {}
    for entry in table.get("spec", []):
        name = entry.get("name")
        if name not in BINDING:
            continue
        if entry.get("stretch"):
            raise SizingError(f"{path}: row {name} is marked stretch")
        bounds = [(sense, entry[sense]) for sense in ("min", "max") if sense in entry]
        if len(bounds) != 1:
            raise SizingError(f"{path}: row {name} needs exactly one min or max")
        try:
            bound = limits.number(bounds[0][1], f"row {name} {bounds[0][0]}")
        except limits.LimitsError as error:
            raise SizingError(f"{path}: {error}") from None
        samples = 0
        if name == "mcmrr_db":
            samples = entry.get("samples")
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
                raise SizingError(f"{path}: row {name} needs a sample count of 2 or more")
            if entry.get("statistic") != "3sigma" or bounds[0][0] != "min":
                raise SizingError(f"{path}: row {name} must be a min on the 3sigma statistic")
        rows[name] = Row(name, bound, bounds[0][0], str(entry.get("unit", "")), samples)
    missing = [name for name in BINDING if name not in rows]
    if missing:
        raise SizingError(f"{path}: no binding row {', '.join(missing)}")
    return Specification(tuple(corners), rows, kit, tuple(checked))


def worst(figures, row):
    """The corner and figure that sit closest to a row's bound, from {corner: figure}."""
    if not figures:
        raise SizingError(f"no corner figures for {row.name}")
    return min(figures.items(), key=lambda item: (row.slack(item[1]), item[0]))


# DESIGN VARIABLES

PAIR_L = (0.13, 0.15, 0.18, 0.25)
TAIL_L = (0.13, 0.15)
BLEED_L = (0.5, 0.7, 1.0, 1.5, 2.0)
# (low, high) of each variable; integers are counts or indexes, volts are in 10 mV steps
BOUNDS = {
    "pair_half_unit": (2, 8),       # fingers per pair unit / 2
    "pair_l": (0, len(PAIR_L) - 1),
    "tail_half": (4, 16),           # tail fingers / 2
    "tail_l": (0, len(TAIL_L) - 1),
    "i_b_ma": (1.0, 2.3),           # tail current at tt
    "load_l_um": (3.0, 20.0),
    "v_sd3_cv": (15, 45),           # tail V_SD held by the replica, in 10 mV
    "v_if_cv": (15, 60),            # IF level held by the common-mode loop, in 10 mV
    "bleed_quarter": (1, 6),        # bleed fingers / 4
    "bleed_l": (0, len(BLEED_L) - 1),
}
CONTINUOUS = ("i_b_ma", "load_l_um")


@dataclass(frozen=True)
class Candidate:
    pair_fingers: int
    pair_l_um: float
    tail_fingers: int
    tail_l_um: float
    i_b_ma: float
    load_l_um: float
    v_sd3: float
    v_if: float
    bleed_fingers: int
    bleed_l_um: float

    @classmethod
    def from_vector(cls, x):
        values = dict(zip(BOUNDS, x))
        index = {name: int(round(values[name])) for name in BOUNDS if name not in CONTINUOUS}
        return cls(
            pair_fingers=2 * index["pair_half_unit"] * PAIR_UNITS,
            pair_l_um=PAIR_L[index["pair_l"]],
            tail_fingers=2 * index["tail_half"],
            tail_l_um=TAIL_L[index["tail_l"]],
            i_b_ma=round(float(values["i_b_ma"]), 3),
            load_l_um=round(float(values["load_l_um"]), 2),
            v_sd3=index["v_sd3_cv"] / 100,
            v_if=index["v_if_cv"] / 100,
            bleed_fingers=4 * index["bleed_quarter"],
            bleed_l_um=BLEED_L[index["bleed_l"]],
        )

    @property
    def pair_w_um(self):
        return self.pair_fingers * FINGER_W_UM

    @property
    def tail_w_um(self):
        return self.tail_fingers * FINGER_W_UM

    @property
    def bleed_w_um(self):
        return self.bleed_fingers * FINGER_W_UM

    @property
    def unit_fingers(self):
        return self.pair_fingers // PAIR_UNITS


# DEVICE LOOKUP
# The search asks for a few thousand operating points, so each interpolated V_GS curve
# is kept. The bias voltages move in 10 mV steps, which keeps the keys few.

class Lookup:
    CACHED = 3000

    def __init__(self, tables):
        self.tables = tables
        self.curves = OrderedDict()

    def curve(self, model, process, temperature, l_um, v_sb, v_ds):
        key = (model, process, temperature, l_um, round(v_sb, 4), round(v_ds, 4))
        if key in self.curves:
            self.curves.move_to_end(key)
            return self.curves[key]
        cube = self.tables.cube(model, process, temperature)
        interpolated = cube.curve(l_um, v_sb, v_ds)
        log_id = interpolated[:, cube.column["id"]]
        self.curves[key] = (cube, interpolated, CubicSpline(cube.v_gs, log_id))
        if len(self.curves) > self.CACHED:
            self.curves.popitem(last=False)
        return self.curves[key]

    def conductance(self, model, process, temperature, l_um, v_sb, v_ds, v_gs):
        """g_ds per um at one point, interpolated on the log g_ds column alone, and in log L
        between grid lengths. The tables' V_DS grid is too coarse to take g_ds as the slope
        of I_D, whose interpolant then gives its curvature the wrong sign near V_DSsat."""
        cube = self.tables.cube(model, process, temperature)
        exact = np.flatnonzero(np.abs(cube.l_um - l_um) <= 1e-9)
        if exact.size:
            block = cube.data[exact[0], ..., cube.column["gds"]]
        else:
            if not cube.l_um[0] < l_um < cube.l_um[-1]:
                raise OutsideGrid(f"L = {l_um:g} um is outside the tables' grid")
            block = along(cube.log_l, cube.data[..., cube.column["gds"]], math.log(l_um), 0, "L")
        block = along(cube.v_sb, block, v_sb, 0, "V_SB")
        block = along(cube.v_ds, block, v_ds, 0, "V_DS")
        return math.exp(float(along(cube.v_gs, block, v_gs, 0, "V_GS")))

    def values(self, curve, v_gs):
        cube, interpolated, _ = curve
        values = dict(zip(INTERPOLATED, cube.along_gate(interpolated, v_gs)))
        values["v_gs"] = v_gs
        return derive(values)

    def current(self, curve, v_gs):
        """Drain current per um along the curve, from the spline of log I_D."""
        return np.exp(curve[2](v_gs))

    def gate_for_current(self, curve, i_per_um):
        """V_GS that carries i_per_um, refined on the tables' own interpolation."""
        cube, _, spline = curve
        if not i_per_um > 0:
            raise OutsideGrid(f"drain current {i_per_um:g} A/um is not positive")
        target = math.log(i_per_um)
        grid = spline(cube.v_gs)
        if not grid[0] < target < grid[-1]:
            raise OutsideGrid(f"{i_per_um:g} A/um lies outside the V_GS grid at this point")
        above = int(np.argmax(grid > target))
        low, high = cube.v_gs[above - 1], cube.v_gs[above]
        v_gs = low + (target - grid[above - 1]) / (grid[above] - grid[above - 1]) * (high - low)
        for _ in range(3):
            values = self.values(curve, v_gs)
            v_gs += (i_per_um - values["id"]) / values["gm"]
        values = self.values(curve, v_gs)
        if abs(values["id"] / i_per_um - 1) > 1e-6:
            raise OutsideGrid(f"no V_GS carries {i_per_um:g} A/um to within 1e-6")
        return values


# BIAS LAWS
# The law sets the tail current at each corner from the tt current. A fixed current is
# the same everywhere. A 1/R current keeps I_B R_L flat. Constant g_m keeps g_m R_L flat.

def corner_current(law, i_b_tt, r_tt, r_corner, pair_gm, g_m_tt):
    if law == "fixed":
        return i_b_tt
    if law == "resistor":
        return i_b_tt * r_tt / r_corner
    if law == "gm":
        return pair_gm(g_m_tt * r_tt / r_corner)
    raise SizingError(f"unknown bias law {law!r}; the laws are {', '.join(LAWS)}")


# ONE CORNER

@dataclass
class Point:
    corner: str
    i_b_ma: float
    r_l_ohm: float
    v_xa: float
    v_if: float
    vb: float
    vlol: float
    vbleed: float           # while the LO runs at 1 GHz
    vbleed_low: float       # at 0.5 GHz
    i_bleed_ma: float
    i_bleed_low_ma: float
    duty: float             # mean tail current over I_B at 1 GHz
    duty_low: float
    g_m_ms: float
    r_out_ohm: float
    c_p_ff: float
    c_p_schematic_ff: float
    tau_ps: float
    t_1_ps: float
    cg_db: float
    cg_low_db: float
    cg_schematic_db: float
    cg_schematic_low_db: float
    cg_drop_db: float
    iip3_dbm: float
    iip3_input_dbm: float
    swing_v: float
    pair_gm_id: float       # 1/V
    pair_gm_slope: float    # 1/V, d(g_m)/dV_GS over g_m
    tail_gm_id: float       # 1/V
    tail_gds_ms: float
    c_if_ff: float          # one IF node with the bench's load
    c_gs_ff: float          # one pair device, gate to source, in the extracted form
    c_gs_schematic_ff: float
    v_sg1: float = 0.0      # V, pair device
    headroom: dict = field(default_factory=dict)   # device: V_DS - V_DSsat - swing - margin

    @property
    def core_current_ma(self):
        return self.i_b_ma

    # The gain rows are held on the worse of the two device forms, because the extracted
    # netlist's gate fringe is not settled (design review F2).
    @property
    def cg_held_db(self):
        return min(self.cg_db, self.cg_schematic_db)

    @property
    def drop_held_db(self):
        return max(self.cg_drop_db, self.cg_schematic_low_db - self.cg_schematic_db)


def input_cubic(lookup, curve, v_sg, half_current):
    """a1 and a3 of the pair's differential current against its differential gate
    voltage, with the tail current fixed and the common source free to move."""
    amplitudes = np.linspace(-0.08, 0.08, 17)
    outputs = []
    for v in amplitudes:
        low, high = v_sg - 0.3, v_sg + 0.3

        def excess(shift):
            return (lookup.current(curve, shift - v / 2) + lookup.current(curve, shift + v / 2)
                    - 2 * half_current)

        shift = brentq(excess, low, high, xtol=1e-12)
        outputs.append(lookup.current(curve, shift - v / 2) - lookup.current(curve, shift + v / 2))
    coefficients = np.polyfit(amplitudes, np.array(outputs), 5)
    return coefficients[-2], coefficients[-4]


def output_cubic(load, pair, step):
    """B1 and B3 of the differential IF voltage against the differential current that the
    RF gates drive into the two IF nodes, v_d = B1 i + B3 i^3.

    load holds the conductance of one node's load and bleed, and pair that of its pair
    device, at evenly spaced node voltages around the quiescent level. The tail holds the
    pair's total current, so the two loads together always sink I_B. That sets the common
    mode, and the pair's g_ds acts on the difference alone."""
    offsets = step * (np.arange(len(load)) - len(load) // 2)
    sink = np.polynomial.Polynomial.fit(offsets, load, 2).convert().integ()
    lost = np.polynomial.Polynomial.fit(offsets, pair, 2).convert().integ()
    slope = sink.deriv()
    spans = np.linspace(-2 * step, 2 * step, 9)
    drives = []
    for d in spans:
        common = 0.0
        for _ in range(20):
            excess = sink(common + d / 2) + sink(common - d / 2)
            common -= excess / (slope(common + d / 2) + slope(common - d / 2))
        drives.append(sink(common + d / 2) - sink(common - d / 2)
                      + lost(common + d / 2) - lost(common - d / 2))
    _, g1, _, g3 = np.polynomial.Polynomial.fit(spans, drives, 3).convert().coef
    return 1 / g1, -g3 / g1 ** 4


def iip3_dbm(a1, a3, b1, b3, k):
    """IIP3 of the input pair and the IF node together. The pair drives i = a1 v + a3 v^3
    at RF, k = (2/pi) c of it reaches the IF, and the IF node answers v_d = b1 i + b3 i^3."""
    total = a3 / a1 + b3 / b1 * k ** 2 * a1 ** 2
    if total == 0:
        return math.inf
    amplitude = math.sqrt(4 / 3 / abs(total))
    return 10 * math.log10(amplitude ** 2 / (2 * Z_IN) / 1e-3)


def gm_slope(lookup, curve, values, step=0.005):
    """d(g_m)/dV_GS over g_m at one point of a curve."""
    return (lookup.values(curve, values["v_gs"] + step)["gm"]
            - lookup.values(curve, values["v_gs"] - step)["gm"]) / (2 * step * values["gm"])


def gate_source(values, w_um):
    """A pair device's gate-to-source capacitance in F, in each device form."""
    return {form: w_um * (values["cgs_intr" + suffix] + values["cgs_ovl" + suffix])
            for form, suffix in (("extracted", "_post"), ("schematic", ""))}


def tail_duty(lookup, curve, v_swing, i_b_per_um, f_lo):
    """Mean current of the two tails over I_B, for the benches' trapezoid LO: each tail
    gate ramps over LO_EDGE between full V_SG and none, and sits at each level for half
    a period less one edge. The saturated tail current is taken along the ramp."""
    if not 0 < LO_EDGE < 0.5 / f_lo:
        raise EquationError(f"LO edge {LO_EDGE:g} s does not fit half a period at {f_lo:g} Hz")
    ramp = np.linspace(0.0, v_swing, 241)
    mean_on_ramp = np.trapezoid(lookup.current(curve, ramp), ramp) / v_swing / i_b_per_um
    return 1 - 2 * LO_EDGE * f_lo + 4 * LO_EDGE * f_lo * mean_on_ramp


def evaluate_corner(lookup, candidate, corner, i_b, load, widths, wiring_per_um):
    vdd, process, temperature = corner.vdd, corner.process, corner.temperature
    r_l = load.resistance(candidate.load_l_um)
    v_xa = vdd - candidate.v_sd3
    v_sd1 = v_xa - candidate.v_if
    if v_sd1 <= 0.1:
        raise OutsideGrid(f"{corner.name}: the pair has {v_sd1:.2f} V of V_SD")

    pair_curve = lookup.curve(PMOS, process, temperature, candidate.pair_l_um, candidate.v_sd3, v_sd1)
    pair = lookup.gate_for_current(pair_curve, i_b / 2 / candidate.pair_w_um)
    tail_curve = lookup.curve(PMOS, process, temperature, candidate.tail_l_um, 0.0, candidate.v_sd3)
    tail = lookup.gate_for_current(tail_curve, i_b / candidate.tail_w_um)
    v_sg3 = tail["v_gs"]

    # BLEED WHILE THE LO RUNS
    # The common-mode loop holds the IF level, so each bleed sinks what the load does not
    # take of half the mean tail current at that LO frequency.
    bleed_curve = lookup.curve(NMOS, process, temperature, candidate.bleed_l_um, 0.0, candidate.v_if)
    duty, bleed = {}, {}
    for label, f_lo in (("main", F_LO), ("low", F_LO_LOW)):
        duty[label] = tail_duty(lookup, tail_curve, v_sg3, i_b / candidate.tail_w_um, f_lo)
        i_bleed = i_b * duty[label] / 2 - candidate.v_if / r_l
        if i_bleed <= 0:
            raise OutsideGrid(f"{corner.name}: the load alone carries the pair's mean current")
        bleed[label] = lookup.gate_for_current(bleed_curve, i_bleed / candidate.bleed_w_um)

    # GAIN
    junction_pair = diffusion.row(candidate.unit_fingers, FINGER_W_UM, diffusion.pair_role, widths)
    junction_tail = diffusion.row(candidate.tail_fingers, FINGER_W_UM, diffusion.tail_role, widths)
    pair_source = junction_pair["source"] * PAIR_UNITS
    wiring = wiring_per_um * (2 * candidate.pair_w_um + candidate.tail_w_um)
    # the schematic has no wiring, and its devices carry their own gate fringe
    c_p = {form: equations.tail_capacitance(pair, tail, candidate.pair_w_um, candidate.tail_w_um,
                                            pair_source, junction_tail["drain"],
                                            wiring if form == "extracted" else 0.0, form)
           for form in equations.FORMS}
    g_m0 = pair["gm"] * candidate.pair_w_um
    g_ds = pair["gds"] * candidate.pair_w_um
    t_1 = equations.switching_instant(tail["vth"], v_sg3, v_sg3 / LO_EDGE)
    gains = {}
    for label, form, frequency in (("main", "extracted", "main"), ("low", "extracted", "low"),
                                   ("schematic", "schematic", "main"),
                                   ("schematic_low", "schematic", "low")):
        tau = equations.tail_time_constant(c_p[form], g_m0)
        g_bleed = bleed[frequency]["gds"] * candidate.bleed_w_um
        f_lo = F_LO if frequency == "main" else F_LO_LOW
        gains[label] = equations.conversion_gain(g_m0, r_l, f_lo, g_ds=g_ds, g_if=g_bleed,
                                                 t_1=t_1, tau=tau)
    gain = gains["main"].linear

    # IIP3 OF THE WHOLE IF NODE
    a1, a3 = input_cubic(lookup, pair_curve, pair["v_gs"], i_b / 2 / candidate.pair_w_um)
    points = range(-3, 4)
    load_conductance, pair_conductance = [], []
    for k in points:
        v_node = candidate.v_if + k * OUTPUT_STEP
        g_pair = lookup.conductance(PMOS, process, temperature, candidate.pair_l_um, candidate.v_sd3,
                                    v_sd1 - k * OUTPUT_STEP, pair["v_gs"])
        g_bleed_at = lookup.conductance(NMOS, process, temperature, candidate.bleed_l_um, 0.0, v_node,
                                        bleed["main"]["v_gs"])
        load_conductance.append(1 / r_l + g_bleed_at * candidate.bleed_w_um)
        pair_conductance.append(g_pair * candidate.pair_w_um)
    b1, b3 = output_cubic(load_conductance, pair_conductance, OUTPUT_STEP)
    k_factor = 2 / math.pi * gains["main"].commutation
    a1_w, a3_w = a1 * candidate.pair_w_um, a3 * candidate.pair_w_um
    iip3 = iip3_dbm(a1_w, a3_w, b1, b3, k_factor)
    iip3_input = iip3_dbm(a1_w, a3_w, b1, 0.0, k_factor)

    # HEADROOM UNDER THE PEAK TWO-TONE SWING
    tone = math.sqrt(2 * Z_IN * 1e-3 * 10 ** (TONE_DBM / 10))
    swing = gain * tone
    headroom = {
        "tail": candidate.v_sd3 - tail["vdsat"] - SATURATION_MARGIN,
        "pair": v_sd1 - swing - pair["vdsat"] - SATURATION_MARGIN,
        "bleed": candidate.v_if - swing - bleed["main"]["vdsat"] - SATURATION_MARGIN,
    }
    # MISMATCH SENSITIVITIES
    slope = gm_slope(lookup, pair_curve, pair)
    tail_gds = lookup.conductance(PMOS, process, temperature, candidate.tail_l_um, 0.0, candidate.v_sd3,
                                  v_sg3) * candidate.tail_w_um
    c_if = (C_IF + 2 * pair["cdd_total"] * candidate.pair_w_um
            + bleed["main"]["cdd_total"] * candidate.bleed_w_um)
    c_gs = gate_source(pair, candidate.pair_w_um)

    cg = {label: 20 * math.log10(value.linear) for label, value in gains.items()}
    return Point(
        corner=corner.name, i_b_ma=i_b * 1e3, r_l_ohm=r_l, v_xa=v_xa, v_if=candidate.v_if,
        vb=v_xa - pair["v_gs"], vlol=vdd - v_sg3, vbleed=bleed["main"]["v_gs"],
        vbleed_low=bleed["low"]["v_gs"], i_bleed_ma=bleed["main"]["id"] * candidate.bleed_w_um * 1e3,
        i_bleed_low_ma=bleed["low"]["id"] * candidate.bleed_w_um * 1e3, duty=duty["main"],
        duty_low=duty["low"],
        g_m_ms=g_m0 * 1e3, r_out_ohm=r_l * gains["main"].load, c_p_ff=c_p["extracted"] * 1e15,
        c_p_schematic_ff=c_p["schematic"] * 1e15,
        tau_ps=c_p["extracted"] / g_m0 * 1e12, t_1_ps=t_1 * 1e12, cg_db=cg["main"],
        cg_low_db=cg["low"], cg_schematic_db=cg["schematic"], cg_schematic_low_db=cg["schematic_low"],
        cg_drop_db=cg["low"] - cg["main"],
        iip3_dbm=iip3, iip3_input_dbm=iip3_input, swing_v=swing, pair_gm_id=pair["gm_id"],
        pair_gm_slope=slope, tail_gm_id=tail["gm_id"], tail_gds_ms=tail_gds * 1e3, c_if_ff=c_if * 1e15,
        c_gs_ff=c_gs["extracted"] * 1e15, c_gs_schematic_ff=c_gs["schematic"] * 1e15, v_sg1=pair["v_gs"],
        headroom=headroom)


# AREA
# Bounding box of the core as the layout generator places it: the tails, the quad and the
# bleed row side by side, under the taller of the quad and the loads. The pitches and
# offsets were fitted to three layouts that the generator built and signoff passed: the
# first cut with a 12-finger bleed (2709 um2), a small sizing (1640 um2) and a large one
# (8967 um2). AREA_FIT puts every fitted point at or above its layout.
PMOS_PITCH_UM = 0.38        # strip pitch less L
BLEED_PITCH_UM = 2.0        # bleed finger pitch less L, unit gaps included
BLEED_DUMMIES = 2
WIDTH_UM = 37.58
HEIGHT_UM = 22.5
LOAD_HEIGHT_UM = 15.65      # core height less load length, for a long load
AREA_FIT = 1.1


def core_area_um2(candidate):
    width = (WIDTH_UM + 2 * PAIR_UNITS * candidate.unit_fingers * (candidate.pair_l_um + PMOS_PITCH_UM)
             + candidate.tail_fingers * (candidate.tail_l_um + PMOS_PITCH_UM)
             + (candidate.bleed_fingers + BLEED_DUMMIES) * (candidate.bleed_l_um + BLEED_PITCH_UM))
    height = max(HEIGHT_UM, candidate.load_l_um + LOAD_HEIGHT_UM)
    return AREA_FIT * width * height


# SAMPLED MCMRR
# The common-mode input drives the pair's gates, so each device's gate-to-source
# capacitance joins its g_m and only the rest of C_P ties the tail node to ground.

def pair_drain(lookup, corner, candidate, v_sd1, v_gs, step=0.005):
    """mismatch.Drain of one pair device in each form, at a gate voltage: g_o, the channel's
    drain charges, and the slopes of their logs against V_SG and against log L at fixed
    voltages, from the tables."""
    def at(l_um, gate=v_gs):
        curve = lookup.curve(PMOS, corner.process, corner.temperature, l_um, candidate.v_sd3, v_sd1)
        return lookup.values(curve, gate)

    def figures(values, suffix):
        return ((values["gmb"] + values["gds"]) / values["gm"], values["cdg_intr" + suffix],
                values["cdd_intr" + suffix] - values["cdb_intr" + suffix])

    grid = list(lookup.tables.cube(PMOS, corner.process, corner.temperature).l_um)
    length = candidate.pair_l_um
    beside = ([value for value in grid if value < length - 1e-9][-1:]
              + [value for value in grid if value > length + 1e-9][:1])
    if not beside:
        raise OutsideGrid(f"the tables hold no length beside L = {length:g} um")
    here = at(length)
    drains = {}
    for form, suffix in (("extracted", "_post"), ("schematic", "")):
        middle = figures(here, suffix)
        if not all(math.isfinite(value) and value != 0 for value in middle):
            raise OutsideGrid(f"a drain figure of the pair is zero at L = {length:g} um")
        up, down = figures(at(length, v_gs + step), suffix), figures(at(length, v_gs - step), suffix)
        slopes_v = tuple(math.log(high / low) / (2 * step) for high, low in zip(up, down))
        steps = [(math.log(value / length), figures(at(value), suffix)) for value in beside]
        slopes_l = []
        for index, centre in enumerate(middle):
            logs = [(offset, math.log(values[index] / centre)) for offset, values in steps]
            if len(logs) == 2:
                # three-point derivative on the uneven log L grid
                (h_1, f_1), (h_2, f_2) = logs
                slopes_l.append((f_1 * h_2 ** 2 - f_2 * h_1 ** 2) / (h_1 * h_2 * (h_2 - h_1)))
            else:
                slopes_l.append(logs[0][1] / logs[0][0])
        drains[form] = mismatch.Drain(
            g_o=middle[0] * here["gm"] * candidate.pair_w_um, x_gate=middle[1] * candidate.pair_w_um,
            x_common=middle[2] * candidate.pair_w_um, slopes_v=slopes_v, slopes_l=tuple(slopes_l), l_um=length)
    return drains


def core_bias(point, form, pair=None, drains=None):
    """The tt operating point as the mismatch samples need it. pair replaces the pair
    device's own figures, for a fault that moves its current density, and drains adds
    what the two-phase leak needs (pair_drain in each form)."""
    c_p = point.c_p_ff if form == "extracted" else point.c_p_schematic_ff
    c_gs = point.c_gs_ff if form == "extracted" else point.c_gs_schematic_ff
    ground = (c_p - 2 * c_gs) * 1e-15
    device = {"g_m": point.g_m_ms * 1e-3, "c_gs": c_gs * 1e-15, "gm_id": point.pair_gm_id,
              "gm_slope": point.pair_gm_slope}
    if drains is not None:
        device["drain"] = drains[form]
    device |= pair or {}
    return mismatch.CoreBias(
        z_s=1 / (point.tail_gds_ms * 1e-3 + 2j * math.pi * mismatch.F_CM * ground),
        tail_gm_id=point.tail_gm_id, i_d=point.i_b_ma * 1e-3 / 2,
        z_if=1 / (1 / point.r_out_ohm + 2j * math.pi * F_LO * point.c_if_ff * 1e-15),
        r_out=point.r_out_ohm, **device)


def groupings(fits, candidate, narrow=None):
    """The merged grouping of the signed-off netlist, one instance a device, and Magic's,
    one instance a finger."""
    pair = (FINGER_W_UM, candidate.pair_l_um, candidate.pair_fingers)
    tail = (FINGER_W_UM, candidate.tail_l_um, candidate.tail_fingers)
    return {"merged": mismatch.grouping(fits, pair, tail, 1, 1, narrow),
            "per_finger": mismatch.grouping(fits, pair, tail, candidate.pair_fingers, candidate.tail_fingers,
                                            narrow)}


def held_statistic(statistics):
    return float(np.sort(statistics)[MCMRR_HELD - 1])


# PREDICTED FAULTS
# Both faults leave the bias alone: the replicas that make VB and VLOL are not faulted, and
# the common-mode loop holds the IF level, as it will once it is drawn.

@dataclass
class NarrowFault:
    forms: dict             # form: (without mismatch, median set, MCMRR_HELD-th lowest, -highest) in dB

    @property
    def worse(self):
        return min(self.forms.values(), key=lambda item: item[1])


def narrow_fault(model, candidate, point):
    """MCMRR with M1 NARROW times as wide, at the density that both devices of pair A take
    to share the tail."""
    corner = next(corner for corner in model.spec.corners if corner.name == MCMRR_CORNER)
    curve = model.lookup.curve(PMOS, corner.process, corner.temperature, candidate.pair_l_um,
                               candidate.v_sd3, point.v_xa - point.v_if)
    values = model.lookup.gate_for_current(curve, point.i_b_ma * 1e-3 / ((1 + NARROW) * candidate.pair_w_um))
    slope = gm_slope(model.lookup, curve, values)
    width = candidate.pair_w_um
    narrow = {"M1": (FINGER_W_UM * NARROW, candidate.pair_l_um, candidate.pair_fingers)}
    groups = groupings(model.fits, candidate, narrow)["merged"]
    drains = model.drains(candidate, point, values["v_gs"])
    matched = np.zeros((1, 2, len(mismatch.DEVICES), 2, 2))
    forms = {}
    for form, c_gs in gate_source(values, width).items():
        pair = {"g_m": values["gm"] * width, "gm_id": values["gm_id"], "gm_slope": slope, "c_gs": c_gs}
        bias = core_bias(point, form, pair, drains)
        statistics = np.sort(mismatch.sample_core(bias, groups, model.draws, (NARROW, 1.0), phases=2).statistics())
        forms[form] = (float(mismatch.sample_core(bias, groups, matched, (NARROW, 1.0), phases=2).mcmrr_db[0, 0]),
                       float(np.median(statistics)), float(statistics[MCMRR_HELD - 1]),
                       float(statistics[-MCMRR_HELD]))
    return NarrowFault(forms)


def long_switch(model, candidate, evaluation):
    """Each corner's Point with M3 and M6 LONG times as long, at the nominal VB and VLOL.
    The tail current falls until the pair, at its lower V_SG, leaves the tail its V_SD."""
    points = {}
    for corner in model.spec.corners:
        nominal = evaluation.points[corner.name]
        tail_l = LONG * candidate.tail_l_um
        v_sg3 = corner.vdd - nominal.vlol

        def tail_current(v_sd3, corner=corner, v_sg3=v_sg3, tail_l=tail_l):
            curve = model.lookup.curve(PMOS, corner.process, corner.temperature, tail_l, 0.0, v_sd3)
            return float(model.lookup.current(curve, v_sg3)) * candidate.tail_w_um

        def excess(v_sd3, corner=corner, nominal=nominal):
            curve = model.lookup.curve(PMOS, corner.process, corner.temperature, candidate.pair_l_um,
                                       v_sd3, corner.vdd - v_sd3 - candidate.v_if)
            pair = model.lookup.gate_for_current(curve, tail_current(v_sd3) / 2 / candidate.pair_w_um)
            return corner.vdd - v_sd3 - pair["v_gs"] - nominal.vb

        v_sd3 = brentq(excess, 0.12, 0.58, xtol=1e-6)
        faulted = replace(candidate, tail_l_um=tail_l, v_sd3=v_sd3)
        points[corner.name] = evaluate_corner(model.lookup, faulted, corner, tail_current(v_sd3),
                                              model.loads[corner.name], model.widths, model.wiring_per_um)
    return points


@dataclass
class MismatchReport:
    statistics: dict        # (phases, grouping, form): statistic of every set
    samples: dict           # (phases, grouping, form): every sample's MCMRR in dB
    feedthrough: dict       # grouping: every sample's LO-to-IF feedthrough in dBc
    narrow: NarrowFault | None
    long: dict              # corner: faulted Point
    problems: list          # faults that the model could not place, with the reason


def mismatch_report(model, evaluation):
    candidate, point = evaluation.candidate, evaluation.points[MCMRR_CORNER]
    statistics, samples, feedthrough, problems = {}, {}, {}, []
    for phases in (1, 2):
        for grouping in ("merged", "per_finger"):
            sets = model.mcmrr_sets(candidate, point, grouping, phases)
            for form, samples_of_form in sets.items():
                statistics[phases, grouping, form] = np.sort(samples_of_form.statistics())
                samples[phases, grouping, form] = samples_of_form.mcmrr_db.ravel()
            # the feedthrough does not depend on the tail node's capacitance
            if phases == 2:
                feedthrough[grouping] = sets["extracted"].feedthrough_dbc.ravel()
    narrow, long = None, {}
    try:
        narrow = narrow_fault(model, candidate, point)
    except UNUSABLE as error:
        problems.append(f"narrow transconductor: {error}")
    try:
        long = long_switch(model, candidate, evaluation)
    except UNUSABLE as error:
        problems.append(f"long switch: {error}")
    return MismatchReport(statistics, samples, feedthrough, narrow, long, problems)


# WHOLE SIZING

@dataclass
class Evaluation:
    candidate: Candidate
    law: str
    points: dict            # corner name: Point
    figures: dict           # row: {corner: figure}
    slacks: dict            # constraint name: (normalised slack, corner, figure)

    @property
    def score(self):
        return min(item[0] for item in self.slacks.values())

    @property
    def binding(self):
        return min(self.slacks.items(), key=lambda item: (item[1][0], item[0]))


class Model:
    def __init__(self, spec, lookup, loads, widths, wiring_per_um, fits, margins=None):
        self.spec = spec
        self.lookup = lookup
        self.loads = loads
        self.widths = widths
        self.wiring_per_um = wiring_per_um
        self.fits = fits
        self.margins = dict(MARGINS if margins is None else margins)
        self.draws = mismatch.normals(MCMRR_SEED, MCMRR_SETS, spec.rows["mcmrr_db"].samples)
        self.evaluations = 0

    def mcmrr_sets(self, candidate, point, grouping="merged", phases=1):
        """{form: Samples} of every sample set."""
        groups = groupings(self.fits, candidate)[grouping]
        drains = self.drains(candidate, point) if phases == 2 else None
        return {form: mismatch.sample_core(core_bias(point, form, drains=drains), groups, self.draws,
                                           phases=phases)
                for form in equations.FORMS}

    def drains(self, candidate, point, v_gs=None):
        """pair_drain at a Point, at the pair's own V_SG unless another is given."""
        corner = next(corner for corner in self.spec.corners if corner.name == point.corner)
        return pair_drain(self.lookup, corner, candidate, point.v_xa - point.v_if,
                          point.v_sg1 if v_gs is None else v_gs)

    def mcmrr_held(self, candidate, point):
        return min(held_statistic(samples.statistics())
                   for samples in self.mcmrr_sets(candidate, point).values())

    def pair_gm_current(self, candidate, corner, g_m_target):
        """I_B at which the pair's g_m0 reaches a target, for the constant-g_m law."""
        v_sd1 = corner.vdd - candidate.v_sd3 - candidate.v_if
        curve = self.lookup.curve(PMOS, corner.process, corner.temperature, candidate.pair_l_um,
                                  candidate.v_sd3, v_sd1)

        def excess(v_gs):
            return self.lookup.values(curve, v_gs)["gm"] * candidate.pair_w_um - g_m_target

        v_gs = brentq(excess, 0.3, 1.2, xtol=1e-6)
        return 2 * self.lookup.values(curve, v_gs)["id"] * candidate.pair_w_um

    def evaluate(self, candidate, law):
        self.evaluations += 1
        tt = next(corner for corner in self.spec.corners if corner.name == "tt")
        points = {"tt": evaluate_corner(self.lookup, candidate, tt, candidate.i_b_ma * 1e-3,
                                        self.loads["tt"], self.widths, self.wiring_per_um)}
        points |= self.points_at(candidate, law, points["tt"],
                                 [corner for corner in self.spec.corners if corner.name != "tt"])
        mcmrr = self.mcmrr_held(candidate, points[MCMRR_CORNER])
        return self.judge(candidate, law, points, core_area_um2(candidate), mcmrr)

    def points_at(self, candidate, law, tt, corners):
        """The Point of each corner, with the law's current referred to the tt Point."""
        r_tt = self.loads["tt"].resistance(candidate.load_l_um)
        points = {}
        for corner in corners:
            r_corner = self.loads[corner.name].resistance(candidate.load_l_um)
            i_b = corner_current(law, candidate.i_b_ma * 1e-3, r_tt, r_corner,
                                 lambda target, c=corner: self.pair_gm_current(candidate, c, target),
                                 tt.g_m_ms * 1e-3)
            points[corner.name] = evaluate_corner(self.lookup, candidate, corner, i_b, self.loads[corner.name],
                                                  self.widths, self.wiring_per_um)
        return points

    def crossings(self, evaluation):
        """The chosen sizing at each crossing, or the reason the model could not place it."""
        points, problems = {}, {}
        for corner in self.spec.crossings:
            try:
                points |= self.points_at(evaluation.candidate, evaluation.law, evaluation.points["tt"], [corner])
            except UNUSABLE as error:
                problems[corner.name] = str(error)
        return points, problems

    def judge(self, candidate, law, points, area, mcmrr):
        figures = {
            "cg_db": {name: point.cg_held_db for name, point in points.items()},
            "core_current_ma": {name: point.core_current_ma for name, point in points.items()},
            "iip3_dbm": {name: point.iip3_dbm for name, point in points.items()},
            "cg_drop_db": {name: point.drop_held_db for name, point in points.items()},
            "core_area_um2": {name: area for name in points},
            "mcmrr_db": {MCMRR_CORNER: mcmrr},
        }
        slacks = {}
        for name, row in self.spec.rows.items():
            corner, figure = worst(figures[name], row)
            slacks[name] = (row.slack(figure, self.margins[name]) / SCALES[name], corner, figure)
        for device in ("tail", "pair", "bleed"):
            corner, value = min(((name, point.headroom[device]) for name, point in points.items()),
                                key=lambda item: (item[1], item[0]))
            slacks[f"headroom_{device}"] = (value / SCALES[f"headroom_{device}"], corner, value)
        corner, value = min(((name, point.i_bleed_ma) for name, point in points.items()),
                            key=lambda item: (item[1], item[0]))
        slacks["bleed_ma"] = ((value - BLEED_MIN_MA) / SCALES["bleed_ma"], corner, value)
        corner, value = min(((name, point.vb) for name, point in points.items()),
                            key=lambda item: (item[1], item[0]))
        slacks["vb"] = ((value - VB_MIN) / SCALES["vb"], corner, value)
        return Evaluation(candidate, law, points, figures, slacks)


def load_model(spec, tables, run_folder, allowance=ALLOWANCE, margins=None, fit=MISMATCH_FIT):
    loads = {corner.name: rppd.measure(corner.name, corner.res, corner.temperature, LOAD_W_UM,
                                       Path(run_folder) / "rppd", kit=spec.kit)
             for corner in spec.corners + spec.crossings}
    per_um, _, _ = wiring.read(allowance)
    widths = diffusion.kit_widths(PMOS, kit=spec.kit)
    return Model(spec, Lookup(Tables(tables)), loads, widths, per_um, mismatch.load_fit(fit, spec.kit),
                 margins)


UNUSABLE = (OutsideGrid, EquationError, TableError, rppd.ResistorError, mismatch.MismatchError,
            ValueError, ArithmeticError)


# SEARCH

PENALTY = 1e3               # cost of a sizing that the tables or equations cannot place


@dataclass
class Search:
    law: str
    best: Evaluation | None
    evaluations: int
    generations: int


def search(model, law, seed, generations, population):
    """Differential evolution over BOUNDS, a fixed number of generations from a fixed seed."""
    names = list(BOUNDS)
    integrality = [name not in CONTINUOUS for name in names]
    start = model.evaluations

    def cost(vector):
        try:
            return -model.evaluate(Candidate.from_vector(vector), law).score
        except UNUSABLE:
            return PENALTY

    result = differential_evolution(cost, [BOUNDS[name] for name in names], integrality=integrality,
                                    seed=seed, maxiter=generations, popsize=population, tol=0,
                                    polish=False, updating="immediate", workers=1)
    best = None
    if result.fun < PENALTY:
        best = model.evaluate(Candidate.from_vector(result.x), law)
    return Search(law, best, model.evaluations - start, result.nit)


# SIZING OF EVERY LAW

@dataclass
class Result:
    searches: dict          # law: Search
    chosen: Evaluation | None
    compared: dict          # law: Evaluation of the chosen sizing under that law
    seed: int
    generations: int
    population: int
    mismatch: MismatchReport | None = None
    crossings: dict = field(default_factory=dict)          # crossing: Point
    crossing_problems: dict = field(default_factory=dict)  # crossing: why the model could not place it

    @property
    def evaluations(self):
        return sum(search.evaluations for search in self.searches.values())

    @property
    def met(self):
        return self.chosen is not None and self.chosen.score >= 0


def size(model, seed=1, generations=30, population=8, laws=LAWS):
    searches = {law: search(model, law, seed, generations, population) for law in laws}
    found = [item.best for item in searches.values() if item.best is not None]
    chosen = max(found, key=lambda evaluation: evaluation.score) if found else None
    compared = {}
    if chosen is not None:
        for law in laws:
            try:
                compared[law] = model.evaluate(chosen.candidate, law)
            except UNUSABLE:
                compared[law] = None
    report = mismatch_report(model, chosen) if chosen is not None else None
    crossings, problems = model.crossings(chosen) if chosen is not None else ({}, {})
    return Result(searches, chosen, compared, seed, generations, population, report, crossings, problems)


def failures(evaluation):
    """Rows and constraints outside their bound and margin, with their figures."""
    return [(name, corner, figure, slack) for name, (slack, corner, figure) in
            sorted(evaluation.slacks.items(), key=lambda item: (item[1][0], item[0])) if slack < 0]


# SIZING FILE

HEADER = """\
# Generated by ilmos/sizing.py ('ilmos size', make size) from signoff/swgm_mixer.limits.toml,
# the device tables and design/wiring_allowance_first_cut.toml. Do not edit. The window
# report is doc/swgm_core_window.rst, and the benches read the bias of each corner below,
# and of each crossing of design/crossings.toml, which the search does not hold.
# vbleed holds the IF level while the LO runs at 1 GHz and vbleed_low at 0.5 GHz, as the
# common-mode loop will once it is drawn. i_lo_ma is the mean tail current at 1 GHz.
"""


def sizing_text(result):
    chosen = result.chosen
    candidate = chosen.candidate
    lines = [HEADER, "[search]", f"seed = {result.seed}", f"generations = {result.generations}",
             f"population = {result.population}", f"evaluations = {result.evaluations}", "",
             "[pair]                 # M1, M2, M4, M5", f"w_finger_um = {FINGER_W_UM:.1f}",
             f"l_um = {candidate.pair_l_um:g}", f"fingers = {candidate.pair_fingers}",
             f"units = {PAIR_UNITS}              # generator cells per transistor in the quad", "",
             "[dummy]                # one at each end of each quad row",
             f"fingers = {DUMMY_FINGERS}", "",
             "[tail]                 # M3, M6", f"w_finger_um = {FINGER_W_UM:.1f}",
             f"l_um = {candidate.tail_l_um:g}", f"fingers = {candidate.tail_fingers}", "",
             "[load]                 # RL1, RL2", f"w_um = {LOAD_W_UM:.1f}",
             f"l_um = {candidate.load_l_um:.2f}", "",
             "[bleed]                # M7, M8, nMOS sinks at IFP and IFN",
             f"w_finger_um = {FINGER_W_UM:.1f}", f"l_um = {candidate.bleed_l_um:g}",
             f"fingers = {candidate.bleed_fingers}", f"units = {BLEED_UNITS}", "",
             "[bias]", f'law = "{chosen.law}"',
             f"v_sd3 = {candidate.v_sd3:.2f}          # V, tail V_SD held by the replica",
             f"v_if = {candidate.v_if:.2f}           # V, IF level held by the common-mode loop"]
    for name, point in (chosen.points | result.crossings).items():
        lines += ["", f"[bias.{name}]", f"vb = {point.vb:.4f}", f"vlol = {point.vlol:.4f}",
                  f"vbleed = {point.vbleed:.4f}", f"vbleed_low = {point.vbleed_low:.4f}",
                  f"i_b_ma = {point.i_b_ma:.4f}", f"i_lo_ma = {point.i_b_ma * point.duty:.4f}",
                  f"i_bleed_ma = {point.i_bleed_ma:.4f}", f"v_xa = {point.v_xa:.4f}",
                  f"v_if = {point.v_if:.4f}"]
    return "\n".join(lines) + "\n"


def read_sizing(path):
    """The candidate, bias law and per-corner bias of a sizing file that sizing_text wrote."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizing file")
    try:
        table = tomllib.loads(path.read_text())
        bias = table["bias"]
        candidate = Candidate(
            pair_fingers=int(table["pair"]["fingers"]), pair_l_um=float(table["pair"]["l_um"]),
            tail_fingers=int(table["tail"]["fingers"]), tail_l_um=float(table["tail"]["l_um"]),
            i_b_ma=round(float(bias["tt"]["i_b_ma"]), 3), load_l_um=float(table["load"]["l_um"]),
            v_sd3=float(bias["v_sd3"]), v_if=float(bias["v_if"]),
            bleed_fingers=int(table["bleed"]["fingers"]), bleed_l_um=float(table["bleed"]["l_um"]))
        law = str(bias["law"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: not a sizing that ilmos size wrote ({error})") from None
    if law not in LAWS:
        raise SizingError(f"{path}: unknown bias law {law!r}")
    return candidate, law, bias


# WINDOW REPORT

ROW_TITLES = {"cg_db": "conversion gain (dB)", "core_current_ma": "core current (mA)",
              "iip3_dbm": "IIP3 (dBm)", "cg_drop_db": "gain drop, 0.5 to 1 GHz (dB)",
              "core_area_um2": "core area (um2)", "mcmrr_db": "MCMRR, set held (dB)"}
CONSTRAINT_TITLES = {"headroom_tail": "tail V_SD above V_DSsat and margin (V)",
                     "headroom_pair": "pair V_SD above swing, V_DSsat and margin (V)",
                     "headroom_bleed": "bleed V_DS above swing, V_DSsat and margin (V)",
                     "bleed_ma": "bleed current (mA)", "vb": "RF gate level VB (V)"}


def table(header, rows):
    """An RST simple table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in cells[1:]]
    return lines + [rule, ""]


def number(value, digits=2):
    return "n/a" if value is None else f"{value:.{digits}f}"


def report_text(result, spec, margins, command):
    lines = [".. Generated by ilmos/sizing.py ('ilmos size', make size). Do not edit.", "",
             "Sizing window of swgm_core", "==========================", "",
             f"Written by ``{command}`` with seed {result.seed}, {result.generations} generations "
             f"of {result.population} times the variable count for each bias law, "
             f"{result.evaluations} model evaluations in all.", ""]
    chosen = result.chosen
    if chosen is None:
        return lines + ["No law gave a sizing that the tables and equations could place.", ""]
    corners = [corner.name for corner in spec.corners]

    lines += ["Bias laws", "---------", ""]
    rows = []
    for law, item in result.searches.items():
        best = item.best
        rows.append([law, number(best.score if best else None),
                     f"{best.binding[0]} at {best.binding[1][1]}" if best else "n/a"])
    lines += ["Each law was searched on its own. The score is the smallest slack of every row "
              "and constraint, each divided by its scale, so a sizing with a score of zero or "
              f"more meets every row with its margin. The sizing uses the ``{chosen.law}`` law.", ""]
    lines += table(["law", "best score", "binding constraint"], rows)
    rows = []
    for law, evaluation in result.compared.items():
        for name in corners:
            point = evaluation.points[name] if evaluation else None
            rows.append([law, name, number(point.i_b_ma if point else None),
                         number(point.cg_db if point else None),
                         number(point.iip3_dbm if point else None),
                         number(point.cg_drop_db if point else None)])
    lines += ["The chosen sizing under each law:", ""]
    lines += table(["law", "corner", "I_B (mA)", "gain (dB)", "IIP3 (dBm)", "drop (dB)"], rows)

    lines += ["Rows", "----", ""]
    rows = []
    for name, row in spec.rows.items():
        worst_corner, _ = worst(chosen.figures[name], row)
        for corner in [corner for corner in corners if corner in chosen.figures[name]]:
            figure = chosen.figures[name][corner]
            rows.append([ROW_TITLES[name], corner, number(figure), f"{row.sense} {row.bound:g}",
                         f"{margins[name]:g}", number(row.slack(figure, margins[name])),
                         "worst" if corner == worst_corner else ""])
    lines += table(["row", "corner", "predicted", "limit", "margin", "slack", ""], rows)
    binding, (slack, corner, figure) = chosen.binding
    lines += [f"The binding constraint is {binding} at {corner} ({number(figure, 3)}, "
              f"{number(slack)} scale units of slack).", ""]

    lines += ["Constraints", "-----------", ""]
    rows = [[CONSTRAINT_TITLES[name], corner, number(figure, 3), number(slack)]
            for name, (slack, corner, figure) in chosen.slacks.items() if name in CONSTRAINT_TITLES]
    lines += table(["constraint (worst corner)", "corner", "figure", "scaled slack"], rows)

    lines += ["Operating points", "----------------", ""]
    rows = [[name, number(point.i_b_ma, 3), number(point.i_b_ma * point.duty, 3), number(point.r_l_ohm, 0),
             number(point.v_xa, 3), number(point.vb, 3), number(point.vlol, 3), number(point.vbleed, 3),
             number(point.vbleed_low, 3), number(point.i_bleed_ma, 3), number(point.g_m_ms),
             number(point.r_out_ohm, 0)]
            for name, point in chosen.points.items()]
    lines += ["The core-current row is held on the DC tail current I_B. While the LO runs the tails "
              "share the edges, so the mean current (I at 1 GHz) is lower, and the common-mode loop "
              "sets the bleed for it (VBLEED at 1 GHz, VBLEED 0.5 at 0.5 GHz).", ""]
    lines += table(["corner", "I_B (mA)", "I at 1 GHz", "R_L", "V_XA", "VB", "VLOL", "VBLEED",
                    "VBLEED 0.5", "I_bleed (mA)", "g_m (mS)", "R_out"], rows)
    rows = [[name, number(point.c_p_ff, 1), number(point.c_p_schematic_ff, 1), number(point.tau_ps, 1),
             number(point.t_1_ps, 1), number(point.cg_schematic_db), number(point.cg_db),
             number(point.cg_low_db), number(point.iip3_input_dbm), number(point.iip3_dbm),
             number(point.swing_v, 3)]
            for name, point in chosen.points.items()]
    lines += table(["corner", "C_P (fF)", "C_P sch.", "tau (ps)", "t_1 (ps)", "gain sch.", "gain",
                    "gain 0.5 GHz", "IIP3 input", "IIP3", "swing (V)"], rows)
    return lines + crossing_lines(result, spec, margins) + mismatch_lines(result, spec)


def crossing_lines(result, spec, margins):
    if not spec.crossings:
        return []
    lines = ["Crossings", "---------", "",
             "The chosen sizing at the crossings of the corners, with the current of its law. "
             "The search does not hold these points. A slack is the figure's distance inside "
             "the limit and the row's margin, and a headroom is the least of the tail's, the "
             "pair's and the bleed's under the peak two-tone swing.", ""]
    rows = [[corner.name, corner.process, f"{corner.temperature:g}", f"{corner.vdd:g}", corner.res]
            for corner in spec.crossings]
    lines += table(["crossing", "MOS", "T (C)", "VDD (V)", "rppd"], rows)
    rows = []
    for corner in spec.crossings:
        point = result.crossings.get(corner.name)
        if point is None:
            continue
        figures = {"cg_db": point.cg_held_db, "iip3_dbm": point.iip3_dbm, "cg_drop_db": point.drop_held_db,
                   "core_current_ma": point.core_current_ma}
        cells = [corner.name]
        for name, figure in figures.items():
            cells += [number(figure), number(spec.rows[name].slack(figure, margins[name]))]
        device, headroom = min(point.headroom.items(), key=lambda item: (item[1], item[0]))
        cells += [f"{number(headroom, 3)} {device}", number(point.vb, 3), number(point.i_bleed_ma, 3)]
        rows.append(cells)
    lines += table(["crossing", "gain (dB)", "slack", "IIP3 (dBm)", "slack", "drop (dB)", "slack",
                    "I_B (mA)", "slack", "headroom (V)", "VB (V)", "I_bleed (mA)"], rows)
    for name, problem in result.crossing_problems.items():
        lines += [f"The model could not place {name}: {problem}.", ""]
    return lines


def mismatch_lines(result, spec):
    report = result.mismatch
    if report is None:
        return []
    row = spec.rows["mcmrr_db"]
    lines = ["Mismatch", "--------", "",
             f"The MCMRR row takes the mean minus 3 sigma of the dB figure over {row.samples} "
             f"samples at {MCMRR_CORNER}. The model draws {MCMRR_SETS} independent sets of "
             f"{row.samples} from seed {MCMRR_SEED} out of the Pelgrom fit of the kit's mismatch "
             "models, takes each sample's MCMRR at mixer level and each set's statistic. The "
             "merged grouping draws w and l once for each device, as the signed-off netlist with "
             "its fingers merged will. Magic's netlist draws them once for each finger.", "",
             "With one phase, each device enters equation (23) through its g_m alone, so every "
             "sample leaks at one phase. With two, each pair device's drain also answers the tail "
             "node's swing through its output conductance and channel charge, which the l draw "
             "moves at another phase than the g_m. The two-phase leak is the model's prediction. "
             f"The search holds the row on the {ordinal(MCMRR_HELD)} lowest set of the one-phase "
             "leak in the merged grouping on the worse device form, which lies below it, until "
             "the core is sized again on the bias step's measured law.", ""]
    rows = []
    for (phases, grouping, form), statistics in report.statistics.items():
        values = report.samples[phases, grouping, form]
        rows.append([f"{phases}", grouping.replace("_", " "), form, number(float(np.median(statistics))),
                     number(float(statistics[MCMRR_HELD - 1])), number(float(statistics[0])),
                     number(float(np.std(statistics, ddof=1))), number(float(np.mean(values))),
                     number(float(np.std(values, ddof=1)))])
    lines += table(["phases", "grouping", "form", "median set", f"{ordinal(MCMRR_HELD)} lowest", "lowest",
                    "sigma of sets", "sample mean", "sample sigma"], rows)
    rows = []
    for grouping, values in report.feedthrough.items():
        above = int(np.sum(values > -40.0))
        rows.append([grouping.replace("_", " "), number(float(np.median(values)), 1),
                     number(float(np.percentile(values, 95)), 1), f"{above} of {len(values)}"])
    lines += ["The two-phase samples give the LO-to-IF feedthrough from the offsets of the two pairs, "
              "a stretch row of at most -40 dBc that signoff judges on the matched core. The "
              "figures are predictions, in dBc.", ""]
    lines += table(["grouping", "median", "95th percentile", "samples above -40 dBc"], rows)

    lines += ["Predicted faults", "----------------", "",
              "Both faults keep the bias that the replicas and the common-mode loop make: VB, VLOL "
              "and the IF level stay as sized.", ""]
    narrow = report.narrow
    if narrow is not None:
        matched, median, low, high = narrow.worse
        verdict = spread_verdict(row, low, high)
        lines += [f"One transconductor {100 * (1 - NARROW):.0f} % narrower (M1) against the MCMRR "
                  f"row (min {row.bound:g} dB), two-phase leak, merged grouping, worse form. Without mismatch it "
                  f"reads {number(matched)} dB. Over the sample sets the statistic has a median of "
                  f"{number(median)} dB, {number(low)} dB at the {ordinal(MCMRR_HELD)} lowest set and "
                  f"{number(high)} dB at the {ordinal(MCMRR_HELD)} highest, so the row is predicted to "
                  f"be {verdict} (median margin {number(row.bound - median)} dB).", ""]
    if report.long:
        drop, gain = spec.rows["cg_drop_db"], spec.rows["cg_db"]
        rows = []
        for name, point in report.long.items():
            nominal = result.chosen.points[name]
            rows.append([name, number(point.i_b_ma, 3), number(point.v_xa, 3),
                         number(point.cg_held_db), number(point.drop_held_db),
                         number(nominal.drop_held_db), verdict_of(drop, point.drop_held_db),
                         verdict_of(gain, point.cg_held_db)])
        lines += [f"Switch L doubled (M3 and M6 at {LONG * result.chosen.candidate.tail_l_um:g} um) "
                  f"against the drop row (max {drop.bound:g} dB) at each corner, and against the "
                  f"gain row (min {gain.bound:g} dB), which may catch it instead. The tail current "
                  "falls at the fixed VLOL until the pair leaves the tail its V_SD.", ""]
        lines += table(["corner", "I_B (mA)", "V_XA", "gain (dB)", "drop (dB)", "drop sized",
                        "drop row", "gain row"], rows)
    for problem in report.problems:
        lines += [f"The model could not place the {problem}.", ""]
    return lines


def verdict_of(row, figure):
    """Whether a row catches a faulted figure, that is, the figure fails the bare limit."""
    return "caught" if row.slack(figure) < 0 else "missed"


def spread_verdict(row, low, high):
    """The same for a figure that moves with the seed between low and high."""
    if verdict_of(row, low) == verdict_of(row, high):
        return verdict_of(row, low)
    return "caught for some seeds only"


def ordinal(count):
    return {1: "1st", 2: "2nd", 3: "3rd"}.get(count, f"{count}th")


def failure_lines(result):
    chosen = result.chosen
    if chosen is None:
        return ["no sizing: no law gave a sizing that the tables and equations could place"]
    lines = []
    for name, corner, figure, slack in failures(chosen):
        lines.append(f"{name} fails at {corner}: best figure {figure:.3f}, "
                     f"{-slack * SCALES[name]:.3f} short of its bound and margin")
    binding, (slack, corner, figure) = chosen.binding
    lines.append(f"limited by {binding} at {corner} ({figure:.3f})")
    return lines


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilmos size", description="Size the mixer core against the "
                                     "locked limits, from the tables and the equation library.")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--tables", default=str(REPO / "build" / "tables"))
    parser.add_argument("--allowance", default=str(ALLOWANCE))
    parser.add_argument("--crossings", default=str(CROSSINGS), help="corners that the report checks ('none' to leave them)")
    parser.add_argument("--mismatch", default=str(MISMATCH_FIT), help="folder of the mismatch fit")
    parser.add_argument("--run", default=str(REPO / "build" / "size"), help="folder of the rppd runs")
    parser.add_argument("--out", default=str(REPO / "design" / "swgm_core.toml"))
    parser.add_argument("--report", default=str(REPO / "doc" / "swgm_core_window.rst"))
    parser.add_argument("--schematic", default=str(schematic.SCHEMATIC),
                        help="schematic whose instances take the sizes ('none' to leave it)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--generations", type=int, default=30)
    parser.add_argument("--population", type=int, default=8)
    parser.add_argument("--laws", default=",".join(LAWS))
    args = parser.parse_args(argv)
    laws = tuple(args.laws.split(","))

    start = time.monotonic()
    try:
        unknown = [law for law in laws if law not in LAWS]
        if unknown:
            raise SizingError(f"unknown bias law {', '.join(unknown)}; the laws are {', '.join(LAWS)}")
        if args.generations < 1 or args.population < 1:
            raise SizingError("generations and population must be at least 1")
        spec = read_limits(args.limits, crossings=None if args.crossings == "none" else args.crossings)
        model = load_model(spec, args.tables, args.run, args.allowance, fit=args.mismatch)
        result = size(model, args.seed, args.generations, args.population, laws)
    except (SizingError, TableError, OutsideGrid, spice.SpiceError, rppd.ResistorError,
            diffusion.DiffusionError, wiring.WiringError, mismatch.MismatchError, OSError) as error:
        print(f"ilmos size: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    report = report_text(result, spec, model.margins, "make size")
    print(f"evaluations = {result.evaluations}")
    print(f"wall_s = {wall:.1f}")
    if not result.met:
        lines = failure_lines(result)
        report += ["Failing rows", "------------", ""] + [f"- {line}" for line in lines] + [""]
        spice.write_text(args.report, "\n".join(report))
        for line in lines:
            print(f"ilmos size: {line}", file=sys.stderr)
        return 1

    spice.write_text(args.out, sizing_text(result))
    spice.write_text(args.report, "\n".join(report))
    if args.schematic != "none":
        try:
            spice.write_text(args.schematic, schematic.render(args.schematic, args.out))
        except (schematic.SchematicError, diffusion.DiffusionError, ValueError, OSError) as error:
            print(f"ilmos size: {error}", file=sys.stderr)
            return 1
    binding, (slack, corner, figure) = result.chosen.binding
    print(f"law = {result.chosen.law}")
    print(f"score = {result.chosen.score:.3f}")
    print(f"binding = {binding} at {corner} ({figure:.3f})")
    return 0
