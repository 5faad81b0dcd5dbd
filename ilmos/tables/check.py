import argparse
import csv
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ilmos import spice
from ilmos.tables import lookup, sweep

POINTS = Path(__file__).resolve().parents[2] / "tests" / "cases" / "table_interpolation_points.csv"
FIELDS = ("device", "corner", "temperature", "l_um", "v_sb", "v_ds", "v_gs")
QUANTITIES = {"id": "I_D", "gm": "g_m", "cgg_total": "C_gg,total"}
OPVARS = ("gm", "cgg", "cgsol", "cgdol", "lp_cgbov")
GRID_CLEARANCE = 1e-6       # V or um; closer than this a point counts as on a grid line

# The bound on |table / direct - 1| is 1.5 times the worst error at the committed points,
# rounded up to the next 0.1 %. Those worst errors were I_D -0.99 %, g_m -1.09 % and
# C_gg +0.41 %, all at the nMOS ff 125 C point in weak inversion at V_DS 0.15 V. The
# margin leaves room for small shifts of ngspice, the models or scipy between builds.
BOUNDS = {"id": 0.015, "gm": 0.017, "cgg_total": 0.007}


@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    temperature: int
    l_um: float
    v_sb: float
    v_ds: float
    v_gs: float

    @property
    def group(self):
        return self.device, self.corner, self.temperature

    def label(self):
        return (f"{self.device} {self.corner} {self.temperature} C, L {self.l_um:g} um, "
                f"V_SB {self.v_sb:g} V, V_DS {self.v_ds:g} V, V_GS {self.v_gs:g} V")


# POINTS FILE

def parse_point(row, where, corners):
    if None in row or any(value is None for value in row.values()):
        raise sweep.TableError(f"{where}: the field count differs from the header")
    values = {}
    for field in FIELDS:
        text = row[field].strip()
        try:
            if field in ("device", "corner"):
                value = text
            elif field == "temperature":
                value = int(text)
            else:
                value = float(text)
        except ValueError:
            raise sweep.TableError(f"{where}: {field} {text!r} is not a number") from None
        if isinstance(value, float) and not math.isfinite(value):
            raise sweep.TableError(f"{where}: {field} {text!r} is not finite")
        values[field] = value
    if values["device"] not in sweep.DEVICES:
        raise sweep.TableError(f"{where}: unknown device {values['device']!r}; the tables hold "
                               f"{', '.join(sweep.DEVICES)}")
    if values["corner"] not in corners:
        raise sweep.TableError(f"{where}: unknown corner {values['corner']!r}; "
                               f"{sweep.CORNER_FILE} has {', '.join(corners)}")
    if values["temperature"] not in sweep.TEMPERATURES:
        raise sweep.TableError(f"{where}: temperature {values['temperature']} C is not one of "
                               f"{sweep.TEMPERATURES}")
    return Point(**values)


def read_points(path, kit=spice.KIT):
    path = Path(path)
    if not path.is_file():
        raise sweep.TableError(f"points file missing: {path}")
    corners = sweep.kit_corners(kit)
    points = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [field for field in FIELDS if field not in header]
        if missing:
            raise sweep.TableError(f"{path}: no column {', '.join(missing)} in the header")
        for row in reader:
            points.append(parse_point(row, f"{path} line {reader.line_num}", corners))
    if not points:
        raise sweep.TableError(f"{path}: no points")
    return points


def check_off_grid(point, grid):
    axes = {
        "l_um": np.asarray(grid["l_um"], dtype=float),
        "v_sb": np.asarray(grid["v_sb"], dtype=float),
        "v_ds": sweep.Sweep(**grid["v_ds"]).values,
        "v_gs": sweep.Sweep(**grid["v_gs"]).values,
    }
    for name, values in axes.items():
        if np.min(np.abs(values - getattr(point, name))) < GRID_CLEARANCE:
            raise sweep.TableError(f"{point.label()}: {name} lies on a grid line, "
                                   f"so the point does not test the interpolation")


# DIRECT OPERATING POINTS

def deck(device, corner, temperature, points, raw):
    units = [{"index": index, "l_um": f"{point.l_um:.10g}", "v_sb": f"{point.v_sb:.10g}",
              "v_ds": f"{point.v_ds:.10g}", "v_gs": f"{point.v_gs:.10g}"}
             for index, point in enumerate(points)]
    return spice.render(
        "mos_op.sp.j2", device=device, section=f"mos_{corner}", temperature=temperature,
        polarity=sweep.DEVICES[device], units=units, w_um=f"{sweep.FINGER_W_UM:g}",
        saves=vector_names(device, len(points)), raw=raw,
    )


