import cmath
import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad
from scipy.special import sici

BOLTZMANN = 1.380649e-23    # J/K
ALPHA = 0.9                 # the paper's approach fraction in (20) and (21)
QUAD_LIMIT = 200            # subintervals of the reset tail integral
KELVIN_RANGE = (200.0, 450.0)   # K, -73 C to 177 C


class EquationError(ValueError):
    pass


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EquationError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def positive(name, value):
    if finite(name, value) <= 0:
        raise EquationError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def not_negative(name, value):
    if finite(name, value) < 0:
        raise EquationError(f"{name} must be a finite number of at least 0, got {value!r}")
    return float(value)


# SWITCHING INSTANT (3), pMOS FORM
# The LO moves the tail's V_SG between 0 (gate at VDD) and v_swing = VDD - VLOL,
# so v_swing takes the place of V_DDLO and |V_th3| that of V_th.

def switching_instant(v_th3, v_swing, slope):
    """t_1 of (3): from the LO midpoint to the tail crossing its threshold."""
    v_th3 = positive("|V_th3|", v_th3)
    v_swing = positive("V_swing", v_swing)
    slope = positive("slope S", slope)
    if v_swing <= v_th3:
        raise EquationError(f"V_swing {v_swing:g} V does not reach |V_th3| {v_th3:g} V, so the tail never turns on")
    if v_swing > 2 * v_th3:
        raise EquationError(f"V_swing {v_swing:g} V is above 2 |V_th3| = {2 * v_th3:g} V, so both tails "
                            f"conduct at the crossing and (1) and (3) do not hold")
    return (v_th3 - v_swing / 2) / slope


def check_instant(t_1, f_lo):
    t_1 = not_negative("t_1", t_1)
    f_lo = positive("f_LO", f_lo)
    if t_1 >= 1 / (4 * f_lo):
        raise EquationError(f"t_1 {t_1:g} s is not below a quarter LO period, {1 / (4 * f_lo):g} s")
    return t_1, f_lo


def second_switching_instant(t_1, f_lo):
    """t_2 of (3), T_LO/2 - t_1: the tail crossing its threshold again as LOA rises,
    counted from the same LO midpoint as t_1."""
    t_1, f_lo = check_instant(t_1, f_lo)
    return 1 / (2 * f_lo) - t_1


def conversion_coefficient(t_1, f_lo):
    """c of (1)."""
    t_1, f_lo = check_instant(t_1, f_lo)
    return math.cos(2 * math.pi * f_lo * t_1)


# TAIL EDGES (20) AND (22), pMOS MAPPING
# The turning-on tail charges C_P with its saturated current, which is the fast
# edge (22). The turning-off pair discharges C_P with its own current alone,
# which is the slow edge (20). K of (20) is taken as the square-law constant of
# one pair device, K = I_D / V_OV^2 with I_D = I_B / 2.

@dataclass(frozen=True)
class Edges:
    turn_on: float          # s, (22) or the reset dead time
    turn_off: float         # s, (20) or the reset-driven edge


def square_law_k(i_d, v_ov):
    return positive("I_D", i_d) / positive("V_OV", v_ov) ** 2


def check_alpha(alpha):
    alpha = positive("alpha", alpha)
    if alpha >= 1:
        raise EquationError(f"alpha must be below 1, got {alpha:g}")
    return alpha


def turn_on_time(v_ov, c_p, i_b):
    """(22), the fast edge."""
    return positive("V_OV", v_ov) * positive("C_P", c_p) / positive("I_B", i_b)


def turn_off_time(v_ov, c_p, k, alpha=ALPHA):
    """(20), the slow edge."""
    alpha = check_alpha(alpha)
    return alpha / (1 - alpha) / positive("V_OV", v_ov) * positive("C_P", c_p) / (2 * positive("K", k))


def tail_edges(v_ov, c_p, i_b, alpha=ALPHA):
    """Both edges of the pMOS tail node without a reset."""
    k = square_law_k(positive("I_B", i_b) / 2, v_ov)
    return Edges(turn_on=turn_on_time(v_ov, c_p, i_b), turn_off=turn_off_time(v_ov, c_p, k, alpha))


