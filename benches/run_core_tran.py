import argparse
import math
import os
import re
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import core_tran_post
import variants
from ilmos import design, limits, spice

REPO = Path(__file__).resolve().parents[1]
SCHEMATIC = REPO / "build" / "xschem" / "swgm_core.spice"
DECK = REPO / "benches" / "core_tran.sp"
LIMITS = REPO / "signoff" / "swgm_mixer.limits.toml"
CROSSINGS = REPO / "design" / "crossings.toml"
SUBCKT_LINE = re.compile(r"^\.subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN VBLEED *$",
                         re.IGNORECASE | re.MULTILINE)
CASES = (("lo_1g", "1e9"), ("lo_500m", "0.5e9"))
F_IF = 5e6
START = 10e-9
WINDOW = 200e-9
STEP = 2e-12
XA_DROP = 0.1

# CORNERS
INCLUDE = "corner.spice"
BIAS = ("vb", "vlol", "vbleed")
PREDICTED = ("i_b_ma", "i_bleed_ma", "v_xa", "v_if")
MEASURED = {"i_b_ma": "op_i_b_ma", "i_bleed_ma": "op_id7_ma", "v_xa": "op_v_xa", "v_if": "op_v_ifp"}

# The device probes read these schematic instances, which an extracted netlist renames.
PROBED = ("XM1", "XM3", "XM7")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    vdd: float
    temp: float
    bias: dict
    predicted: dict
    sources: tuple

    def parameters(self, low=False):
        """The deck's levels; at the low LO frequency the bleed takes its own level, as
        the common-mode loop sets it for the mean tail current there."""
        levels = {"vdd": self.vdd, **self.bias}
        low_bleed = levels.pop("vbleed_low", None)
        if low and low_bleed is not None:
            levels["vbleed"] = low_bleed
        return levels


# NETLIST

def read_netlist(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} not found")
    text = path.read_text()
    if not SUBCKT_LINE.search(text):
        raise BenchError(f"{path} lacks the expected .subckt line")
    return text


def has_device_names(netlist):
    names = {line.split()[0].upper() for line in netlist.splitlines() if line.strip()}
    return all(name in names for name in PROBED)


# CORNER AND BIAS

def read_toml(path):
    try:
        return limits.read_table(path)
    except limits.LimitsError as error:
        raise BenchError(str(error)) from None


def number(value, where):
    try:
        return limits.number(value, where)
    except limits.LimitsError as error:
        raise BenchError(str(error)) from None


def limits_corners(path=LIMITS):
    """Every corner of the limits file, in its order."""
    try:
        corners, _ = limits.read_corners(path)
    except limits.LimitsError as error:
        raise BenchError(str(error)) from None
    return corners


def named_corner(name, limits_path=LIMITS, crossings_path=CROSSINGS):
    """The corner or crossing of that name, with the file that gives it."""
    corners = {corner.name: corner for corner in limits_corners(limits_path)}
    crossings = {corner.name: corner for corner in limits_corners(crossings_path)}
    if name in corners and name in crossings:
        raise BenchError(f"{name!r} is both a corner of {limits_path} and a crossing of {crossings_path}")
    if name in corners:
        return corners[name], Path(limits_path)
    if name in crossings:
        return crossings[name], Path(crossings_path)
    raise BenchError(f"corner {name!r} is not in {limits_path} ({', '.join(corners)}) "
                     f"nor a crossing of {crossings_path} ({', '.join(crossings)})")


def load_corner(name, sizes=design.DEFAULT, limits_path=LIMITS, crossings_path=CROSSINGS):
    corner, source = named_corner(name, limits_path, crossings_path)
    vdd = corner.vdd

    bias = read_toml(sizes).get("bias")
    bias = bias.get(name) if isinstance(bias, dict) else None
    if not isinstance(bias, dict):
        raise BenchError(f"{sizes} has no [bias.{name}]; run ilmos size or give another sizing file")
    levels = {}
    for key in BIAS:
        if key not in bias:
            raise BenchError(f"{sizes}: [bias.{name}] lacks {key}")
        levels[key] = number(bias[key], f"bias.{name}.{key}")
        if not 0 <= levels[key] <= vdd:
            raise BenchError(f"bias.{name}.{key} = {levels[key]} V is outside 0 to vdd = {vdd} V")
    if "vbleed_low" in bias:
        levels["vbleed_low"] = number(bias["vbleed_low"], f"bias.{name}.vbleed_low")
        if not 0 <= levels["vbleed_low"] <= vdd:
            raise BenchError(f"bias.{name}.vbleed_low = {levels['vbleed_low']} V is outside 0 to vdd = {vdd} V")
    predicted = {key: number(bias[key], f"bias.{name}.{key}") for key in PREDICTED if key in bias}
    return Corner(name, corner.process, corner.res, vdd, corner.temperature, levels, predicted,
                  (source, Path(sizes)))


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def corner_include(corner, low=False):
    sources = " and ".join(shown_path(path) for path in corner.sources)
    parameters = " ".join(f"{key}={value!r}" for key, value in corner.parameters(low).items())
    return "\n".join([
        f"* Corner {corner.name}, generated by benches/run_core_tran.py from {sources}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".temp {corner.temp!r}",
        f".param {parameters}",
        "",
    ])


