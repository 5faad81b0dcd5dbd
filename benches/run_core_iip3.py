import argparse
import os
import sys

import core_iip3_post
import core_tran_post
import run_core_tran as bench
from ilmos import spice

DECK = bench.REPO / "benches" / "core_iip3.sp"
LEVELS = (("pin_m25", "-25"), ("pin_m35", "-35"))   # main level first
F_LO, F_RF1, F_RF2 = 1e9, 1.006e9, 1.008e9
START = 20e-9
WINDOW = 500e-9
STEP = 2e-12


def run_level(netlist, include, folder, tone_dbm, probes):
    defines = {"tone_dbm": tone_dbm}
    if probes:
        defines["device_probes"] = 1
    return bench.run_deck(DECK, "core_iip3", netlist, include, folder, defines)


def level_figures(folder):
    return core_iip3_post.level_figures(folder / "core_iip3.txt", F_LO, F_RF1, F_RF2, START, WINDOW, STEP)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone IIP3 of swgm_core at two input levels, per corner.")
    bench.add_options(parser)
    args = parser.parse_args(argv)
    run_dir = bench.REPO / os.environ.get("RUN_DIR", "build/iip3")
    try:
        corners, netlist, probes = bench.prepare(args)
        runs = [(f"{corner.name}/{level}", corner, level, tone_dbm) for corner in corners for level, tone_dbm in LEVELS]

        def work(run):
            _, corner, level, tone_dbm = run
            return run_level(netlist, bench.corner_include(corner), run_dir / corner.name / level, tone_dbm, probes)

        results = dict(zip((run[0] for run in runs), bench.run_parallel(work, runs, args.jobs)))
        for label, (_, wall) in results.items():
            print(f"wall_s {label} = {wall:.1f}")

        (main_level, _), (low_level, _) = LEVELS
        for corner in corners:
            folder = run_dir / corner.name
            log = results[f"{corner.name}/{main_level}"][0]
            report = core_iip3_post.report(level_figures(folder / main_level), level_figures(folder / low_level))
            (folder / "figures.txt").write_text("\n".join([report] + bench.op_lines(log, corner)) + "\n")
            print(f"\n{corner.name}\n{report}")
    except (bench.BenchError, spice.SpiceError, core_tran_post.PostError) as error:
        print(f"run_core_iip3: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
