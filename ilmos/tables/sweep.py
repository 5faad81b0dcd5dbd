import argparse
import json
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ilmos import diffusion, spice

# GRID
FINGER_W_UM = 5.0           # one finger, ng = 1, as Magic's extraction writes each device
DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
TEMPERATURES = (-40, 27, 125)
L_UM = (0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0)
V_SB = (0.0, 0.15, 0.3, 0.45, 0.6)
CORNER_FILE = "cornerMOSlv.lib"
KEYS = ("l_um", "v_sb", "v_ds", "v_gs")


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    @property
    def values(self):
        count = int(round((self.stop - self.start) / self.step)) + 1
        return np.round(self.start + self.step * np.arange(count), 6)


V_GS = Sweep(0.0, 1.32, 0.01)
V_DS = Sweep(0.1, 1.2, 0.1)

# operating-point vectors of the PSP instance, as the model names them
OPVARS = ("gm", "gmb", "gds", "vth", "vdss", "cgg", "cgs", "cgd", "cgb", "cdb", "csb",
          "cdd", "css", "cdg", "cgsol", "cgdol", "cjs", "cjd", "lp_cgbov")

# COLUMNS, per um of drawn width where a quantity scales with it
UNITS = {
    "l_um": "um", "v_sb": "V", "v_ds": "V", "v_gs": "V",
    "id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um", "vth": "V", "vdsat": "V",
    "cgg_intr": "F/um", "cgs_intr": "F/um", "cgd_intr": "F/um", "cgb_intr": "F/um",
    "cdb_intr": "F/um", "csb_intr": "F/um", "cdd_intr": "F/um", "css_intr": "F/um",
    "cdg_intr": "F/um",     # transcapacitance, drain charge against the gate
    "cgs_ovl": "F/um", "cgd_ovl": "F/um", "cgb_ovl": "F/um",
    "cdb_junc": "F/um", "csb_junc": "F/um",
    "cdb_junc_area": "F/um2", "cdb_junc_sti": "F/um", "cdb_junc_gate": "F/um",
    "csb_junc_area": "F/um2", "csb_junc_sti": "F/um", "csb_junc_gate": "F/um",
    "cgg_total": "F/um", "cgs_total": "F/um", "cgd_total": "F/um", "cgb_total": "F/um",
    "cdb_total": "F/um", "csb_total": "F/um", "cdd_total": "F/um", "css_total": "F/um",
    "gm_id": "1/V", "gm_gds": "1", "ft": "Hz",
}
# POST-LAYOUT FORM
# Magic's extracted netlist sets pre_layout=0 on every device. The kit then shortens its
# overlap length and its charge length, because it leaves the gate fringe to the
# extraction, so an extracted finger has less gate, source and drain capacitance. A second
# finger in that form beside each swept finger gives these columns. Its DC is the same.
POST = {"cgg": "cgg_intr_post", "cgs": "cgs_intr_post", "cgd": "cgd_intr_post",
        "cgb": "cgb_intr_post", "cdb": "cdb_intr_post", "csb": "csb_intr_post",
        "cdd": "cdd_intr_post", "css": "css_intr_post", "cdg": "cdg_intr_post", "cgsol": "cgs_ovl_post",
        "cgdol": "cgd_ovl_post", "lp_cgbov": "cgb_ovl_post"}
UNITS |= {column: "F/um" for column in POST.values()}
COLUMNS = tuple(UNITS)

# JUNCTION DEVICES
# Three more fingers at each V_SB split the junction into its bottom-area, isolation-edge
# and gate-edge parts: one with the lone finger's diffusions, one with their area doubled
# and one with their isolation edge doubled. The junction does not depend on L or V_GS,
# so the set at the shortest L serves every row, and frame() refuses a table where a
# swept finger's junction differs from the set's.
JUNCTION_KINDS = ("reference", "area", "sti")
JUNCTION_SIDES = (("cjs", "csb"), ("cjd", "cdb"))   # PSP vector, column prefix
JUNCTION_TOLERANCE = 1e-6   # relative, swept finger against the reference finger
SAVES_PER_LINE = 12


class TableError(RuntimeError):
    pass


def temperature_label(temperature):
    return f"m{-temperature}C" if temperature < 0 else f"{temperature}C"


def table_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature_label(temperature)}.pkl"


