import argparse
import cmath
import math
import re
import shutil
import sys
from pathlib import Path

from cg_model import ModelError, deck_parameters, include_sections, table_temperature
from core_tran_post import PostError, printed_figures
from run_core_tran import INCLUDE, SCHEMATIC, SUBCKT_LINE, BenchError, corner_include, load_corner, read_netlist

from ilmos import design, diffusion, equations, spice, wiring
from ilmos.equations import Device, EquationError
from ilmos.tables.lookup import OutsideGrid, Tables
from ilmos.tables.sweep import TableError

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "benches" / "core_ac.sp"
EXTRACTED = REPO / "build" / "extracted" / "swgm_core.spice"
OPERATING_POINT = ("op_v_xa", "op_v_xb", "op_v_ifp", "op_v_ifn", "op_i_b_ma")
RESPONSES = tuple(f"ac_{node}_from_{drive}_{part}" for drive in ("xa", "xb") for node in ("xa", "xb")
                  for part in ("re", "im"))
CORNER = "tt"
INCLUDE_LINE = re.compile(rf"^\.include\s+{re.escape(INCLUDE)}\s*$", re.IGNORECASE | re.MULTILINE)
BIAS_MATCH = 1e-6           # V, .ac bias against the transient's
TOLERANCE = 0.05            # measured C of XA in antiphase against the library's C_P


class AcError(RuntimeError):
    pass


# NETLIST AND RUN

def probe_netlist(path):
    """The core netlist with XA and XB added to its ports."""
    try:
        text = read_netlist(path)
    except BenchError as error:
        raise AcError(str(error)) from None
    return SUBCKT_LINE.sub(lambda match: match.group(0).rstrip() + " XA XB", text, count=1)


def figures(log):
    """Every op_ and ac_ figure the deck prints, each once and finite."""
    try:
        found = printed_figures(log, ("op", "ac"))
    except PostError as error:
        raise AcError(str(error)) from None
    for name, value in found.items():
        if not math.isfinite(value):
            raise AcError(f"{name} = {value} is not finite")
    missing = [name for name in OPERATING_POINT + RESPONSES + ("ac_frequency",) if name not in found]
    if missing:
        raise AcError(f"the run printed no {', '.join(missing)}")
    return found


def run(netlist, folder, include):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "core_netlist.spice").write_text(probe_netlist(netlist))
    (folder / INCLUDE).write_text(include)
    return figures(spice.run(DECK.read_text(), folder, "core_ac"))


# TAIL-NODE ADMITTANCE

def capacitances(found):
    """C of XA with XB at AC ground and in antiphase, and the XA to XB coupling, in F.

    The two runs give the impedance matrix of (XA, XB), whose inverse is the admittance
    matrix."""
    def response(node, drive):
        return complex(found[f"ac_{node}_from_{drive}_re"], found[f"ac_{node}_from_{drive}_im"])

    z_aa, z_ab = response("xa", "xa"), response("xa", "xb")
    z_ba, z_bb = response("xb", "xa"), response("xb", "xb")
    determinant = z_aa * z_bb - z_ab * z_ba
    if determinant == 0 or not cmath.isfinite(determinant):
        raise AcError("the impedance matrix of XA and XB is singular")
    y_aa, y_ab = z_bb / determinant, -z_ab / determinant
    omega = 2 * math.pi * found["ac_frequency"]
    if not omega > 0:
        raise AcError(f"probe frequency {found['ac_frequency']} Hz is not positive")
    return {"ground": y_aa.imag / omega, "coupling": -y_ab.imag / omega,
            "antiphase": (y_aa - y_ab).imag / omega}


# LIBRARY C_P AT THE SAME POINT

def library_c_p(found, bench, sizes, tables, form, wiring_f, process, temperature):
    v_xa = found["op_v_xa"]
    pair = Device(w_um=sizes.pair.w_um, l_um=sizes.pair.l_um, v_gs=v_xa - bench["vb"],
                  v_ds=v_xa - found["op_v_ifp"], v_sb=bench["vdd"] - v_xa)
    tail = Device(w_um=sizes.tail.w_um, l_um=sizes.tail.l_um, v_gs=bench["vdd"] - bench["vlol"],
                  v_ds=bench["vdd"] - v_xa, v_sb=0.0)
    junctions = diffusion.core_junctions(sizes, diffusion.kit_widths())
    return equations.tail_capacitance(
        equations.device_at(tables, process, temperature, pair),
        equations.device_at(tables, process, temperature, tail), pair.w_um, tail.w_um,
        junctions["pair"]["source"], junctions["tail"]["drain"], wiring_f, form)


