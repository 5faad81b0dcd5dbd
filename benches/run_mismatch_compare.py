import argparse
import cmath
import csv
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import core_tran_post
import run_core_tran as bench
from ilmos import design, spice

DECK = bench.REPO / "benches" / "core_mismatch_ac.sp"
NAME = "core_mismatch_ac"
NETLISTS = {
    "schematic": bench.SCHEMATIC,
    "extracted": bench.REPO / "build" / "extracted" / "swgm_core.spice",
}
CORNER = "tt"
MISMATCH_SUFFIX = "_mismatch"
SAMPLES = 200
MIN_SAMPLES = 2             # a sample sigma needs two
SET_SIZE = 40
MAX_JOBS = 4
STEP_V = 2e-3               # differential input between the two ops of the deck's DC step
# The real part of the ac G_dm of state A must agree with the DC step within this fraction,
# which a wrong drive level (a factor of 2 from 1 V on each pin, say) or a wrong sign cannot.
# The quadrature part is the gate-drain feed-through at 1 GHz, which the step does not see.
DRIVE_SCALE_TOLERANCE = 0.05
# A redraw moves the clamp currents by microamps, while the repeated op of one draw agrees
# to far below a picoamp.
REPEAT_TOLERANCE_A = 1e-9

STATES = ("a", "b")
DRIVES = ("dm", "cm")
CLAMPS = ("ifp", "ifn")
COLUMNS = ("seed", "mcmrr_db", "imbalance_ua", "di_a_ua", "di_b_ua",
           "gdm_a_re_ua_per_v", "gdm_a_im_ua_per_v", "gdm_b_re_ua_per_v", "gdm_b_im_ua_per_v",
           "gcm_a_re_ua_per_v", "gcm_a_im_ua_per_v", "gcm_b_re_ua_per_v", "gcm_b_im_ua_per_v",
           "gdm_a_dc_ua_per_v", "wall_s")


def printed_names():
    names = []
    for state in STATES:
        names += [f"mc_{state}_{clamp}" for clamp in CLAMPS]
        names += [f"mc_{state}_{drive}_{clamp}_{part}" for drive in DRIVES for clamp in CLAMPS for part in ("re", "im")]
    for step in ("repeat", "step_up", "step_down"):
        names += [f"mc_a_{step}_{clamp}" for clamp in CLAMPS]
    return tuple(names)


PRINTED = printed_names()


# PER-SAMPLE ARITHMETIC

def differential(ifp, ifn):
    """The differential output current, taken into the IFP clamp less that into the IFN clamp."""
    return ifp - ifn


def mcmrr_db(gdm_a, gdm_b, gcm_a, gcm_b):
    """20 log10 of the ratio of the LO-switched differential and common-mode gains."""
    for name, value in (("G_dm,A", gdm_a), ("G_dm,B", gdm_b), ("G_cm,A", gcm_a), ("G_cm,B", gcm_b)):
        if not cmath.isfinite(value):
            raise bench.BenchError(f"{name} = {value} is not finite")
    dm = gdm_a - gdm_b
    cm = gcm_a - gcm_b
    if cm == 0:
        raise bench.BenchError("G_cm of states A and B are equal, so the MCMRR has no value")
    if dm == 0:
        raise bench.BenchError("G_dm of states A and B are equal, so the MCMRR has no value")
    return 20 * math.log10(abs(dm / cm))


def imbalance_ua(di_a, di_b):
    """What the LO switches into the IF node, dI of state A less dI of state B, in uA."""
    for name, value in (("dI_A", di_a), ("dI_B", di_b)):
        if not math.isfinite(value):
            raise bench.BenchError(f"{name} = {value} is not finite")
    return (di_a - di_b) * 1e6


