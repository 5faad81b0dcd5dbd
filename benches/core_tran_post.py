import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REQUIRED = ("time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(loa)", "v(x1.xa)", "i(vdd)")
MANTISSA = re.compile(r"^[-+]?\d\.(\d+)e[-+]\d+$", re.IGNORECASE)


class PostError(Exception):
    pass


@dataclass(frozen=True)
class BelowFloor:
    floor_dbc: float

    def __str__(self):
        return f"below {self.floor_dbc:.1f}"


@dataclass
class RunFigures:
    cg_db: float
    core_current_ma: float
    lo_if_feedthrough_dbc: float | BelowFloor
    xa_turn_off_ps: float
    xa_turn_on_ps: float
    if_level_v: float


# READING

def read_samples(path, required=REQUIRED):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    with path.open() as stream:
        header = stream.readline().split()
    if not header:
        raise PostError(f"{path}: empty file")
    missing = [name for name in required if name not in header]
    if missing:
        raise PostError(f"{path}: missing columns {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise PostError(f"{path}: repeated column names")

    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PostError(f"{path}: unparsed line ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise PostError(f"{path}: expected {len(header)} columns and at least two rows")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: non-finite sample")

    columns = {name: data[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(columns["time"]) <= 0):
        raise PostError(f"{path}: time is not strictly increasing")
    return columns


def written_decimals(path):
    with Path(path).open() as stream:
        stream.readline()
        fields = stream.readline().split()
    matches = [MANTISSA.match(field) for field in fields]
    decimals = {len(match.group(1)) for match in matches if match}
    if not fields or not all(matches) or len(decimals) != 1:
        raise PostError(f"{path}: the first row does not show the written precision")
    return decimals.pop()


# WINDOW AND SPECTRUM

def check_coherent(window, frequencies, tolerance=1e-6):
    for frequency in frequencies:
        cycles = window * frequency
        if abs(cycles - round(cycles)) > tolerance or round(cycles) < 1:
            raise PostError(f"window of {window:g} s holds {cycles:.6f} periods of {frequency:g} Hz")


def resample(columns, t_start, window, step):
    time = columns["time"]
    t_stop = t_start + window
    slack = 1e-3 * step
    if time[0] > t_start + slack or time[-1] < t_stop - slack:
        raise PostError(f"samples span {time[0]:g} to {time[-1]:g} s, window is {t_start:g} to {t_stop:g} s")
    inside = (time >= t_start) & (time <= t_stop)
    first = max(np.argmax(inside) - 1, 0)
    last = len(time) - np.argmax(inside[::-1])
    gaps = np.diff(time[first:last + 1])
    if gaps.max() > 1.01 * step:
        raise PostError(f"sample gap of {gaps.max():g} s in the window exceeds {step:g} s")

    count = int(round(window / step))
    grid = t_start + step * np.arange(count)
    return grid, {name: np.interp(grid, time, values) for name, values in columns.items() if name != "time"}


def tone_amplitude(grid, values, frequency):
    phasor = np.exp(-2j * np.pi * frequency * (grid - grid[0]))
    return 2.0 * abs(np.mean(values * phasor))


def fft_floor(count, largest, decimals):
    # Rounding each IF node to its written digits adds white noise of rms ulp/sqrt(12), so one bin
    # of the difference over count samples holds 2 ulp sqrt(2/(12 count)) rms of it. The floor is
    # three times that, which the rounding noise alone passes with a probability of about 1e-4.
    if not largest > 0:
        raise PostError("IF nodes are zero throughout")
    ulp = 10.0 ** (math.floor(math.log10(largest)) - decimals)
    return 3 * 2 * ulp * math.sqrt(2 / (12 * count))


def feedthrough(lo_amplitude, if_amplitude, floor):
    if lo_amplitude <= floor:
        return BelowFloor(20 * math.log10(floor / if_amplitude))
    return 20 * math.log10(lo_amplitude / if_amplitude)


# LO AND TAIL EDGES

def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_delays(time, loa, xa, t_start, t_stop, f_lo, xa_drop):
    period = 1.0 / f_lo
    low, high = loa.min(), loa.max()
    if high - low < 0.1:
        raise PostError("LOA does not switch")
    middle = 0.5 * (low + high)

    # The on level of XA is taken where LOA starts to rise, 10 % of its swing above the low level.
    rise_starts = crossings(time, loa, low + 0.1 * (high - low), rising=True)
    rise_starts = rise_starts[(rise_starts >= t_start) & (rise_starts <= t_stop)]
    if len(rise_starts) == 0:
        raise PostError("no LOA rising edge in the window")
    xa_on = float(np.median(np.interp(rise_starts, time, xa)))
    threshold = xa_on - xa_drop

    xa_falls = crossings(time, xa, threshold, rising=False)
    xa_rises = crossings(time, xa, threshold, rising=True)

    # XA can lead the LOA midpoint, so each search starts a quarter period early.
    def delays(lo_edges, xa_edges, kind):
        result = []
        for edge in lo_edges:
            if edge < t_start or edge + 0.75 * period > t_stop:
                continue
            found = xa_edges[(xa_edges > edge - 0.25 * period) & (xa_edges < edge + 0.5 * period)]
            if len(found) == 0:
                raise PostError(f"XA never crosses {threshold:.3f} V after the LOA {kind} edge at {edge:g} s")
            result.append(found[0] - edge)
        if not result:
            raise PostError(f"no complete LOA {kind} edge in the window")
        return float(np.median(result))

    turn_off = delays(crossings(time, loa, middle, rising=True), xa_falls, "rising")
    turn_on = delays(crossings(time, loa, middle, rising=False), xa_rises, "falling")
    return turn_off, turn_on


# FIGURES

def run_figures(path, f_lo, f_if, t_start, window, step, xa_drop):
    f_rf = f_lo + f_if
    check_coherent(window, (f_lo, f_rf, f_if))
    columns = read_samples(path)
    grid, samples = resample(columns, t_start, window, step)

    if_diff = samples["v(ifp)"] - samples["v(ifn)"]
    rf_diff = samples["v(rfp)"] - samples["v(rfn)"]
    rf_amplitude = tone_amplitude(grid, rf_diff, f_rf)
    if_amplitude = tone_amplitude(grid, if_diff, f_if)
    if rf_amplitude <= 0 or if_amplitude <= 0:
        raise PostError(f"{path}: no RF or IF tone")
    largest = max(np.abs(columns["v(ifp)"]).max(), np.abs(columns["v(ifn)"]).max())
    floor = fft_floor(len(grid), largest, written_decimals(path))

    # ngspice reports the VDD source current flowing into its positive node, so the supply current is its negative.
    core_current = -float(np.mean(samples["i(vdd)"]))
    if core_current <= 0:
        raise PostError(f"{path}: core current {core_current:g} A is not drawn from VDD")

    turn_off, turn_on = edge_delays(columns["time"], columns["v(loa)"], columns["v(x1.xa)"],
                                    t_start, t_start + window, f_lo, xa_drop)
    return RunFigures(
        cg_db=20 * math.log10(if_amplitude / rf_amplitude),
        core_current_ma=1e3 * core_current,
        lo_if_feedthrough_dbc=feedthrough(tone_amplitude(grid, if_diff, f_lo), if_amplitude, floor),
        xa_turn_off_ps=1e12 * turn_off,
        xa_turn_on_ps=1e12 * turn_on,
        if_level_v=float(np.mean(samples["v(ifp)"] + samples["v(ifn)"]) / 2),
    )


def report(main, low):
    lines = [
        ("cg_db", main.cg_db, 2),
        ("core_current_ma", main.core_current_ma, 3),
        ("lo_if_feedthrough_dbc", main.lo_if_feedthrough_dbc, 1),
        ("xa_turn_off_ps", main.xa_turn_off_ps, 1),
        ("xa_turn_on_ps", main.xa_turn_on_ps, 1),
        ("if_level_v", main.if_level_v, 4),
        ("cg_low_db", low.cg_db, 2),
        ("core_current_low_ma", low.core_current_ma, 3),
        ("xa_turn_off_low_ps", low.xa_turn_off_ps, 1),
        ("xa_turn_on_low_ps", low.xa_turn_on_ps, 1),
        ("if_level_low_v", low.if_level_v, 4),
        ("cg_drop_db", low.cg_db - main.cg_db, 2),
    ]
    return printed(lines)


def printed(lines, bounds=(BelowFloor,)):
    """name = value lines from (name, value, digits); a bound of one of the given kinds prints
    as its words, so that no parser takes it for a number."""
    return "\n".join(f"{name} = {value if isinstance(value, bounds) else f'{value:.{digits}f}'}"
                     for name, value, digits in lines)


def printed_figures(text, prefixes=("op",)):
    """Every 'prefix_name = value' line that a bench prints, each once, as a number."""
    pattern = re.compile(rf"^((?:{'|'.join(prefixes)})_\w+) = (\S+)$", re.MULTILINE)
    figures = {}
    for name, value in pattern.findall(text):
        if name in figures:
            raise PostError(f"{name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise PostError(f"unparsed line {name} = {value}") from None
    return figures


def operating_point(text, needed):
    """The op_ figures that the bench prints, each once, with every needed one positive."""
    figures = printed_figures(text)
    missing = [name for name in needed if name not in figures]
    if missing:
        raise PostError(f"operating point lacks {', '.join(missing)}")
    for name in needed:
        if not (math.isfinite(figures[name]) and figures[name] > 0):
            raise PostError(f"{name} = {figures[name]} is not a positive figure")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the swgm_core transient.")
    parser.add_argument("main_file", help="wrdata samples at the main f_LO")
    parser.add_argument("low_file", help="wrdata samples at the low f_LO")
    parser.add_argument("--f-lo", type=float, default=1e9)
    parser.add_argument("--f-lo-low", type=float, default=0.5e9)
    parser.add_argument("--f-if", type=float, default=5e6)
    parser.add_argument("--t-start", type=float, default=10e-9)
    parser.add_argument("--window", type=float, default=200e-9)
    parser.add_argument("--step", type=float, default=2e-12)
    parser.add_argument("--xa-drop", type=float, default=0.1, help="XA level below its on level that times both edges (V)")
    args = parser.parse_args(argv)

    try:
        common = dict(f_if=args.f_if, t_start=args.t_start, window=args.window, step=args.step, xa_drop=args.xa_drop)
        main_figures = run_figures(args.main_file, args.f_lo, **common)
        low_figures = run_figures(args.low_file, args.f_lo_low, **common)
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(main_figures, low_figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