def vector_names(device, count):
    names = []
    for index in range(count):
        names.append(f"i(vid{index})")
        names += [f"@n.x{index}.n{device}[{name}]" for name in OPVARS]
    return names


def simulate(device, corner, temperature, points, runs, kit=spice.KIT):
    """Direct I_D, g_m and total C_gg of one finger per point, in A, S and F."""
    name = sweep.table_name(device, corner, temperature)[:-4]
    folder = Path(runs) / name
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(deck(device, corner, temperature, points, f"{name}.raw"), folder, name, kit=kit)
    vectors = spice.read_raw(folder / f"{name}.raw", 1, vector_names(device, len(points)))
    polarity = sweep.DEVICES[device]
    results = []
    for index in range(len(points)):
        op = {key: float(vectors[f"@n.x{index}.n{device}[{key}]"][0]) for key in OPVARS}
        results.append({
            "id": polarity * float(vectors[f"i(vid{index})"][0]),
            "gm": op["gm"],
            "cgg_total": op["cgg"] + op["cgsol"] + op["cgdol"] + op["lp_cgbov"],
        })
    return results


# COMPARISON

def compare(points, tables, runs, kit=spice.KIT, workers=None):
    """Table against direct values at every point, with the relative error table / direct - 1."""
    if not points:
        raise sweep.TableError("no points to check")
    for point in points:
        check_off_grid(point, tables.grid)
    interpolated = [tables.at(point.device, point.corner, point.temperature, l_um=point.l_um,
                              v_ds=point.v_ds, v_sb=point.v_sb, v_gs=point.v_gs)
                    for point in points]

    groups = {}
    for index, point in enumerate(points):
        groups.setdefault(point.group, []).append(index)
    direct = [None] * len(points)
    members = list(groups.items())
    results, failures = spice.run_all(
        lambda item: simulate(*item[0], [points[index] for index in item[1]], runs, kit), members,
        lambda item: " ".join(str(key) for key in item[0]), workers or spice.worker_count(),
        spice.SpiceError)
    if failures:
        raise sweep.TableError("interpolation check failed:\n  " + "\n  ".join(failures))
    for (_, indices), values in zip(members, results):
        for index, value in zip(indices, values):
            direct[index] = value

    rows = []
    for point, simulated, table in zip(points, direct, interpolated):
        row = {field: getattr(point, field) for field in FIELDS}
        for quantity in QUANTITIES:
            value = table[quantity] * sweep.FINGER_W_UM
            with np.errstate(divide="ignore", invalid="ignore"):
                error = np.float64(value) / simulated[quantity] - 1
            if not math.isfinite(error):
                raise sweep.TableError(f"{point.label()}: relative error of {quantity} is not "
                                       f"finite (direct {simulated[quantity]:g}, table {value:g})")
            row[f"{quantity}_direct"] = simulated[quantity]
            row[f"{quantity}_table"] = value
            row[f"{quantity}_error"] = float(error)
        rows.append(row)
    return pd.DataFrame(rows)


def worst(results):
    """The largest relative error of each quantity, with the row where it occurs."""
    found = {}
    for quantity in QUANTITIES:
        # a non-finite error counts as the worst, to avoid hiding it behind a finite one
        errors = pd.to_numeric(results[f"{quantity}_error"], errors="coerce").abs()
        row = results.loc[errors.where(np.isfinite(errors), np.inf).idxmax()]
        found[quantity] = (float(pd.to_numeric(row[f"{quantity}_error"], errors="coerce")),
                           point_of(row))
    return found


def point_of(row):
    return Point(**{field: row[field] for field in FIELDS})


# BOUNDS

@dataclass(frozen=True)
class Failure:
    quantity: str | None
    error: float
    point: Point | None
    reason: str


