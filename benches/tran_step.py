import argparse
import os
import sys

import core_tran_post
import run_core_tran as bench
from ilmos import design, spice

LO_FREQ = "1e9"
STEPS = (("step_2p", "2p", 2e-12), ("step_1p", "1p", 1e-12))
LIMITS = {  # largest change allowed from the 2 ps run to the 1 ps run
    "cg_db": 0.01,
    "core_current_ma": 0.001,
    "xa_turn_off_ps": 0.1,
    "xa_turn_on_ps": 0.1,
}


def compare(coarse, fine, limits=LIMITS):
    """Lines of both runs and their difference, and the names of the figures past their limit."""
    lines, failed = [], []
    for name, limit in limits.items():
        first, second = getattr(coarse, name), getattr(fine, name)
        difference = second - first
        lines.append(f"{name} = {first:.4f} at 2 ps, {second:.4f} at 1 ps, difference {difference:+.4f}")
        if not abs(difference) <= limit:
            failed.append(name)
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="swgm_core transient at 2 ps and 1 ps maximum step.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sizes", default=design.DEFAULT)
    args = parser.parse_args(argv)
    run_dir = bench.REPO / os.environ.get("RUN_DIR", "build/tran_step")
    runs = {}
    try:
        include = bench.corner_include(bench.load_corner(args.corner, args.sizes))
        netlist = bench.read_netlist(bench.SCHEMATIC)
        probes = bench.has_device_names(netlist)
        for name, max_step, grid in STEPS:
            _, wall = bench.run_case(netlist, include, run_dir / name, LO_FREQ, probes, max_step)
            print(f"wall_s_{name} = {wall:.1f}")
            runs[name] = bench.case_figures(run_dir / name, LO_FREQ, step=grid)
    except (bench.BenchError, spice.SpiceError, core_tran_post.PostError) as error:
        print(f"tran_step: {error}", file=sys.stderr)
        return 1
    lines, failed = compare(runs["step_2p"], runs["step_1p"])
    print("\n".join(lines))
    if failed:
        print(f"tran_step: {', '.join(failed)} moved past the limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