def tail_time_constant(c_p, g_m0):
    """tau = C_P / g_m0 of the turn-off tail g_m0 / (1 + t / tau)."""
    return positive("C_P", c_p) / positive("g_m0", g_m0)


# RESET-AWARE EDGES (design review R12)

def dead_time(c_p, v_xa_on, v_rst, i_b):
    """Time for the turning-on tail to lift C_P from VRST to the pair's on level."""
    v_xa_on = finite("V_XA,on", v_xa_on)
    v_rst = finite("V_RST", v_rst)
    if v_rst >= v_xa_on:
        raise EquationError(f"V_RST {v_rst:g} V must lie below the on level of XA, {v_xa_on:g} V")
    return positive("C_P", c_p) * (v_xa_on - v_rst) / positive("I_B", i_b)


def dead_time_factor(t_dead, f_lo):
    """cos(pi t_d f_LO), the loss of the LO fundamental to the dead time alone."""
    t_dead = not_negative("t_d", t_dead)
    f_lo = positive("f_LO", f_lo)
    if t_dead >= 1 / (2 * f_lo):
        raise EquationError(f"t_d {t_dead:g} s is not below half an LO period, {1 / (2 * f_lo):g} s")
    return math.cos(math.pi * t_dead * f_lo)


def reset_turn_off_time(v_ov, c_p, i_b, i_rst, alpha=ALPHA):
    """Time for the pair's overdrive to fall from V_OV to (1 - alpha) V_OV while the
    reset sinks i_rst from C_P beside the pair's own square-law current. As i_rst
    goes to 0 it becomes (20)."""
    alpha = check_alpha(alpha)
    v_ov = positive("V_OV", v_ov)
    ratio = positive("I_RST", i_rst) / positive("I_B", i_b)
    tau_reset = positive("C_P", c_p) * v_ov / math.sqrt(i_b * i_rst)
    root = math.sqrt(ratio)
    return tau_reset * (math.atan(1 / root) - math.atan((1 - alpha) / root))


def reset_edges(v_ov, c_p, i_b, i_rst, v_xa_on, v_rst, alpha=ALPHA):
    return Edges(turn_on=dead_time(c_p, v_xa_on, v_rst, i_b),
                 turn_off=reset_turn_off_time(v_ov, c_p, i_b, i_rst, alpha))


# CONVERSION GAIN (1) WITH ITS LOSSES
# Pair A conducts from t_1 + t_d to T/2 - t_1 and then keeps a decaying g_m until
# it turns on again. Pair B is the same waveform half a period later with the RF
# gates swapped, so the LO fundamental of the difference is 4/T times the
# transform of pair A alone over one period.

def hyperbolic_tail(omega, tau, length):
    """Transform of 1/(1 + s/tau) over 0 <= s < length, in closed form."""
    (si_low, ci_low), (si_high, ci_high) = sici(omega * tau), sici(omega * (tau + length))
    return tau * cmath.exp(1j * omega * tau) * ((ci_high - ci_low) - 1j * (si_high - si_low))


def reset_tail(omega, tau, ratio, length):
    """Transform of the overdrive decay with the reset sinking ratio * I_B beside the pair."""
    root = math.sqrt(ratio)
    start = math.atan(1 / root)
    cut = min(length, start * tau / root)

    def shape(s):
        return root * math.tan(start - s * root / tau)

    real, _ = quad(lambda s: shape(s) * math.cos(omega * s), 0, cut, limit=QUAD_LIMIT)
    imaginary, _ = quad(lambda s: -shape(s) * math.sin(omega * s), 0, cut, limit=QUAD_LIMIT)
    return complex(real, imaginary)