def judge(results, bounds=BOUNDS):
    """Every error past its bound or not finite; a frame that cannot be judged fails as a whole."""
    if not isinstance(results, pd.DataFrame):
        return [Failure(None, math.nan, None, "the results are not a table")]
    missing = [field for field in FIELDS if field not in results.columns]
    if missing:
        return [Failure(None, math.nan, None, f"no column {', '.join(missing)} in the results")]
    if results.empty:
        return [Failure(None, math.nan, None, "no rows in the results")]
    for field in FIELDS[2:]:
        if not np.all(np.isfinite(pd.to_numeric(results[field], errors="coerce"))):
            return [Failure(None, math.nan, None, f"column {field} of the results holds a value "
                                                  f"that is not a finite number")]

    failures = []
    for quantity, name in QUANTITIES.items():
        column = f"{quantity}_error"
        bound = bounds.get(quantity)
        if column not in results.columns:
            failures.append(Failure(quantity, math.nan, None, f"no column {column} in the results"))
            continue
        if not isinstance(bound, (int, float)) or not math.isfinite(bound) or bound <= 0:
            failures.append(Failure(quantity, math.nan, None, f"no usable bound for {name}"))
            continue
        errors = pd.to_numeric(results[column], errors="coerce").to_numpy(dtype=float)
        for position, error in enumerate(errors):
            row = results.iloc[position]
            point = point_of(row)
            if not math.isfinite(error):
                failures.append(Failure(quantity, float(error), point,
                                        f"{name} error {row[column]!r} is not a finite number "
                                        f"at {point.label()}"))
            elif abs(error) > bound:
                failures.append(Failure(quantity, float(error), point,
                                        f"{name} error {error:+.2e} is past the bound "
                                        f"{bound:.1e} at {point.label()}"))
    return failures


# REPORT

def write_report(results, path, tables_folder, points_file, failures=None):
    heading = (f"{'device':<14}{'corner':<8}{'T (C)':>6}{'L (um)':>8}{'V_SB':>7}{'V_DS':>7}"
               f"{'V_GS':>8}{'I_D (A)':>11}{'I_D err':>11}{'g_m err':>11}{'C_gg err':>11}")
    lines = [
        "Interpolation check of the gm/ID tables",
        "",
        f"Tables: {tables_folder}",
        f"Points: {points_file}",
        f"Every point is one {sweep.FINGER_W_UM:g} um finger (ng = 1) in an ngspice operating "
        f"point. The error is table / direct - 1.",
        "C_gg is the total gate capacitance, cgg + cgsol + cgdol + lp_cgbov.",
        "",
        heading,
    ]
    for _, row in results.iterrows():
        lines.append(
            f"{row.device:<14}{row.corner:<8}{row.temperature:>6d}{row.l_um:>8.3g}"
            f"{row.v_sb:>7.3g}{row.v_ds:>7.3g}{row.v_gs:>8.4g}{row.id_direct:>11.3e}"
            f"{row.id_error:>+11.2e}{row.gm_error:>+11.2e}{row.cgg_total_error:>+11.2e}")
    lines += ["", "Worst relative error"]
    for quantity, (error, point) in worst(results).items():
        lines.append(f"{QUANTITIES[quantity]:<12}{error:>+10.2e}  at {point.label()}")

    failures = judge(results) if failures is None else failures
    lines += ["", "Bound on the relative error, either sign"]
    for quantity, name in QUANTITIES.items():
        lines.append(f"{name:<12}{100 * BOUNDS[quantity]:>6.1f} %")
    lines.append("")
    if failures:
        lines.append(f"Verdict: FAIL, {len(failures)} failures")
        lines += [f"  {failure.reason}" for failure in failures]
    else:
        lines.append("Verdict: pass, every error is inside its bound")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ilmos tables-check",
        description="Check the table interpolation against direct operating points off the grid.")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--points", default=str(POINTS))
    parser.add_argument("--out", default="build/tables/interpolation.txt")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        tables = lookup.Tables(args.tables)
        points = read_points(args.points)
        results = compare(points, tables, out.with_name(f"{out.stem}_runs"))
        failures = judge(results)
        path = write_report(results, out, args.tables, args.points, failures)
    except (spice.SpiceError, sweep.TableError, lookup.OutsideGrid) as exc:
        print(f"ilmos tables-check: {exc}", file=sys.stderr)
        return 1
    for quantity, (error, point) in worst(results).items():
        print(f"ilmos tables-check: worst {QUANTITIES[quantity]} error {error:+.2e} "
              f"at {point.label()}")
    for failure in failures:
        print(f"ilmos tables-check: {failure.reason}", file=sys.stderr)
    if failures:
        print(f"ilmos tables-check: {len(failures)} failures of the bounds, {path}",
              file=sys.stderr)
        return 1
    print(f"ilmos tables-check: {len(results)} points inside the bounds, {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
