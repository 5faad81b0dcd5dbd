import argparse
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import cg_model
import run_core_tran as bench
from ilmos import design, sizing, spice

REPO = bench.REPO
OUT = REPO / "build" / "crossings"
TABLES = REPO / "build" / "tables"
JOBS = 4
RUNNERS = (("tran", "run_core_tran.py"), ("iip3", "run_core_iip3.py"))
SLOPE = "im3_slope"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    row: str            # row of the limits file
    bench: str          # figures folder under the study's output
    name: str           # line of that bench's figures file
    label: str
    unit: str
    digits: int

    def text(self, value):
        return f"{value:.{self.digits}f}"


FIGURES = (
    Figure("cg_db", "tran", "cg_db", "gain", "dB", 2),
    Figure("cg_drop_db", "tran", "cg_drop_db", "drop", "dB", 2),
    Figure("core_current_ma", "tran", "core_current_ma", "current", "mA", 3),
    Figure("iip3_dbm", "iip3", "iip3_dbm", "IIP3", "dBm", 2),
)


# CROSSINGS AND LIMITS

def crossing_names(path):
    return [corner.name for corner in bench.limits_corners(path)]


def limit_rows(limits_path, crossings_path):
    try:
        spec = sizing.read_limits(limits_path, crossings=crossings_path)
    except sizing.SizingError as error:
        raise StudyError(str(error)) from None
    missing = [figure.row for figure in FIGURES if figure.row not in spec.rows]
    if missing:
        raise StudyError(f"{limits_path} has no row {', '.join(missing)}")
    return spec, {figure.row: spec.rows[figure.row] for figure in FIGURES}


# PREDICTIONS

def prediction(point):
    """The sizing's figures for the schematic form, in the order of FIGURES."""
    return {"cg_db": point.cg_schematic_db,
            "cg_drop_db": point.cg_schematic_low_db - point.cg_schematic_db,
            "core_current_ma": point.i_b_ma * point.duty,
            "iip3_dbm": point.iip3_dbm}


def predictions(spec, sizes, tables, run_folder, names):
    try:
        candidate, law, _ = sizing.read_sizing(sizes)
        model = sizing.load_model(spec, tables, run_folder)
        points, problems = model.crossings(model.evaluate(candidate, law))
    except (sizing.SizingError, spice.SpiceError, *sizing.UNUSABLE, OSError) as error:
        raise StudyError(f"model: {error}") from None
    if problems:
        raise StudyError("; ".join(f"the model cannot place {name}: {problem}" for name, problem in problems.items()))
    missing = [name for name in names if name not in points]
    if missing:
        raise StudyError(f"the model gives no point for {', '.join(missing)}")
    return {name: prediction(points[name]) for name in names}


# RUNS

def run_benches(names, out, jobs, sizes, limits_path, crossings_path):
    """Both runners over every crossing, one after the other, so that no more than jobs
    ngspice runs are alive at once."""
    for bench_name, script in RUNNERS:
        command = [sys.executable, str(REPO / "benches" / script), "--jobs", str(jobs), "--sizes", str(sizes),
                   "--limits", str(limits_path), "--crossings", str(crossings_path)]
        command += [option for name in names for option in ("--corner", name)]
        environment = dict(os.environ, RUN_DIR=str(Path(out) / bench_name))
        if subprocess.run(command, env=environment, cwd=REPO).returncode != 0:
            raise StudyError(f"{script} failed, see its messages above")


# FIGURES FILES

def read_figures(path, needed):
    try:
        return cg_model.read_figures(path, needed)
    except cg_model.ModelError as error:
        raise StudyError(str(error)) from None


def simulated(out, names):
    """Every crossing's figures from the runners' figures files."""
    needed = {}
    for figure in FIGURES:
        needed.setdefault(figure.bench, []).append(figure.name)
    needed["iip3"].append(SLOPE)
    results = {}
    for name in names:
        results[name] = {}
        for bench_name, figures in needed.items():
            results[name] |= read_figures(Path(out) / bench_name / name / "figures.txt", figures)
    return results


# JUDGEMENT

def past_limits(figures, rows):
    """The rows whose limit the figures miss, in the order of FIGURES."""
    return [figure.row for figure in FIGURES if rows[figure.row].slack(figures[figure.name]) < 0]


def worst(results, rows):
    """The crossing that lies least inside each row's limit; the first listed wins a tie."""
    return {figure.row: min(results, key=lambda name: rows[figure.row].slack(results[name][figure.name]))
            for figure in FIGURES}


def limit_text(row):
    return f"{row.sense} {row.bound:g}"


def table_text(results, predicted, rows, sizes=design.DEFAULT):
    header = ["crossing"]
    for figure in FIGURES:
        header += [f"{figure.label} ({figure.unit})", "model"]
    header += ["IM3 slope", "past limit"]

    limits_line = ["limit"]
    for figure in FIGURES:
        limits_line += [limit_text(rows[figure.row]), ""]
    lines = [limits_line + ["", ""]]
    for name, figures in results.items():
        cells = [name]
        for figure in FIGURES:
            cells += [figure.text(figures[figure.name]), figure.text(predicted[name][figure.row])]
        missed = past_limits(figures, rows)
        cells += [f"{figures[SLOPE]:.2f}", ", ".join(missed) if missed else "none"]
        lines.append(cells)

    worst_crossings = worst(results, rows)
    summary = ", ".join(f"{figure.label} {worst_crossings[figure.row]} "
                        f"({figure.text(results[worst_crossings[figure.row]][figure.name])} {figure.unit})"
                        for figure in FIGURES)
    text = [f"Crossings of swgm_core from make crossings, schematic netlist at the bias of {bench.shown_path(sizes)}. "
            "Each simulated figure stands beside the sizing's prediction for the schematic form.", ""]
    text += sizing.table(header, lines)
    text += [f"worst: {summary}"]
    return "\n".join(text) + "\n"


def study(out, names, predicted, rows, sizes=design.DEFAULT):
    """The table of the runs in out, written beside them."""
    text = table_text(simulated(out, names), predicted, rows, sizes)
    (Path(out) / "table.txt").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="swgm_core schematic benches at every crossing of the corners.")
    parser.add_argument("--crossings", type=Path, default=bench.CROSSINGS)
    parser.add_argument("--sizes", type=Path, default=design.DEFAULT)
    parser.add_argument("--limits", type=Path, default=bench.LIMITS)
    parser.add_argument("--tables", type=Path, default=TABLES)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if args.jobs < 1:
            raise StudyError(f"--jobs {args.jobs} is not a positive count")
        names = crossing_names(args.crossings)
        spec, rows = limit_rows(args.limits, args.crossings)

        # The model's rppd runs go to a folder of their own, because ilmos size can be
        # running beside the study in build/size.
        predicted = predictions(spec, args.sizes, args.tables, args.out / "size", names)
        run_benches(names, args.out, args.jobs, args.sizes, args.limits, args.crossings)
        text = study(args.out, names, predicted, rows, args.sizes)
    except (StudyError, bench.BenchError) as error:
        print(f"crossing_study: {error}", file=sys.stderr)
        return 1
    print(f"\n{text}wall_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