# RUNS

def run_beside_core(deck, name, netlist, include, folder, defines=None, seed=spice.SEED):
    """Run a deck in a fresh folder beside the core and its corner; return the log and the wall time in seconds."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "core_netlist.spice").write_text(netlist)
    (folder / INCLUDE).write_text(include)

    start = time.monotonic()
    log = spice.run(deck.read_text(), folder, name, defines=defines, seed=seed)
    return log, time.monotonic() - start


def run_deck(deck, name, netlist, include, folder, defines):
    """run_beside_core for a bench that prints the core's op and writes its samples."""
    log, wall = run_beside_core(deck, name, netlist, include, folder, defines)
    try:
        core_tran_post.operating_point(log, ("op_i_b_ma",))
    except core_tran_post.PostError as error:
        raise BenchError(f"ngspice {folder}: {error}") from None
    samples = folder / f"{name}.txt"
    if not samples.is_file() or samples.stat().st_size == 0:
        raise BenchError(f"ngspice {folder} wrote no samples")
    return log, wall


def run_case(netlist, include, folder, lo_freq, probes, max_step=None):
    defines = {"lo_freq": lo_freq}
    if probes:
        defines["device_probes"] = 1
    if max_step:
        defines["max_step"] = max_step
    return run_deck(DECK, "core_tran", netlist, include, folder, defines)


def run_parallel(work, items, jobs):
    """work(item) for every item, at most jobs at a time, in order; any failure fails them all."""
    workers = max(1, min(jobs, len(items)))
    results, failures = spice.run_all(work, items, lambda item: item[0], workers,
                                      (BenchError, spice.SpiceError, OSError))
    if failures:
        raise BenchError("; ".join(failures))
    return results


def case_figures(folder, lo_freq, step=STEP):
    return core_tran_post.run_figures(folder / "core_tran.txt", float(lo_freq), F_IF, START,
                                      WINDOW, step, XA_DROP)


def op_lines(log, corner):
    lines = [f"{name} = {value:e}" for name, value in core_tran_post.operating_point(log, ()).items()]
    lines += [f"predicted_{name} = {value:e}" for name, value in corner.predicted.items()]
    return lines


def comparison(log, corner):
    """Predicted op figures of the sizing file next to the bench's own, where the bench prints them."""
    found = core_tran_post.operating_point(log, ())
    return [f"{name}: predicted {value:.4g}, bench {found[MEASURED[name]]:.4g}"
            for name, value in corner.predicted.items() if MEASURED[name] in found]


def add_options(parser):
    parser.add_argument("--corner", action="append",
                        help="corner of the limits file or crossing (repeatable, default every corner)")
    parser.add_argument("--sizes", type=Path, default=design.DEFAULT, help="sizing file with [bias.<corner>]")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--crossings", type=Path, default=CROSSINGS, help="crossings of the corners")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at a time")


def prepare(args):
    """The corners asked for, the core netlist and whether its device names can be probed."""
    if args.jobs < 1:
        raise BenchError(f"--jobs {args.jobs} is not a positive count")
    names = list(dict.fromkeys(args.corner or [corner.name for corner in limits_corners(args.limits)]))
    corners = [load_corner(name, args.sizes, args.limits, args.crossings) for name in names]
    netlist = read_netlist(REPO / os.environ.get("NETLIST", "build/xschem/swgm_core.spice"))
    return corners, netlist, has_device_names(netlist)


def variant_label(variant, *parts):
    """Runs of the netlist as drawn keep their folders, so the runs of a variant go one level down."""
    return "/".join(([] if variant == "none" else [variant]) + list(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description="swgm_core transient at 1 and 0.5 GHz LO, per corner.")
    add_options(parser)
    variants.add_option(parser)
    args = parser.parse_args(argv)
    run_dir = REPO / os.environ.get("RUN_DIR", "build/tran")
    try:
        corners, netlist, probes = prepare(args)
        netlists = {name: variants.named_variant(netlist, name) for name in variants.chosen(args)}
        runs = [(variant_label(variant, corner.name, case), corner, case, lo_freq, variant)
                for variant in netlists for corner in corners for case, lo_freq in CASES]

        def work(run):
            label, corner, case, lo_freq, variant = run
            low = case == CASES[1][0]
            return run_case(netlists[variant], corner_include(corner, low), run_dir / label, lo_freq, probes)

        results = dict(zip((run[0] for run in runs), run_parallel(work, runs, args.jobs)))
        for label, (_, wall) in results.items():
            print(f"wall_s {label} = {wall:.1f}")

        (main_case, main_freq), (low_case, low_freq) = CASES
        for variant in netlists:
            for corner in corners:
                label = variant_label(variant, corner.name)
                folder = run_dir / label
                log = results[f"{label}/{main_case}"][0]
                report = core_tran_post.report(case_figures(folder / main_case, main_freq),
                                               case_figures(folder / low_case, low_freq))
                (folder / "figures.txt").write_text("\n".join([report] + op_lines(log, corner)) + "\n")
                print(f"\n{label}\n{report}")
                for line in comparison(log, corner):
                    print(line)
    except (BenchError, spice.SpiceError, core_tran_post.PostError, variants.VariantError) as error:
        print(f"run_core_tran: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