def kit_corners(kit=spice.KIT):
    """Process corners of cornerMOSlv.lib, read from the kit (mos_tt gives tt)."""
    path = spice.models_folder(kit) / "models" / CORNER_FILE
    if not path.is_file():
        raise TableError(f"kit {kit!r} has no {CORNER_FILE}")
    sections = re.findall(r"^\s*\.lib\s+mos_(\w+)\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE)
    corners = [name.lower() for name in sections if not name.lower().endswith(("_mismatch", "_stat"))]
    if not corners:
        raise TableError(f"{path}: no mos_ corner sections")
    return tuple(corners)


def check_request(device, corner, temperature, kit=spice.KIT):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    corners = kit_corners(kit)
    if corner not in corners:
        raise TableError(f"unknown corner {corner!r}; {CORNER_FILE} has {', '.join(corners)}")
    if temperature not in TEMPERATURES:
        raise TableError(f"temperature {temperature} C is not on the grid {TEMPERATURES}")


@dataclass(frozen=True)
class Job:
    device: str
    corner: str
    temperature: int
    l_um: tuple = L_UM
    v_sb: tuple = V_SB
    v_ds: Sweep = V_DS
    v_gs: Sweep = V_GS

    @property
    def name(self):
        return table_name(self.device, self.corner, self.temperature)[:-4]

    @property
    def units(self):
        return [(l_um, v_sb) for l_um in self.l_um for v_sb in self.v_sb]

    @property
    def points(self):
        return len(self.v_ds.values) * len(self.v_gs.values)


def lone_finger(kit=spice.KIT):
    """The swept finger's diffusion on each side: the kit's default for ng = 1."""
    return diffusion.lone_finger(FINGER_W_UM, diffusion.kit_widths(kit=kit))


def junction_geometry(kind, lone):
    """AS and PS of one junction device, in um2 and um."""
    if kind == "reference":
        return lone.area_um2, lone.perimeter_um
    if kind == "area":
        return 2 * lone.area_um2, lone.perimeter_um
    if kind == "sti":
        return lone.area_um2, lone.perimeter_um + lone.sti_um
    raise TableError(f"unknown junction device {kind!r}")


def junction_devices(job):
    """Name, bulk node and geometry of each junction device, the bulk of the shortest L's unit."""
    lone = lone_finger()
    devices = []
    for index, (l_um, v_sb) in enumerate(job.units[:len(job.v_sb)]):
        for kind in JUNCTION_KINDS:
            area, perimeter = junction_geometry(kind, lone)
            devices.append({"name": f"j{index}{kind[0]}", "kind": kind, "v_sb": v_sb,
                            "bulk": f"b{index}", "l_um": f"{l_um:g}",
                            "as": f"{area:.6g}", "ps": f"{perimeter:.6g}"})
    return devices


def deck(job):
    polarity = DEVICES[job.device]
    lone = lone_finger()
    units = [{"index": index, "l_um": f"{l_um:g}", "v_sb": f"{v_sb:g}"}
             for index, (l_um, v_sb) in enumerate(job.units)]
    names = vector_names(job)
    saves = [" ".join(names[start:start + SAVES_PER_LINE])
             for start in range(0, len(names), SAVES_PER_LINE)]
    return spice.render(
        "mos_sweep.sp.j2", device=job.device, section=f"mos_{job.corner}",
        temperature=job.temperature, polarity=polarity, units=units, w_um=f"{FINGER_W_UM:g}",
        lone={"as": f"{lone.area_um2:.6g}", "ps": f"{lone.perimeter_um:.6g}"},
        junctions=junction_devices(job), saves=saves, raw=f"{job.name}.raw",
        v_gs={"start": "0", "stop": f"{job.v_gs.stop:g}", "step": f"{job.v_gs.step:g}"},
        v_ds={"start": f"{job.v_ds.start:g}", "stop": f"{job.v_ds.stop:g}",
              "step": f"{job.v_ds.step:g}"},
    )


def vector_names(job):
    names = ["v(g)", "v(d)"]
    for index in range(len(job.units)):
        names.append(f"i(vid{index})")
        names += [f"@n.x{index}.n{job.device}[{name}]" for name in OPVARS]
    for index in range(len(job.units)):
        names += [f"@n.xp{index}.n{job.device}[{name}]" for name in POST]
    for device in junction_devices(job):
        names += [f"@n.x{device['name']}.n{job.device}[{name}]" for name in ("cjs", "cjd")]
    return names


def junction_parts(job, vectors):
    """Bottom-area, isolation-edge and gate-edge parts of both junctions at every sweep point.

    Returned per V_SB as {"csb_junc_area": array, ...} in F/um2 and F/um, with the
    reference finger's own cjs and cjd beside them.
    """
    lone = lone_finger()
    measured = {}
    for device in junction_devices(job):
        for side in ("cjs", "cjd"):
            measured[(device["v_sb"], device["kind"], side)] = vectors[
                f"@n.x{device['name']}.n{job.device}[{side}]"]
    parts, references = {}, {}
    for v_sb in job.v_sb:
        parts[v_sb], references[v_sb] = {}, {}
        for side, prefix in JUNCTION_SIDES:
            reference = measured[(v_sb, "reference", side)]
            area = (measured[(v_sb, "area", side)] - reference) / lone.area_um2
            sti = (measured[(v_sb, "sti", side)] - reference) / lone.sti_um
            gate = (reference - area * lone.area_um2 - sti * lone.sti_um) / lone.gate_um
            parts[v_sb] |= {f"{prefix}_junc_area": area, f"{prefix}_junc_sti": sti,
                            f"{prefix}_junc_gate": gate}
            references[v_sb][side] = reference
    return parts, references


def derive(values):
    """gm/ID, intrinsic gain and f_T from the total gate capacitance."""
    values = dict(values)
    values["gm_id"] = values["gm"] / values["id"]
    values["gm_gds"] = values["gm"] / values["gds"]
    values["ft"] = values["gm"] / (2 * math.pi * values["cgg_total"])
    return values


def frame(job, vectors):
    """Turn the vectors of one sweep into the table, or fail on anything unexpected."""
    polarity = DEVICES[job.device]
    v_gs = job.v_gs.values
    v_ds = job.v_ds.values
    gate = np.tile(v_gs, len(v_ds))
    drain = np.repeat(v_ds, len(v_gs))
    if np.max(np.abs(polarity * vectors["v(g)"] - gate)) > 1e-9:
        raise TableError(f"{job.name}: the gate voltages are not the grid's")
    if np.max(np.abs(polarity * vectors["v(d)"] - drain)) > 1e-9:
        raise TableError(f"{job.name}: the drain voltages are not the grid's")

    junctions, references = junction_parts(job, vectors)
    parts = []
    for index, (l_um, v_sb) in enumerate(job.units):
        op = {name: vectors[f"@n.x{index}.n{job.device}[{name}]"] for name in OPVARS}
        for side, reference in references[v_sb].items():
            if np.max(np.abs(op[side] - reference) - JUNCTION_TOLERANCE * np.abs(reference)) > 0:
                raise TableError(f"{job.name}: {side} at L {l_um} um, V_SB {v_sb} differs from the "
                                 f"junction devices' by more than {JUNCTION_TOLERANCE:g}, so the "
                                 f"junction depends on L or V_GS")
        per_um = {name: value / FINGER_W_UM for name, value in op.items()}
        cgb_ovl = per_um["lp_cgbov"]
        part = {
            "l_um": np.full(job.points, l_um),
            "v_sb": np.full(job.points, v_sb),
            "v_ds": drain,
            "v_gs": gate,
            "id": polarity * vectors[f"i(vid{index})"] / FINGER_W_UM,
            "gm": per_um["gm"], "gds": per_um["gds"], "gmb": per_um["gmb"],
            "vth": op["vth"], "vdsat": op["vdss"],
            "cgg_intr": per_um["cgg"], "cgs_intr": per_um["cgs"], "cgd_intr": per_um["cgd"],
            "cgb_intr": per_um["cgb"], "cdb_intr": per_um["cdb"], "csb_intr": per_um["csb"],
            "cdd_intr": per_um["cdd"], "css_intr": per_um["css"], "cdg_intr": per_um["cdg"],
            "cgs_ovl": per_um["cgsol"], "cgd_ovl": per_um["cgdol"], "cgb_ovl": cgb_ovl,
        }
        part |= {f"{prefix}_junc": per_um[side] for side, prefix in JUNCTION_SIDES}
        part |= junctions[v_sb]
        part |= {column: vectors[f"@n.xp{index}.n{job.device}[{name}]"] / FINGER_W_UM
                 for name, column in POST.items()}
        part["cgg_total"] = part["cgg_intr"] + part["cgs_ovl"] + part["cgd_ovl"] + cgb_ovl
        part["cgs_total"] = part["cgs_intr"] + part["cgs_ovl"]
        part["cgd_total"] = part["cgd_intr"] + part["cgd_ovl"]
        part["cgb_total"] = part["cgb_intr"] + cgb_ovl
        part["cdb_total"] = part["cdb_intr"] + part["cdb_junc"]
        part["csb_total"] = part["csb_intr"] + part["csb_junc"]
        part["cdd_total"] = part["cdd_intr"] + part["cgd_ovl"] + part["cdb_junc"]
        part["css_total"] = part["css_intr"] + part["cgs_ovl"] + part["csb_junc"]
        with np.errstate(divide="ignore", invalid="ignore"):
            part = derive(part)
        parts.append(pd.DataFrame(part, columns=COLUMNS))
    table = pd.concat(parts, ignore_index=True)
    bad = ~np.isfinite(table.to_numpy()).all(axis=1)
    if bad.any():
        row = table[bad].iloc[0]
        raise TableError(f"{job.name}: non-finite value at L {row.l_um} um, V_SB {row.v_sb}, "
                         f"V_DS {row.v_ds}, V_GS {row.v_gs}")
    return table


def write_table(table, path):
    """Write through a temporary file, so that a table is whole or absent."""
    path = Path(path)
    partial = path.with_suffix(".partial")
    table.to_pickle(partial, protocol=5)
    os.replace(partial, path)


def build_one(job, out, runs, kit=spice.KIT):
    folder = Path(runs) / job.name
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(deck(job), folder, job.name, kit=kit)
    raw = folder / f"{job.name}.raw"
    vectors = spice.read_raw(raw, job.points, vector_names(job))
    table = frame(job, vectors)
    raw.unlink()
    path = Path(out) / table_name(job.device, job.corner, job.temperature)
    write_table(table, path)
    return path, len(table)


def index_record(jobs, results, kit=spice.KIT):
    lone = lone_finger(kit)
    models = spice.model_files(kit=kit)
    job = jobs[0]
    return {
        "kit": kit,
        "model_files": models,
        "simulator": spice.simulator_version(),
        "finger_w_um": FINGER_W_UM,
        "ng": 1,
        "lone_finger": {"as_um2": lone.area_um2, "ps_um": lone.perimeter_um},
        "sign": "pMOS voltages and currents are magnitudes (V_SG, V_SD, V_BS, I_SD)",
        "grid": {
            "l_um": list(job.l_um),
            "v_sb": list(job.v_sb),
            "v_ds": {"start": job.v_ds.start, "stop": job.v_ds.stop, "step": job.v_ds.step},
            "v_gs": {"start": job.v_gs.start, "stop": job.v_gs.stop, "step": job.v_gs.step},
        },
        "units": UNITS,
        "tables": [
            {"device": job.device, "corner": job.corner, "temperature": job.temperature,
             "file": path.name, "rows": rows, "sha256": spice.sha256(path)}
            for job, (path, rows) in zip(jobs, results)
        ],
    }


def build(out, devices=None, corners=None, temperatures=None, workers=None, kit=spice.KIT,
          grid=None):
    """Sweep every device, corner and temperature asked for and write the tables and index."""
    spice.kit_folder(kit)
    devices = list(DEVICES) if devices is None else list(devices)
    corners = list(kit_corners(kit)) if corners is None else list(corners)
    temperatures = list(TEMPERATURES) if temperatures is None else list(temperatures)
    jobs = []
    for device in devices:
        for corner in corners:
            for temperature in temperatures:
                check_request(device, corner, temperature, kit)
                jobs.append(Job(device, corner, temperature, **(grid or {})))

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    index = out / "index.json"
    index.unlink(missing_ok=True)
    runs = out / "runs"
    results, failures = spice.run_all(lambda job: build_one(job, out, runs, kit), jobs,
                                      lambda job: job.name, workers or spice.worker_count(),
                                      (spice.SpiceError, TableError))
    if failures:
        raise TableError("table build failed:\n  " + "\n  ".join(failures))

    record = index_record(jobs, results, kit)
    spice.write_text(index, json.dumps(record, indent=1, sort_keys=True) + "\n")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilmos tables",
                                     description="Build the gm/ID and capacitance tables.")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--device", action="append")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--temperature", action="append", type=int)
    parser.add_argument("--workers", type=int)
    parser.add_argument("--kit", default=spice.KIT)
    args = parser.parse_args(argv)
    try:
        record = build(args.out, args.device, args.corner, args.temperature, args.workers,
                       args.kit)
    except (spice.SpiceError, TableError) as exc:
        print(f"ilmos tables: {exc}", file=sys.stderr)
        return 1
    rows = sum(table["rows"] for table in record["tables"])
    print(f"ilmos tables: {len(record['tables'])} tables, {rows} rows, in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