def commutation_factor(f_lo, t_1=0.0, tau=0.0, t_dead=0.0, reset_ratio=0.0):
    """LO fundamental of the switched g_m over that of the ideal square wave, 4/pi."""
    t_1, f_lo = check_instant(t_1, f_lo)
    tau = not_negative("tau", tau)
    t_dead = not_negative("t_d", t_dead)
    reset_ratio = not_negative("I_RST/I_B", reset_ratio)
    period = 1 / f_lo
    omega = 2 * math.pi * f_lo
    on, off = t_1 + t_dead, second_switching_instant(t_1, f_lo)
    if on >= off:
        raise EquationError(f"the pair never conducts: t_1 + t_d = {on:g} s reaches t_2 = {off:g} s")
    if reset_ratio > 0 and tau == 0:
        raise EquationError("a reset tail needs the pair's tau")

    transform = (cmath.exp(-1j * omega * on) - cmath.exp(-1j * omega * off)) / (1j * omega)
    if tau > 0:
        length = period - (off - on)
        tail = reset_tail(omega, tau, reset_ratio, length) if reset_ratio > 0 else hyperbolic_tail(omega, tau, length)
        transform += cmath.exp(-1j * omega * off) * tail
    return abs(4 / period * transform) / (4 / math.pi)


@dataclass(frozen=True)
class Gain:
    ideal: float            # (2/pi) g_m0 R_L
    load: float             # R_L || r_o || other IF conductance, over R_L
    commutation: float      # c, the turn-off tail and the dead time together

    @property
    def linear(self):
        return self.ideal * self.load * self.commutation


def conversion_gain(g_m0, r_l, f_lo, g_ds=0.0, g_if=0.0, t_1=0.0, tau=0.0, t_dead=0.0, reset_ratio=0.0):
    """(1) with the pair's g_ds (and any other conductance g_if, such as a bleed) across
    R_L, the turn-off tail and the reset dead time. Differential IF over differential RF."""
    g_m0 = positive("g_m0", g_m0)
    r_l = positive("R_L", r_l)
    conductance = 1 / r_l + not_negative("g_ds", g_ds) + not_negative("g_if", g_if)
    return Gain(ideal=2 / math.pi * g_m0 * r_l, load=1 / (r_l * conductance),
                commutation=commutation_factor(f_lo, t_1, tau, t_dead, reset_ratio))


# TAIL CAPACITANCE
# C_P = 2 C_ss1 + C_dd3 + wiring. Each node takes the device's own capacitance per um of
# width (intrinsic and overlap) and the junction of the diffusion that the layout draws
# for that node (ilmos.diffusion), in its bottom-area, isolation-edge and gate-edge parts.
# The schematic form is the kit's pre-layout model. The extracted form is its post-layout
# model (pre_layout=0, as Magic writes every finger), whose gate fringe the wiring
# allowance must then carry.

FORMS = ("schematic", "extracted")
SIDES = {"source": ("css_intr", "cgs_ovl", "csb"), "drain": ("cdd_intr", "cgd_ovl", "cdb")}


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float
    v_gs: float             # magnitudes, as in the tables
    v_ds: float
    v_sb: float
    model: str = "sg13_lv_pmos"


def device_at(tables, corner, temperature, device):
    """The tables' quantities of one device at its bias, per um of width."""
    positive("W", device.w_um)
    return tables.at(device.model, corner, temperature, l_um=device.l_um, v_ds=device.v_ds,
                     v_sb=device.v_sb, v_gs=device.v_gs)


def check_side(side):
    if side not in SIDES:
        raise EquationError(f"side must be one of {', '.join(SIDES)}, got {side!r}")
    return SIDES[side]


def junction_capacitance(values, side, junction):
    """Junction of one node in F, from the tables' parts at the node's own voltage."""
    prefix = check_side(side)[2]
    area = not_negative("junction area", junction.area_um2)
    sti = not_negative("junction isolation edge", junction.sti_um)
    gate = not_negative("junction gate edge", junction.gate_um)
    return (area * values[f"{prefix}_junc_area"] + sti * values[f"{prefix}_junc_sti"]
            + gate * values[f"{prefix}_junc_gate"])