# BIAS AGAINST THE TRANSIENT'S

def transient_corner(sizes=design.DEFAULT):
    try:
        return load_corner(CORNER, sizes)
    except BenchError as error:
        raise AcError(str(error)) from None


def bench_bias(sizes, include, deck=DECK):
    """The levels that the .ac run took from its corner include, which must be the
    transient's at tt: the same kit sections, temperature and levels."""
    corner = transient_corner(sizes)
    transient = corner.parameters()
    text = Path(deck).read_text()
    if not INCLUDE_LINE.search(text):
        raise AcError(f"{deck} does not include {INCLUDE}")
    own = [name for name in transient if name in deck_parameters(text, ())]
    if own:
        raise AcError(f"{deck} sets {', '.join(own)} itself, which the transient takes from [bias.{CORNER}]")

    include = Path(include)
    if not include.is_file():
        raise AcError(f"{include} not found")
    written = include.read_text()
    try:
        sections = include_sections(written, include)
    except ModelError as error:
        raise AcError(str(error)) from None
    try:
        levels = deck_parameters(written, tuple(transient))
    except ModelError as error:
        raise AcError(f"{include}: {error}") from None
    expected = {"process": corner.process, "res": corner.res, "temp": corner.temp}
    other = [f"{name} {sections[name]} against {value}" for name, value in expected.items() if sections[name] != value]
    other += [f"{name} {levels[name]:g} V against {transient[name]:g} V" for name in transient
              if not abs(levels[name] - transient[name]) <= BIAS_MATCH]
    if other:
        raise AcError(f"the .ac bench's corner differs from the transient's at {CORNER}: {', '.join(other)}")
    return {name: levels[name] for name in transient}


def compare(netlist, folder, tables, sizes_path, form, allowance=None):
    sizes = design.load_sizes(sizes_path)
    corner = transient_corner(sizes_path)
    found = run(netlist, folder, corner_include(corner))
    bench = bench_bias(sizes_path, Path(folder) / INCLUDE)
    measured = capacitances(found)
    wiring_f = allowance.at(wiring.tail_node_width(sizes)) if allowance else 0.0
    model = library_c_p(found, bench, sizes, tables, form, wiring_f, corner.process,
                        table_temperature(corner.temp))
    return {
        "c_xa_antiphase_ff": measured["antiphase"] * 1e15,
        "c_xa_ground_ff": measured["ground"] * 1e15,
        "c_xa_xb_ff": measured["coupling"] * 1e15,
        "c_p_model_ff": model * 1e15,
        "wiring_ff": wiring_f * 1e15,
        "c_p_error": measured["antiphase"] / model - 1,
        "op_v_xa": found["op_v_xa"],
        "op_v_ifp": found["op_v_ifp"],
        "op_i_b_ma": found["op_i_b_ma"],
    }


def judge(result, tolerance=TOLERANCE):
    error = result["c_p_error"]
    if not (math.isfinite(error) and abs(error) <= tolerance):
        raise AcError(f"C of XA {result['c_xa_antiphase_ff']:.1f} fF is {error:+.1%} from the "
                      f"library's C_P of {result['c_p_model_ff']:.1f} fF, past {tolerance:.0%}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tail-node capacitance of swgm_core by .ac, "
                                                 "against the library's C_P.")
    parser.add_argument("--netlist", type=Path, default=SCHEMATIC)
    parser.add_argument("--form", choices=equations.FORMS, default="schematic")
    parser.add_argument("--run-dir", type=Path, default=REPO / "build" / "core_ac")
    parser.add_argument("--wiring", type=Path, default=REPO / "design" / "wiring_allowance.toml")
    parser.add_argument("--tables", type=Path, default=REPO / "build" / "tables")
    parser.add_argument("--sizes", type=Path, default=design.DEFAULT)
    args = parser.parse_args(argv)
    try:
        allowance = wiring.load(args.wiring, args.netlist) if args.form == "extracted" else None
        result = compare(args.netlist, args.run_dir / args.form, Tables(args.tables), args.sizes,
                         args.form, allowance)
        for name, value in result.items():
            print(f"{name} = {value:.4f}" if name == "c_p_error" else f"{name} = {round(value, 3) + 0.0:.3f}")
        judge(result)
    except (AcError, ModelError, EquationError, spice.SpiceError, TableError, OutsideGrid,
            diffusion.DiffusionError, wiring.WiringError, ValueError, OSError) as error:
        print(f"core_ac: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