@dataclass(frozen=True)
class Sample:
    seed: int
    di_a: float             # A
    di_b: float             # A
    gdm_a: complex          # A/V of full differential input
    gdm_b: complex
    gcm_a: complex          # A/V of common-mode input
    gcm_b: complex
    gdm_a_dc: float         # A/V, from the DC step
    wall_s: float

    @property
    def mcmrr_db(self):
        return mcmrr_db(self.gdm_a, self.gdm_b, self.gcm_a, self.gcm_b)

    @property
    def imbalance_ua(self):
        return imbalance_ua(self.di_a, self.di_b)

    def row(self):
        gains = [getattr(self, name) * 1e6 for name in ("gdm_a", "gdm_b", "gcm_a", "gcm_b")]
        parts = [f"{part:.9e}" for gain in gains for part in (gain.real, gain.imag)]
        return ([str(self.seed), f"{self.mcmrr_db:.6f}", f"{self.imbalance_ua:.6f}",
                 f"{self.di_a * 1e6:.6f}", f"{self.di_b * 1e6:.6f}"]
                + parts + [f"{self.gdm_a_dc * 1e6:.9e}", f"{self.wall_s:.2f}"])


def sample_from_log(log, seed, wall_s=0.0):
    """The sample that one deck's log prints; a missing, doubled, garbled or non-finite figure fails."""
    try:
        figures = core_tran_post.printed_figures(log, ("mc",))
    except core_tran_post.PostError as error:
        raise bench.BenchError(str(error)) from None
    missing = [name for name in PRINTED if name not in figures]
    if missing:
        raise bench.BenchError(f"the log lacks {', '.join(missing)}")
    for name in PRINTED:
        if not math.isfinite(figures[name]):
            raise bench.BenchError(f"{name} = {figures[name]} is not finite")

    for clamp in CLAMPS:
        first, repeat = figures[f"mc_a_{clamp}"], figures[f"mc_a_repeat_{clamp}"]
        if abs(repeat - first) > REPEAT_TOLERANCE_A:
            raise bench.BenchError(f"the repeated op of state A moves i(v{clamp}) from "
                                   f"{first:.6e} to {repeat:.6e} A, so the draw changed between analyses")

    def current(state, step=""):
        return differential(*(figures[f"mc_{state}{step}_{clamp}"] for clamp in CLAMPS))

    def gain(state, drive):
        prefix = f"mc_{state}_{drive}"
        return differential(*(complex(figures[f"{prefix}_{clamp}_re"], figures[f"{prefix}_{clamp}_im"])
                              for clamp in CLAMPS))

    step = (current("a", "_step_up") - current("a", "_step_down")) / STEP_V
    sample = Sample(seed, current("a"), current("b"), gain("a", "dm"), gain("b", "dm"), gain("a", "cm"),
                    gain("b", "cm"), step, wall_s)
    mcmrr_db(sample.gdm_a, sample.gdm_b, sample.gcm_a, sample.gcm_b)
    imbalance_ua(sample.di_a, sample.di_b)
    check_drive_scale(sample.gdm_a, sample.gdm_a_dc)
    return sample


def check_drive_scale(gdm_ac, gdm_dc):
    if gdm_dc == 0:
        raise bench.BenchError("the DC step moves no differential current")
    distance = abs(gdm_ac.real / gdm_dc - 1)
    if not distance <= DRIVE_SCALE_TOLERANCE:
        raise bench.BenchError(f"the real part of ac G_dm,A = {gdm_ac:.6g} A/V lies {distance:.1%} from the "
                               f"DC step's {gdm_dc:.6g} A/V, over {DRIVE_SCALE_TOLERANCE:.0%}")


# RUNS

def mismatch_include(corner):
    """The corner of the transient bench with the kit's mismatch section and the IF clamp level."""
    v_if = corner.predicted.get("v_if")
    if v_if is None:
        raise bench.BenchError(f"[bias.{corner.name}] of {bench.shown_path(corner.sources[1])} lacks v_if")
    if not 0 < v_if < corner.vdd:
        raise bench.BenchError(f"bias.{corner.name}.v_if = {v_if} V is outside 0 to vdd = {corner.vdd} V")
    nominal = f".lib cornerMOSlv.lib mos_{corner.process}"
    lines = bench.corner_include(corner).splitlines()
    if lines.count(nominal) != 1:
        raise bench.BenchError(f"the corner include has no single line {nominal!r}")
    lines[lines.index(nominal)] = nominal + MISMATCH_SUFFIX
    lines.insert(1, "* Mismatch section and IF clamp level set by benches/run_mismatch_compare.py")
    lines.append(f".param v_if={v_if!r}")
    return "\n".join(lines) + "\n"


def run_sample(netlist, include, folder, seed):
    log, wall = bench.run_beside_core(DECK, NAME, netlist, include, folder, seed=seed)
    return sample_from_log(log, seed, wall)