def node_capacitance(values, side, w_um, junction, form="schematic"):
    """Source or drain node of one device to AC ground, in F."""
    intrinsic, overlap, _ = check_side(side)
    if form not in FORMS:
        raise EquationError(f"form must be one of {', '.join(FORMS)}, got {form!r}")
    w_um = positive("W", w_um)
    # every finger has one gate edge on each of its nodes
    if abs(junction.gate_um - w_um) > 1e-9 * w_um:
        raise EquationError(f"the {side} diffusion has {junction.gate_um:g} um of gate edge "
                            f"where the device is {w_um:g} um wide")
    suffix = "" if form == "schematic" else "_post"
    return (w_um * (values[intrinsic + suffix] + values[overlap + suffix])
            + junction_capacitance(values, side, junction))


def tail_capacitance(source, drain, pair_w_um, tail_w_um, pair_source, tail_drain, wiring=0.0,
                     form="schematic"):
    """C_P in F: two pair sources and one tail drain, each from device_at and its drawn
    diffusion, plus wiring."""
    wiring = not_negative("wiring capacitance", wiring)
    return (2 * node_capacitance(source, "source", positive("pair W", pair_w_um), pair_source, form)
            + node_capacitance(drain, "drain", positive("tail W", tail_w_um), tail_drain, form)
            + wiring)


# MCMRR (23)
# Signed and complex. dB is for the caller to take.

def source_impedance(r_s, c_s, frequency):
    """Z_s = R_s in parallel with C_s."""
    r_s = positive("R_s", r_s)
    c_s = not_negative("C_s", c_s)
    frequency = positive("frequency", frequency)
    return r_s / (1 + 2j * math.pi * frequency * r_s * c_s)


def check_impedance(z_s):
    if not isinstance(z_s, (int, float, complex)) or isinstance(z_s, bool) or not cmath.isfinite(z_s):
        raise EquationError(f"Z_s must be a finite impedance, got {z_s!r}")
    if z_s.real < 0:
        raise EquationError(f"Z_s {z_s} has a negative real part")
    return complex(z_s)


def leakage(g_m1, g_m2, z_s):
    """1/(23): common-mode to differential over differential gain of one pair, ordered
    IF+ device first."""
    g_m1, g_m2 = positive("g_m1", g_m1), positive("g_m2", g_m2)
    z_s = check_impedance(z_s)
    return 2 * (g_m1 - g_m2) / (g_m1 + g_m2 + 4 * g_m1 * g_m2 * z_s)


def pair_mcmrr(g_m1, g_m2, z_s):
    """(23)."""
    if g_m1 == g_m2:
        raise EquationError("g_m1 equals g_m2, so (23) has no finite value")
    return 1 / leakage(g_m1, g_m2, z_s)


def mixer_mcmrr(pair_a, pair_b, z_s):
    """MCMRR of the mixer. Each pair is (g_m of the IF+ device, g_m of the IF- device):
    (M1, M2) for pair A and (M4, M5) for pair B. Each pair leaks while it conducts,
    half the period, and pair B's leak has the opposite LO phase. A mismatch in one
    pair alone therefore gives twice (23)."""
    difference = leakage(*pair_a, z_s) - leakage(*pair_b, z_s)
    if difference == 0:
        raise EquationError("the two pairs leak equally, so the mixer has no finite MCMRR")
    return 2 / difference


def mixer_mcmrr_array(y_1, y_2, y_4, y_5, z_s):
    """mixer_mcmrr over arrays of sampled devices. Each y is the device's gate-to-source
    admittance, g_m + j omega C_gs, since the common-mode input drives the gates; Z_s then
    holds only what ties the tail node to ground."""
    values = [np.asarray(value, dtype=complex) for value in (y_1, y_2, y_4, y_5)]
    if not all(np.all(np.isfinite(value)) and np.all(value.real > 0) for value in values):
        raise EquationError("every sampled admittance must be finite with a positive g_m")
    y_1, y_2, y_4, y_5 = values
    z_s = check_impedance(z_s)
    difference = (2 * (y_1 - y_2) / (y_1 + y_2 + 4 * y_1 * y_2 * z_s)
                  - 2 * (y_4 - y_5) / (y_4 + y_5 + 4 * y_4 * y_5 * z_s))
    if np.any(difference == 0):
        raise EquationError("the two pairs leak equally in a sample, so it has no finite MCMRR")
    return 2 / difference


