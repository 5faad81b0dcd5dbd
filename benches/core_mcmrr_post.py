import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from core_iip3_post import AboveBound
from core_tran_post import (BelowFloor, PostError, check_coherent, feedthrough, fft_floor, printed,
                            read_samples, resample, tone_amplitude, written_decimals)

REQUIRED = ("time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "i(vdd)")
HARMONICS = (1, 2, 3)       # neither IF bin may sit on these multiples of the other
LEAK = 1e-6                 # largest part of the other kind that an RF tone may carry, over its own peak
# The simulator leaves a residue in every IF bin, far above the written digits. A tone must
# stand three times the median bin below 2 GHz clear of it, as it must stand three times
# the rms clear of the rounding noise, or it bounds its figure instead.
RESIDUE_BINS = 200
RESIDUE_MARGIN = 3.0


@dataclass
class McmrrFigures:
    mcmrr_db: float | AboveBound
    cg_dm_db: float
    cg_cm_db: float | BelowFloor
    v_dm_in_mv: float
    v_cm_in_mv: float
    core_current_ma: float


# TONES

def if_tones(f_lo, f_dm, f_cm, window):
    """The IF of the differential and of the common-mode tone, in Hz, on bins of their own."""
    if_dm, if_cm = f_dm - f_lo, f_cm - f_lo
    if not (if_dm > 0 and if_cm > 0):
        raise PostError(f"tones at {f_dm:g} and {f_cm:g} Hz are not both above the LO at {f_lo:g} Hz")
    check_coherent(window, (f_lo, f_dm, f_cm, if_dm, if_cm))
    bin_dm, bin_cm = round(if_dm * window), round(if_cm * window)
    for harmonic in HARMONICS:
        if bin_cm == harmonic * bin_dm or bin_dm == harmonic * bin_cm:
            raise PostError(f"IF tones at {if_dm:g} and {if_cm:g} Hz share a bin or a harmonic bin")
    return if_dm, if_cm


def largest(columns, names):
    return max(float(np.abs(columns[name]).max()) for name in names)


def input_tones(grid, samples, f_dm, f_cm, floor):
    """Differential peak of the differential tone and per-pin peak of the common-mode tone.

    A differential part in the common-mode tone would be read as common-mode conversion, so
    each tone may carry at most LEAK of its own peak of the other kind. The floor takes over
    where it is larger, since rounding alone reaches it."""
    rf_diff = samples["v(rfp)"] - samples["v(rfn)"]
    rf_common = (samples["v(rfp)"] + samples["v(rfn)"]) / 2
    v_dm = tone_amplitude(grid, rf_diff, f_dm)
    v_cm = tone_amplitude(grid, rf_common, f_cm)
    for name, amplitude, frequency in (("differential", v_dm, f_dm), ("common-mode", v_cm, f_cm)):
        if not amplitude > floor:
            raise PostError(f"no {name} RF tone at {frequency:g} Hz above the floor")

    leaks = (("common-mode part", tone_amplitude(grid, rf_common, f_dm), v_dm, f_dm),
             ("differential part", tone_amplitude(grid, rf_diff, f_cm), v_cm, f_cm))
    for name, amplitude, tone, frequency in leaks:
        limit = max(LEAK * tone, floor)
        if amplitude > limit:
            raise PostError(f"the RF tone at {frequency:g} Hz carries a {name} of {amplitude:.3g} V, "
                            f"above the {limit:.3g} V allowed")
    return v_dm, v_cm


# FIGURES

def residue_floor(grid, values, if_bins, window):
    """RESIDUE_MARGIN times the median amplitude of the first RESIDUE_BINS bins of values
    that hold neither IF tone."""
    spectrum = 2.0 * np.abs(np.fft.rfft(values)) / len(values)
    last = min(RESIDUE_BINS, len(spectrum) - 1)
    tones = {round(frequency * window) for frequency in if_bins}
    bins = [index for index in range(1, last + 1) if index not in tones]
    if len(bins) < RESIDUE_BINS // 2:
        raise PostError(f"only {len(bins)} bins below the residue limit, too few for its median")
    return RESIDUE_MARGIN * float(np.median(spectrum[bins]))


def common_mode(cg_dm_db, out_cm, v_cm, floor):
    """Common-mode-to-differential gain and MCMRR, both in dB.

    A matched core can leave the common-mode IF bin at the floor, which bounds the gain
    from above and the MCMRR from below."""
    cg_cm_db = feedthrough(out_cm, v_cm, floor)
    if isinstance(cg_cm_db, BelowFloor):
        return cg_cm_db, AboveBound(cg_dm_db - cg_cm_db.floor_dbc)
    return cg_cm_db, cg_dm_db - cg_cm_db


def mcmrr_figures(path, f_lo, f_dm, f_cm, t_start, window, step):
    if_dm, if_cm = if_tones(f_lo, f_dm, f_cm, window)
    columns = read_samples(path, REQUIRED)
    grid, samples = resample(columns, t_start, window, step)
    decimals = written_decimals(path)

    rf_floor = fft_floor(len(grid), largest(columns, ("v(rfp)", "v(rfn)")), decimals)
    v_dm, v_cm = input_tones(grid, samples, f_dm, f_cm, rf_floor)

    if_diff = samples["v(ifp)"] - samples["v(ifn)"]
    if_floor = max(fft_floor(len(grid), largest(columns, ("v(ifp)", "v(ifn)")), decimals),
                   residue_floor(grid, if_diff, (if_dm, if_cm), window))
    out_dm = tone_amplitude(grid, if_diff, if_dm)
    if not out_dm > if_floor:
        raise PostError(f"{path}: no IF tone at {if_dm:g} Hz above the floor")
    cg_dm_db = 20 * math.log10(out_dm / v_dm)

    cg_cm_db, mcmrr_db = common_mode(cg_dm_db, tone_amplitude(grid, if_diff, if_cm), v_cm, if_floor)

    # ngspice reports the VDD source current flowing into its positive node, so the supply current is its negative.
    core_current = -float(np.mean(samples["i(vdd)"]))
    if core_current <= 0:
        raise PostError(f"{path}: core current {core_current:g} A is not drawn from VDD")
    return McmrrFigures(mcmrr_db, cg_dm_db, cg_cm_db, 1e3 * v_dm, 1e3 * v_cm, 1e3 * core_current)


def report(figures):
    lines = [
        ("mcmrr_db", figures.mcmrr_db, 2),
        ("cg_dm_db", figures.cg_dm_db, 2),
        ("cg_cm_db", figures.cg_cm_db, 2),
        ("v_dm_in_mv", figures.v_dm_in_mv, 4),
        ("v_cm_in_mv", figures.v_cm_in_mv, 4),
        ("core_current_ma", figures.core_current_ma, 3),
    ]
    return printed(lines, (BelowFloor, AboveBound))


def main(argv=None):
    parser = argparse.ArgumentParser(description="MCMRR of the swgm_core transient.")
    parser.add_argument("file", help="wrdata samples of core_mcmrr.sp")
    parser.add_argument("--f-lo", type=float, default=1e9)
    parser.add_argument("--f-dm", type=float, default=1.020e9, help="differential tone (Hz)")
    parser.add_argument("--f-cm", type=float, default=1.030e9, help="common-mode tone (Hz)")
    parser.add_argument("--t-start", type=float, default=20e-9)
    parser.add_argument("--window", type=float, default=100e-9)
    parser.add_argument("--step", type=float, default=2e-12)
    args = parser.parse_args(argv)

    try:
        figures = mcmrr_figures(args.file, args.f_lo, args.f_dm, args.f_cm, args.t_start, args.window, args.step)
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
