import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from core_tran_post import PostError, operating_point

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "benches" / "core_tran.sp"
PARAM = re.compile(r"(\w+)=([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)(?=\s|$)", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NEEDED = ("op_css1_ff", "op_cjs1_ff", "op_cdd3_ff", "op_cjd3_ff", "op_gm1_ms", "op_gds1_ms", "op_vth3")
R_LOAD = 549.6  # rppd w 2 um, l 3.97 um at res_typ
FREQUENCIES = (("1g", 1e9), ("500m", 0.5e9))
SAMPLES = 1 << 16  # per half LO period


class TailError(ValueError):
    pass


# OPERATING POINT AND BENCH

def deck_parameters(text):
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, number, suffix in PARAM.findall(line):
                values[name.lower()] = float(number) * SCALE[suffix.lower()]
    missing = [name for name in ("vdd", "vlol", "tedge") if name not in values]
    if missing:
        raise TailError(f"bench deck lacks .param {', '.join(missing)}")
    return values


# FUNDAMENTAL WITH THE TURN-OFF TAIL

def tail_loss_db(tau, f_lo, samples=SAMPLES):
    """Loss of the LO fundamental, in dB against the square wave, when the pair turning off
    keeps g_m0/(1 + t/tau) through the half period in which the other pair is on."""
    if not (tau > 0 and f_lo > 0):
        raise TailError(f"tau {tau} s and f_LO {f_lo} Hz must be positive")
    if samples < 2:
        raise TailError(f"{samples} samples per half period are too few")
    period = 1 / f_lo

    # The difference of the two pairs' g_m is odd over half a period, so the first half gives the fundamental.
    t = (np.arange(samples) + 0.5) * period / 2 / samples
    weight = 1 - 1 / (1 + t / tau)
    fundamental = 4 / period * np.sum(weight * np.exp(-2j * np.pi * f_lo * t)) * period / 2 / samples
    return 20 * math.log10(4 / math.pi / abs(fundamental))


def estimate(op, bench):
    c_p = 1e-15 * (2 * (op["op_css1_ff"] + op["op_cjs1_ff"]) + op["op_cdd3_ff"] + op["op_cjd3_ff"])
    g_m = 1e-3 * op["op_gm1_ms"]
    r_o = 1 / (1e-3 * op["op_gds1_ms"])
    bounds = (("square_law", c_p / g_m), ("weak_inversion", c_p / (2 * g_m)))

    # Equation (3) for the pMOS tail, with the slew of the 0 to 100 % edge.
    swing = bench["vdd"] - bench["vlol"]
    t_1 = (op["op_vth3"] - swing / 2) / (swing / bench["tedge"])
    load = R_LOAD * r_o / (R_LOAD + r_o)
    cg_ideal = 20 * math.log10(2 / math.pi * g_m * load)

    figures = {"r_o1_ohm": r_o, "load_ohm": load, "r_o_loss_db": 20 * math.log10(R_LOAD / load),
               "c_p_ff": c_p * 1e15}
    figures.update({f"tau_{bound}_ps": tau * 1e12 for bound, tau in bounds})
    figures["t_1_ps"] = t_1 * 1e12
    figures["cg_ideal_db"] = cg_ideal
    for label, f_lo in FREQUENCIES:
        switching = -20 * math.log10(math.cos(2 * math.pi * f_lo * t_1))
        figures[f"switching_loss_{label}_db"] = switching
        for bound, tau in bounds:
            loss = tail_loss_db(tau, f_lo)
            figures[f"tail_loss_{label}_{bound}_db"] = loss
            figures[f"cg_hand_{label}_{bound}_db"] = cg_ideal - switching - loss
    (high, _), (low, _) = FREQUENCIES
    for bound, _ in bounds:
        figures[f"drop_{bound}_db"] = figures[f"cg_hand_{low}_{bound}_db"] - figures[f"cg_hand_{high}_{bound}_db"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Turn-off tail loss and hand gain of swgm_core.")
    parser.add_argument("log", type=Path, help="ngspice log of the 1 GHz run of make tran")
    args = parser.parse_args(argv)
    try:
        if not args.log.is_file():
            raise TailError(f"{args.log} not found (run make tran first)")
        figures = estimate(operating_point(args.log.read_text(), NEEDED),
                           deck_parameters(DECK.read_text()))
    except (TailError, PostError) as error:
        print(f"tail_loss: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        digits = 0 if name.endswith("_ohm") else 1 if name.endswith(("_ff", "_ps")) else 2
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