def mixer_mcmrr_drains(g, y, g_o, x_gate, x_common, z_s, omega):
    """MCMRR of the mixer with each device's drain current written out, over arrays of
    sampled devices M1, M2, M4 and M5 (IF+ device first in each pair).

    g holds each device's g_m, y its gate-to-source admittance g_m + j omega C_gs, g_o its
    g_mb + g_ds, x_gate its channel's drain charge per volt of V_SG (C_dg) and x_common per
    volt of gate and source moving together (C_dd - C_db). The common mode moves the tail
    node nearly as far as the gates, so g_o and x_common answer that node's swing and g_m
    and x_gate only the small V_SG left. A C_gs mismatch alone moves the tail node and
    leaks nothing."""
    arrays = [[np.asarray(value, dtype=kind) for value in group]
              for group, kind in ((g, float), (y, complex), (g_o, float), (x_gate, float), (x_common, float))]
    if any(len(group) != 4 for group in arrays):
        raise EquationError("the drains need every figure of M1, M2, M4 and M5")
    if not all(np.all(np.isfinite(value)) for group in arrays for value in group):
        raise EquationError("every sampled figure of the drains must be finite")
    if not all(np.all(value > 0) for value in arrays[0]) or not all(np.all(value >= 0) for value in arrays[2]):
        raise EquationError("every sampled g_m must be positive and every g_o at least 0")
    g, y, g_o, x_gate, x_common = arrays
    omega = positive("omega", omega)
    admittance = 1 / check_impedance(z_s)

    def leak(a, b):
        node = admittance + y[a] + y[b] + g_o[a] + g_o[b]
        gate = (admittance + g_o[a] + g_o[b]) / node
        source = (y[a] + y[b]) / node
        current = ((g[a] - g[b] - 1j * omega * (x_gate[a] - x_gate[b])) * gate
                   - (g_o[a] - g_o[b] + 1j * omega * (x_common[a] - x_common[b])) * source)
        return current / ((g[a] + g[b]) / 2)

    difference = leak(0, 1) - leak(2, 3)
    if np.any(difference == 0):
        raise EquationError("the two pairs leak equally in a sample, so it has no finite MCMRR")
    return 2 / difference


# FLICKER NOISE (2), (5), (8), (14) TO (16), (19)

def flicker_psd(kf, c_ox, w, l, f):
    """(2): gate-referred flicker noise, V^2/Hz, with W and L in m."""
    return positive("Kf", kf) / (positive("C_ox", c_ox) * positive("W", w) * positive("L", l) * positive("f", f))


def transconductor_duty(v_th3, v_swing, slope, f_lo, v_os3=0.0):
    """DC part of the switched g_m in (5) and (10): 1/2 - (2 (V_th - V_os3) - V_DDLO)/(S T_LO)."""
    threshold = positive("|V_th3|", v_th3) - finite("V_os3", v_os3)
    if threshold <= 0:
        raise EquationError(f"V_os3 {v_os3:g} V cancels the whole threshold")
    t_1, f_lo = check_instant(switching_instant(threshold, v_swing, slope), f_lo)
    return 0.5 - 2 * t_1 * f_lo


def switch_offset_term(delta_i_b, slope, f_lo):
    """(14) per volt of the switch's flicker source: 2 delta I_B / (S T_LO)."""
    return 2 * finite("delta I_B", delta_i_b) * positive("f_LO", f_lo) / positive("slope S", slope)


def switch_mismatch_term(duty, g_m1, g_m2, g_m3):
    """(15) per volt of the switch's flicker source."""
    g_m1, g_m2 = positive("g_m1", g_m1), positive("g_m2", g_m2)
    return positive("duty", duty) * (g_m1 - g_m2) / (g_m1 + g_m2) * positive("g_m3", g_m3)


