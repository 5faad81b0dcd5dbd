import argparse
import os
import sys

import core_mcmrr_post
import core_tran_post
import run_core_tran as bench
import variants
from ilmos import spice

DECK = bench.REPO / "benches" / "core_mcmrr.sp"
F_LO, F_DM, F_CM = 1e9, 1.020e9, 1.030e9
START = 20e-9
WINDOW = 100e-9
STEP = 2e-12


def run_variant(netlist, include, folder, probes, max_step=None):
    defines = {}
    if probes:
        defines["device_probes"] = 1
    if max_step:
        defines["max_step"] = max_step
    return bench.run_deck(DECK, "core_mcmrr", netlist, include, folder, defines)


def run_figures(folder, step=STEP):
    return core_mcmrr_post.mcmrr_figures(folder / "core_mcmrr.txt", F_LO, F_DM, F_CM, START, WINDOW, step)


def main(argv=None):
    parser = argparse.ArgumentParser(description="MCMRR of swgm_core per corner and netlist variant.")
    bench.add_options(parser)
    variants.add_option(parser)
    args = parser.parse_args(argv)
    run_dir = bench.REPO / os.environ.get("RUN_DIR", "build/mcmrr")
    try:
        corners, netlist, probes = bench.prepare(args)
        netlists = {name: variants.named_variant(netlist, name) for name in variants.chosen(args)}
        runs = [(f"{variant}/{corner.name}", corner, variant) for variant in netlists for corner in corners]

        def work(run):
            label, corner, variant = run
            return run_variant(netlists[variant], bench.corner_include(corner), run_dir / label, probes)

        results = dict(zip((run[0] for run in runs), bench.run_parallel(work, runs, args.jobs)))
        for label, (_, wall) in results.items():
            print(f"wall_s {label} = {wall:.1f}")

        for label, corner, _ in runs:
            folder = run_dir / label
            report = core_mcmrr_post.report(run_figures(folder))
            (folder / "figures.txt").write_text("\n".join([report] + bench.op_lines(results[label][0], corner)) + "\n")
            print(f"\n{label}\n{report}")
    except (bench.BenchError, spice.SpiceError, core_tran_post.PostError, variants.VariantError) as error:
        print(f"run_core_mcmrr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
