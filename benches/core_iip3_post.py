import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from core_tran_post import (BelowFloor, PostError, check_coherent, feedthrough, fft_floor, printed,
                            read_samples, resample, tone_amplitude, written_decimals)

REQUIRED = ("time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "i(vdd)")
R_DIFF = 100.0              # ohm, the differential reference of every power figure
BALANCE_DB = 0.1            # largest level difference between the two RF tones


@dataclass(frozen=True)
class AboveBound:
    bound: float

    def __str__(self):
        return f"above {self.bound:.1f}"


@dataclass(frozen=True)
class Unmeasured:
    reason: str

    def __str__(self):
        return f"none ({self.reason})"


@dataclass(frozen=True)
class Product:
    im3_hz: float
    fundamental_hz: float
    dbc: float | BelowFloor
    iip3_dbm: float | AboveBound


@dataclass
class LevelFigures:
    pin_dbm: float
    fundamental_dbm: dict
    products: tuple
    iip3_dbm: float | AboveBound
    worse: Product | None
    v_if_cm: float
    core_current_ma: float


# TONES

def if_tones(f_lo, f_rf1, f_rf2):
    """The two IF fundamentals and the IM3 products 2 f1 - f2 and 2 f2 - f1, in Hz."""
    first, second = f_rf1 - f_lo, f_rf2 - f_lo
    if not 0 < first < second < 2 * first:
        raise PostError(f"IF tones of {first:g} and {second:g} Hz leave no IM3 product below the lower one")
    return first, second, 2 * first - second, 2 * second - first


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * R_DIFF) / 1e-3)


# PRODUCTS

def product(grid, if_diff, im3_hz, fundamental_hz, fundamental, pin_dbm, floor):
    """One IM3 product against its fundamental, with IIP3 = P_in + (P_fund - P_IM3) / 2."""
    dbc = feedthrough(tone_amplitude(grid, if_diff, im3_hz), fundamental, floor)
    if isinstance(dbc, BelowFloor):
        return Product(im3_hz, fundamental_hz, dbc, AboveBound(pin_dbm - dbc.floor_dbc / 2))
    return Product(im3_hz, fundamental_hz, dbc, pin_dbm - dbc / 2)


def worse_product(products):
    """The lower IIP3 of the products, and the product that sets it.

    A product under the floor only bounds its IIP3 from below, so a bound under every
    measured IIP3 leaves the answer a bound as well."""
    measured = [item for item in products if not isinstance(item.iip3_dbm, AboveBound)]
    bounds = [item.iip3_dbm.bound for item in products if isinstance(item.iip3_dbm, AboveBound)]
    if measured:
        worst = min(measured, key=lambda item: item.iip3_dbm)
        if all(worst.iip3_dbm <= bound for bound in bounds):
            return worst.iip3_dbm, worst
    return AboveBound(min(bounds)), None


# ONE INPUT LEVEL

def level_figures(path, f_lo, f_rf1, f_rf2, t_start, window, step):
    first, second, im3_low, im3_high = if_tones(f_lo, f_rf1, f_rf2)
    check_coherent(window, (f_lo, f_rf1, f_rf2, first, second, im3_low, im3_high))
    columns = read_samples(path, REQUIRED)
    grid, samples = resample(columns, t_start, window, step)

    rf_diff = samples["v(rfp)"] - samples["v(rfn)"]
    rf_amplitudes = [tone_amplitude(grid, rf_diff, frequency) for frequency in (f_rf1, f_rf2)]
    if min(rf_amplitudes) <= 0:
        raise PostError(f"{path}: an RF tone is missing")
    rf_levels = [dbm(amplitude) for amplitude in rf_amplitudes]
    if not abs(rf_levels[0] - rf_levels[1]) <= BALANCE_DB:
        raise PostError(f"{path}: RF tones at {rf_levels[0]:.2f} and {rf_levels[1]:.2f} dBm differ by more "
                        f"than {BALANCE_DB} dB")
    pin_dbm = float(np.mean(rf_levels))

    if_diff = samples["v(ifp)"] - samples["v(ifn)"]
    largest = max(np.abs(columns["v(ifp)"]).max(), np.abs(columns["v(ifn)"]).max())
    floor = fft_floor(len(grid), largest, written_decimals(path))
    fundamentals = {frequency: tone_amplitude(grid, if_diff, frequency) for frequency in (first, second)}
    for frequency, amplitude in fundamentals.items():
        if amplitude <= floor:
            raise PostError(f"{path}: no IF tone at {frequency:g} Hz above the floor")

    # Each IM3 product is referred to the IF fundamental next to it, whose RF tone enters the
    # product twice: 2 f1 - f2 to the f1 tone and 2 f2 - f1 to the f2 tone.
    products = (
        product(grid, if_diff, im3_low, first, fundamentals[first], pin_dbm, floor),
        product(grid, if_diff, im3_high, second, fundamentals[second], pin_dbm, floor),
    )
    iip3, worse = worse_product(products)

    # ngspice reports the VDD source current flowing into its positive node, so the supply current is its negative.
    core_current = -float(np.mean(samples["i(vdd)"]))
    if core_current <= 0:
        raise PostError(f"{path}: core current {core_current:g} A is not drawn from VDD")
    return LevelFigures(
        pin_dbm=pin_dbm,
        fundamental_dbm={frequency: dbm(amplitude) for frequency, amplitude in fundamentals.items()},
        products=products,
        iip3_dbm=iip3,
        worse=worse,
        v_if_cm=float(np.mean(samples["v(ifp)"] + samples["v(ifn)"]) / 2),
        core_current_ma=1e3 * core_current,
    )