def switch_blocker_term(g_m0, blocker, slope, f_lo, t_1):
    """(8) per volt of the switch's flicker source, for a blocker of amplitude A_blk at 2 f_LO."""
    t_1, f_lo = check_instant(t_1, f_lo)
    return (2 * positive("g_m0", g_m0) * not_negative("A_blk", blocker) * f_lo / positive("slope S", slope)
            * math.cos(8 * math.pi * t_1 * f_lo))


@dataclass(frozen=True)
class Bleed:
    g_m: float              # S, one bleed device
    kf: float
    c_ox: float             # F/m^2
    w: float                # m
    l: float                # m


def output_flicker(f, g_m0, duty, kf, c_ox, w, l, switch=0.0, switch_psd=0.0, bleed=None):
    """(16) with the bleed of each IF node added, as output current noise in A^2/Hz.

    switch is the sum of (8), (14) and (15), and switch_psd the switch's own
    gate-referred flicker noise in V^2/Hz. The two bleeds conduct all the time, so
    their drain noise reaches the output unswitched (design review R15)."""
    duty = positive("duty", duty)
    if duty > 0.5:
        raise EquationError(f"duty {duty:g} is above 1/2")
    transconductor = (duty * positive("g_m0", g_m0)) ** 2 * flicker_psd(kf, c_ox, w, l, f)
    total = 4 * transconductor + 2 * finite("switch term", switch) ** 2 * not_negative("switch PSD", switch_psd)
    if bleed is not None:
        total += 2 * positive("bleed g_m", bleed.g_m) ** 2 * flicker_psd(bleed.kf, bleed.c_ox, bleed.w, bleed.l, f)
    return total


def noise_folding(t_1, f_lo):
    """alpha of (17) and (18), 1 - 8 t_1 f_LO / 3."""
    t_1, f_lo = check_instant(t_1, f_lo)
    return 1 - 8 * t_1 * f_lo / 3


def thermal_output(g_m0, r_s, r_l, folding, gamma, r_g=0.0, bleed_g_m=0.0, bleed_gamma=0.0):
    """The thermal output noise of (18) per 4kT, alpha g_m0^2 R_s + 2 (gamma + r_g g_m0)
    g_m0 alpha + 1/R_L, with the bleed's channel noise gamma g_m added beside the load's."""
    g_m0, r_s, r_l = positive("g_m0", g_m0), positive("R_s", r_s), positive("R_L", r_l)
    folding, gamma = positive("alpha", folding), positive("gamma", gamma)
    return (folding * g_m0 ** 2 * r_s + 2 * (gamma + not_negative("r_g", r_g) * g_m0) * g_m0 * folding
            + 1 / r_l + not_negative("bleed gamma", bleed_gamma) * not_negative("bleed g_m", bleed_g_m))


def four_kt(temperature_k):
    """4kT in J. The range refuses a temperature given in Celsius, because 27 C
    would otherwise pass as 27 K and make 4kT eleven times too small."""
    temperature_k = finite("temperature_k", temperature_k)
    low, high = KELVIN_RANGE
    if not low <= temperature_k <= high:
        raise EquationError(f"temperature_k {temperature_k:g} lies outside {low:g} K to {high:g} K. "
                            f"Give it in kelvin (27 C is 300.15 K)")
    return 4 * BOLTZMANN * temperature_k


def noise_factor(c, g_m0, r_s, thermal, temperature_k, flicker=0.0):
    """(17), single sideband. thermal comes from thermal_output and flicker is (16) at
    the frequency of interest; without flicker it is (18)."""
    c, g_m0, r_s = positive("c", c), positive("g_m0", g_m0), positive("R_s", r_s)
    flicker = not_negative("flicker output", flicker) / four_kt(temperature_k)
    return (positive("thermal output", thermal) + flicker) / (c ** 2 * g_m0 ** 2 * r_s)


def flicker_corner(flicker_at_1hz, thermal, temperature_k):
    """(19), generalised to every 1/f term of (16): where the 1/f output meets the
    thermal output."""
    return positive("1/f output at 1 Hz", flicker_at_1hz) / (
        four_kt(temperature_k) * positive("thermal output", thermal))