def run_netlist(netlist, include, folder, samples, jobs):
    """Seeds 1 to samples of one netlist, at most jobs at a time, and the wall time of the set."""
    seeds = [(f"{folder.name} seed {seed}", seed) for seed in range(1, samples + 1)]

    def work(item):
        seed = item[1]
        return run_sample(netlist, include, folder / f"seed_{seed:03d}", seed)

    start = time.monotonic()
    results = bench.run_parallel(work, seeds, jobs)
    return results, time.monotonic() - start


# SUMMARY

def sigma(values):
    return float(np.std(values, ddof=1))


def summary(label, samples, wall_s):
    mcmrr = np.array([sample.mcmrr_db for sample in samples])
    imbalance = np.array([sample.imbalance_ua for sample in samples])
    lines = [f"{label}_samples = {len(samples)}",
             f"{label}_mcmrr_db_mean = {mcmrr.mean():.3f}",
             f"{label}_mcmrr_db_sigma = {sigma(mcmrr):.3f}"]
    sets = len(samples) // SET_SIZE
    lines.append(f"{label}_sets_of_{SET_SIZE} = {sets}")
    for index in range(sets):
        first = index * SET_SIZE
        chosen = mcmrr[first:first + SET_SIZE]
        seeds = f"{samples[first].seed}_{samples[first + SET_SIZE - 1].seed}"
        lines.append(f"{label}_mcmrr_db_mean_minus_3sigma_seeds_{seeds} = {chosen.mean() - 3 * sigma(chosen):.3f}")
    lines += [f"{label}_imbalance_ua_mean = {imbalance.mean():.4f}",
              f"{label}_imbalance_ua_sigma = {sigma(imbalance):.4f}",
              f"{label}_wall_s = {wall_s:.1f}"]
    return lines


def write_csv(path, samples, source):
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by benches/run_mismatch_compare.py from {source}, seeds "
                     f"{samples[0].seed} to {samples[-1].seed}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for sample in samples:
            writer.writerow(sample.row())


# COMMAND LINE

def add_options(parser):
    parser.add_argument("--samples", type=int, default=SAMPLES, help="seeds 1 to N of each netlist")
    parser.add_argument("--netlist", choices=(*NETLISTS, "both"), default="both")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at a time, at most {MAX_JOBS}")
    parser.add_argument("--sizes", type=Path, default=design.DEFAULT, help="sizing file with [bias.tt]")
    parser.add_argument("--limits", type=Path, default=bench.LIMITS)


def check_counts(args):
    if args.samples < MIN_SAMPLES:
        raise bench.BenchError(f"--samples {args.samples} is under {MIN_SAMPLES}, too few for a sigma")
    if not 1 <= args.jobs <= MAX_JOBS:
        raise bench.BenchError(f"--jobs {args.jobs} is outside 1 to {MAX_JOBS}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo MCMRR and LO imbalance of the schematic "
                                                 "and extracted swgm_core at tt.")
    add_options(parser)
    args = parser.parse_args(argv)
    run_dir = bench.REPO / os.environ.get("RUN_DIR", "build/mismatch_compare")
    names = list(NETLISTS) if args.netlist == "both" else [args.netlist]
    try:
        check_counts(args)
        include = mismatch_include(bench.load_corner(CORNER, args.sizes, args.limits))
        netlists = {name: bench.read_netlist(NETLISTS[name]) for name in names}
        for stale in [run_dir / "figures.txt"] + [run_dir / f"{name}.csv" for name in NETLISTS]:
            stale.unlink(missing_ok=True)

        lines = [f"# Generated by benches/run_mismatch_compare.py, {args.samples} seeds per netlist, "
                 f"corner {CORNER} with the kit's mismatch section",
                 f"jobs = {args.jobs}"]
        for name, netlist in netlists.items():
            samples, wall_s = run_netlist(netlist, include, run_dir / name, args.samples, args.jobs)
            write_csv(run_dir / f"{name}.csv", samples, bench.shown_path(NETLISTS[name]))
            lines += summary(name, samples, wall_s)
        (run_dir / "figures.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines[1:]))
    except (bench.BenchError, spice.SpiceError) as error:
        print(f"run_mismatch_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