# TWO LEVELS

def im3_slope(main, low):
    """Rise of the worse IM3 product over the rise of its fundamental, from the low level to the main one."""
    worse = main.worse
    if worse is None:
        return Unmeasured("IM3 below the floor")
    fundamental = worse.fundamental_hz
    rise = main.fundamental_dbm[fundamental] - low.fundamental_dbm[fundamental]
    if not rise > 0:
        raise PostError(f"the fundamental at {fundamental:g} Hz does not grow from the low input level to the main one")
    low_product = next(item for item in low.products if item.im3_hz == worse.im3_hz)
    main_im3 = main.fundamental_dbm[fundamental] + worse.dbc
    if isinstance(low_product.dbc, BelowFloor):
        return AboveBound((main_im3 - low.fundamental_dbm[fundamental] - low_product.dbc.floor_dbc) / rise)
    return (main_im3 - low.fundamental_dbm[fundamental] - low_product.dbc) / rise


def megahertz(frequency):
    return f"{frequency / 1e6:g}m"


def level_lines(figures, suffix=""):
    lines = [(f"iip3{suffix}_dbm", figures.iip3_dbm, 2), (f"pin{suffix}_dbm", figures.pin_dbm, 2)]
    lines += [(f"fund_{megahertz(frequency)}{suffix}_dbm", level, 2)
              for frequency, level in figures.fundamental_dbm.items()]
    lines += [(f"im3_{megahertz(item.im3_hz)}{suffix}_dbc", item.dbc, 2) for item in figures.products]
    lines += [(f"v_if_cm{suffix}", figures.v_if_cm, 4), (f"core_current{suffix}_ma", figures.core_current_ma, 3)]
    return lines


def report(main, low):
    worse = main.worse
    lines = level_lines(main)
    lines.append(("im3_worse_mhz", Unmeasured("IM3 below the floor") if worse is None else worse.im3_hz / 1e6, 0))
    lines += level_lines(low, "_low")
    lines.append(("im3_slope", im3_slope(main, low), 2))
    return printed(lines, (BelowFloor, AboveBound, Unmeasured))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone IIP3 of the swgm_core transient.")
    parser.add_argument("main_file", help="wrdata samples at the main input level")
    parser.add_argument("low_file", help="wrdata samples at the low input level")
    parser.add_argument("--f-lo", type=float, default=1e9)
    parser.add_argument("--f-rf1", type=float, default=1.006e9)
    parser.add_argument("--f-rf2", type=float, default=1.008e9)
    parser.add_argument("--t-start", type=float, default=20e-9)
    parser.add_argument("--window", type=float, default=500e-9)
    parser.add_argument("--step", type=float, default=2e-12)
    args = parser.parse_args(argv)

    try:
        common = dict(f_lo=args.f_lo, f_rf1=args.f_rf1, f_rf2=args.f_rf2, t_start=args.t_start,
                      window=args.window, step=args.step)
        text = report(level_figures(args.main_file, **common), level_figures(args.low_file, **common))
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
