import math
import sys

import numpy as np

import review_sim

CASE = "pair_iip3"
R_SOURCE = 100.0  # ohm differential, as in the iip3 row
I_FIXED = 2e-3
V_TAIL = 0.2  # source-drain drop left for the tail
SWEEP_SPAN = 0.3
SWEEP_STEP = 1e-3
FIT_SPAN = 0.05
FIT_SPAN_CHECK = 0.03
RULE = 4.8  # V S/A, plan's IIP3 amplitude rule in moderate inversion
TONE_DBM = -25.0
F_ONE = 10e6
F_TWO = 11e6
TONE_START = 100e-9
TONE_WINDOW = 1e-6
TONE_STEP = 0.5e-9

CORNERS = {
    "tt": {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.2, "res": "typ"},
    "ss_hot": {"name": "ss_hot", "process": "ss", "temp": 125, "vdd": 1.08, "res": "bcs"},
    "ff_cold": {"name": "ff_cold", "process": "ff", "temp": -40, "vdd": 1.32, "res": "wcs"},
}


def amplitude_from_dbm(power_dbm, resistance=R_SOURCE):
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def dbm_from_amplitude(amplitude, resistance=R_SOURCE):
    if amplitude <= 0:
        raise review_sim.ReviewError(f"amplitude must be positive, got {amplitude}")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def transfer_coefficients(x, y, span, degree=5):
    """a1 and a3 of a polynomial fit of y(x) over |x| <= span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size == 0:
        raise review_sim.ReviewError("transfer curve is empty or ragged")
    if span > np.max(np.abs(x)) * (1 + 1e-9) or span > -np.min(x) * (1 + 1e-9):
        raise review_sim.ReviewError(f"fit span {span} V exceeds the sweep")
    inside = np.abs(x) <= span * (1 + 1e-9)
    if inside.sum() < 2 * degree + 1:
        raise review_sim.ReviewError(f"only {inside.sum()} points inside the fit span")
    coefficients = np.polynomial.polynomial.polyfit(x[inside], y[inside], degree)
    return float(coefficients[1]), float(coefficients[3])


def small_signal_gain(gm, gds, load):
    """Differential gain of the pair, gm times R_L in parallel with r_o."""
    return gm / (1 / load + gds)


def iip3_amplitude(a1, a3):
    if a3 == 0 or a1 == 0:
        raise review_sim.ReviewError("no linear or no cubic term, IIP3 undefined")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def two_tone_iip3(tone_dbm, fundamentals, products):
    """Worse input IP3 over the IM3 products, in dBm."""
    if len(fundamentals) != 2 or not products:
        raise review_sim.ReviewError("two fundamentals and at least one IM3 product are needed")
    fundamental = (abs(fundamentals[0]) + abs(fundamentals[1])) / 2
    results = []
    for product in products:
        if abs(product) == 0:
            raise review_sim.ReviewError("IM3 product is exactly zero")
        results.append(tone_dbm + 10 * math.log10(fundamental / abs(product)))
    return min(results)


def run_point(label, corner, i_tail, gm_target=None, two_tone=False):
    folder = review_sim.run_dir(CASE) / label
    for stale in ("op.txt", "sweep.txt", "tones.txt"):
        (folder / stale).unlink(missing_ok=True)
    amplitude = amplitude_from_dbm(TONE_DBM) if two_tone else 0
    deck = review_sim.render(
        "pair_iip3.sp", corner=corner, i_tail=i_tail, gm_target=gm_target,
        v_source=corner["vdd"] - V_TAIL, sweep_span=SWEEP_SPAN, sweep_step=SWEEP_STEP,
        two_tone=two_tone, tone_amplitude=amplitude, f_one=F_ONE, f_two=F_TWO,
        tone_start=TONE_START, tone_stop=TONE_START + TONE_WINDOW, tone_step=TONE_STEP)
    _, elapsed = review_sim.simulate(deck, folder, CASE)
    op = review_sim.read_figures(
        folder / "op.txt", ("gm", "ids", "vth", "gds", "rl", "vsd", "vsource", "vdrain", "itail", "vb"))
    review_sim.require_close(f"{label} source level", op["vsource"], corner["vdd"] - V_TAIL, 1e-3)
    if gm_target is not None:
        review_sim.require_close(f"{label} gm", op["gm"], gm_target, 1e-3, relative=True)
    sweep, (ifp, ifn) = review_sim.read_wrdata(folder / "sweep.txt", 2)
    a1, a3 = transfer_coefficients(sweep, ifp - ifn, FIT_SPAN)
    a1_check, a3_check = transfer_coefficients(sweep, ifp - ifn, FIT_SPAN_CHECK)
    amplitude_fit = iip3_amplitude(a1, a3)
    gain_closed_form = small_signal_gain(op["gm"], op["gds"], op["rl"])
    review_sim.require_close(f"{label} transfer slope against gm (R_L || r_o)", abs(a1),
                             gain_closed_form, 0.1, relative=True)
    gm_over_id = op["gm"] / op["ids"]
    figures = {
        f"{label}.i_tail_ma": op["itail"] * 1e3,
        f"{label}.gm_ms": op["gm"] * 1e3,
        f"{label}.gm_over_id": gm_over_id,
        f"{label}.vth_v": op["vth"],
        f"{label}.vb_v": op["vb"],
        f"{label}.vdrain_v": op["vdrain"],
        f"{label}.rl_ohm": op["rl"],
        f"{label}.a1": a1,
        f"{label}.gain_closed_form": gain_closed_form,
        f"{label}.a3": a3,
        f"{label}.iip3_dc_dbm": dbm_from_amplitude(amplitude_fit),
        f"{label}.iip3_dc_30mv_fit_dbm": dbm_from_amplitude(iip3_amplitude(a1_check, a3_check)),
        f"{label}.iip3_rule_dbm": dbm_from_amplitude(RULE / gm_over_id),
        f"{label}.run_s": elapsed,
    }
    if two_tone:
        time_axis, (tone_p, tone_n) = review_sim.read_wrdata(folder / "tones.txt", 2)
        f_low, f_high = 2 * F_ONE - F_TWO, 2 * F_TWO - F_ONE
        phasors = review_sim.tone_phasors(time_axis, tone_p - tone_n, (F_ONE, F_TWO, f_low, f_high), TONE_WINDOW)
        figures[f"{label}.iip3_two_tone_dbm"] = two_tone_iip3(TONE_DBM, phasors[:2], phasors[2:])
    return op, figures


def main():
    figures = {}
    _, result = run_point("tt", CORNERS["tt"], I_FIXED)
    figures.update(result)
    op_slow, result = run_point("ss_hot", CORNERS["ss_hot"], I_FIXED)
    figures.update(result)
    op_fast, result = run_point("ff_cold_fixed", CORNERS["ff_cold"], I_FIXED)
    figures.update(result)
    _, result = run_point("ff_cold_const_gm", CORNERS["ff_cold"], I_FIXED,
                          gm_target=op_slow["gm"], two_tone=True)
    figures.update(result)

    # Constant gm R_L as the rppd reference gives it, gm scaled by the load ratio.
    target = op_slow["gm"] * op_slow["rl"] / op_fast["rl"]
    _, result = run_point("ff_cold_const_gm_rl", CORNERS["ff_cold"], I_FIXED, gm_target=target)
    figures.update(result)

    dc_figure = figures["ff_cold_const_gm.iip3_dc_dbm"]
    tone_figure = figures["ff_cold_const_gm.iip3_two_tone_dbm"]
    review_sim.require_close("two-tone IIP3 against the DC fit", tone_figure, dc_figure, 1.0)
    for line in review_sim.write_figures(review_sim.run_dir(CASE) / "figures.txt", figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
