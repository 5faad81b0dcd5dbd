import argparse
import math
import re
import sys
from pathlib import Path

from core_tran_post import PostError, operating_point
from run_core_tran import INCLUDE, LIMITS, BenchError, limits_corners

from ilmos import design, diffusion, equations, wiring
from ilmos.equations import Device, EquationError
from ilmos.tables.lookup import OutsideGrid, Tables
from ilmos.tables.sweep import TableError

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "benches" / "core_tran.sp"
NEEDED = ("op_v_xa", "op_v_sd1", "op_vgs1", "op_v_sd3", "op_v_ifp", "op_id1_ma", "op_gm1_ms",
          "op_id7_ma", "op_gds7_ms")
SIMULATED = ("cg_db", "cg_low_db", "cg_drop_db")
LEVELS = ("vdd", "vb", "vlol", "vbleed", "tedge")
CORNER, PROCESS, TEMPERATURE = "tt", "tt", 27
MAIN_CASE = "lo_1g"
F_LO, F_LO_LOW = 1e9, 0.5e9
GM_AGREEMENT = 0.02         # tables against the bench's own g_m1
LEVEL_MATCH = 1e-6          # V, extracted run's levels against the schematic run's
PROOF_GAP_DB = 1.5          # the proof's bound on the gain model against ngspice
PARAM = re.compile(r"(\w+)=([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)(?=\s|$)", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class ModelError(ValueError):
    pass


# BENCH DECK AND CORNER INCLUDE

def deck_parameters(text, needed=("vdd", "vlol", "tedge")):
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, number, suffix in PARAM.findall(line):
                values[name.lower()] = float(number) * SCALE[suffix.lower()]
    missing = [name for name in needed if name not in values]
    if missing:
        raise ModelError(f"bench deck lacks .param {', '.join(missing)}")
    return values


def include_sections(text, where):
    """The kit sections and temperature of a corner include, each set exactly once."""
    sections = {}
    for library, section in LIB_LINE.findall(text):
        if library.lower() in sections:
            raise ModelError(f"{where}: {library} is loaded twice")
        sections[library.lower()] = section.lower()
    for library, prefix in (("cornermoslv.lib", "mos_"), ("cornerres.lib", "res_")):
        if not sections.get(library, "").startswith(prefix):
            raise ModelError(f"{where}: no {prefix}<section> of {library}")
    temperatures = TEMP_LINE.findall(text)
    if len(temperatures) != 1:
        raise ModelError(f"{where}: {len(temperatures)} .temp lines where one was expected")
    try:
        temperature = float(temperatures[0])
    except ValueError:
        raise ModelError(f"{where}: unparsed .temp {temperatures[0]}") from None
    if not math.isfinite(temperature):
        raise ModelError(f"{where}: .temp {temperatures[0]} is not finite")
    return {"process": sections["cornermoslv.lib"][len("mos_"):],
            "res": sections["cornerres.lib"][len("res_"):], "temp": temperature}


def table_temperature(temperature):
    """The tables hold whole degrees and are never interpolated in temperature."""
    if not float(temperature).is_integer():
        raise ModelError(f"temperature {temperature} C is not a whole degree of the tables")
    return int(temperature)


def limits_corner(name, limits=LIMITS):
    try:
        corners = {corner.name: corner for corner in limits_corners(limits)}
    except BenchError as error:
        raise ModelError(str(error)) from None
    if name not in corners:
        raise ModelError(f"corner {name!r} is not in {limits} ({', '.join(corners)})")
    return corners[name]


def bench_point(folder, corner, limits=LIMITS, deck=DECK):
    """Process, temperature and levels of one corner's run of the transient bench,
    from the deck and the corner.spice beside its log."""
    include = Path(folder) / MAIN_CASE / INCLUDE
    if not include.is_file():
        raise ModelError(f"{include} not found (run make tran first)")
    text = include.read_text()
    found = include_sections(text, include)
    expected = limits_corner(corner, limits)
    if (found["process"], found["temp"]) != (expected.process, expected.temperature):
        raise ModelError(f"{include} sets mos_{found['process']} at {found['temp']:g} C, and corner "
                         f"{corner} of {limits} is mos_{expected.process} at {expected.temperature:g} C")
    try:
        levels = deck_parameters(Path(deck).read_text() + "\n" + text, LEVELS)
    except ModelError as error:
        raise ModelError(f"{include}: {error}") from None
    return {"process": found["process"], "temperature": table_temperature(found["temp"]), "levels": levels}


def same_levels(first, second, where, match=LEVEL_MATCH):
    differing = [name for name in LEVELS if not abs(first[name] - second[name]) <= match]
    if differing:
        raise ModelError(f"{where}: levels of {', '.join(differing)} differ from the schematic run's")


def read_figures(path, needed=SIMULATED):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} not found")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, separator, value = line.partition(" = ")
        if not separator or not name.strip() or name in figures:
            raise ModelError(f"{path}:{number}: unparsed or repeated line: {line}")
        figures[name] = value
    values = {}
    for name in needed:
        if name not in figures:
            raise ModelError(f"{path}: no {name}")
        try:
            values[name] = float(figures[name])
        except ValueError:
            raise ModelError(f"{path}: {name} = {figures[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{path}: {name} is not finite")
    return values


# MODEL

def devices(op, bench, sizes):
    vdd = bench["vdd"]
    pair = Device(w_um=sizes.pair.w_um, l_um=sizes.pair.l_um, v_gs=op["op_vgs1"], v_ds=op["op_v_sd1"],
                  v_sb=vdd - op["op_v_xa"])
    tail = Device(w_um=sizes.tail.w_um, l_um=sizes.tail.l_um, v_gs=vdd - bench["vlol"], v_ds=op["op_v_sd3"],
                  v_sb=0.0)
    return pair, tail


def load_resistance(op):
    """R_L from the IF level and the current left to it once the bleed M7 has taken its own."""
    i_load = (op["op_id1_ma"] - op["op_id7_ma"]) * 1e-3
    if not i_load > 0:
        raise ModelError(f"the bleed takes {op['op_id7_ma']:.4g} mA of the pair's {op['op_id1_ma']:.4g} mA, "
                         f"which leaves no current in R_L")
    return op["op_v_ifp"] / i_load


def model(op, bench, sizes, tables, wiring_f=0.0, label="", form="schematic", process=PROCESS,
          temperature=TEMPERATURE):
    """Equation (1) with r_o, the bleed and the turn-off tail at the bench's operating point,
    from the tables."""
    pair, tail = devices(op, bench, sizes)
    junctions = diffusion.core_junctions(sizes, diffusion.kit_widths())
    at_pair = equations.device_at(tables, process, temperature, pair)
    at_tail = equations.device_at(tables, process, temperature, tail)
    g_m0 = at_pair["gm"] * pair.w_um
    bench_g_m = op["op_gm1_ms"] * 1e-3
    if abs(g_m0 / bench_g_m - 1) > GM_AGREEMENT:
        raise ModelError(f"g_m1 from the tables, {g_m0 * 1e3:.3f} mS, differs from the bench's "
                         f"{bench_g_m * 1e3:.3f} mS by more than {GM_AGREEMENT:.0%}")
    g_ds = at_pair["gds"] * pair.w_um
    g_bleed = op["op_gds7_ms"] * 1e-3
    r_l = load_resistance(op)
    c_p = equations.tail_capacitance(at_pair, at_tail, pair.w_um, tail.w_um, junctions["pair"]["source"],
                                     junctions["tail"]["drain"], wiring_f, form)
    tau = equations.tail_time_constant(c_p, g_m0)
    swing = bench["vdd"] - bench["vlol"]
    t_1 = equations.switching_instant(at_tail["vth"], swing, swing / bench["tedge"])

    figures = {"g_m0_ms": g_m0 * 1e3, "r_l_ohm": r_l, "r_o_ohm": 1 / g_ds, "r_bleed_ohm": 1 / g_bleed,
               "t_1_ps": t_1 * 1e12, f"c_p{label}_ff": c_p * 1e15, f"tau{label}_ps": tau * 1e12}
    for low, f_lo in (("", F_LO), ("_low", F_LO_LOW)):
        gain = equations.conversion_gain(g_m0, r_l, f_lo, g_ds=g_ds, g_if=g_bleed, t_1=t_1, tau=tau)
        figures[f"cg_model{low}{label}_db"] = 20 * math.log10(gain.linear)
        figures[f"tail_loss{low}{label}_db"] = -20 * math.log10(equations.commutation_factor(f_lo, tau=tau))
    figures["load_loss_db"] = -20 * math.log10(gain.load)   # r_o and the bleed, the same at both frequencies
    figures[f"drop_model{label}_db"] = figures[f"cg_model_low{label}_db"] - figures[f"cg_model{label}_db"]
    return figures


def compare(figures, simulated, label):
    return {f"cg_sim{label}_db": simulated["cg_db"], f"cg_sim_low{label}_db": simulated["cg_low_db"],
            f"drop_sim{label}_db": simulated["cg_drop_db"],
            f"cg_gap{label}_db": simulated["cg_db"] - figures[f"cg_model{label}_db"],
            f"drop_gap{label}_db": simulated["cg_drop_db"] - figures[f"drop_model{label}_db"]}


def proof_misses(figures, bound=PROOF_GAP_DB):
    """The gain gaps past the proof's bound, as 'name = value' lines; a gap that is not a
    finite number is a miss."""
    gaps = {name: value for name, value in figures.items()
            if name.startswith("cg_gap") and name.endswith("_db")}
    if not gaps:
        raise ModelError("no gain gap to judge")
    return [f"{name} = {value:.2f}" for name, value in gaps.items()
            if not (math.isfinite(value) and abs(value) <= bound)]


# COMMAND

def digits(name):
    if name.endswith("_ohm"):
        return 0
    if name.endswith(("_ff", "_ps")):
        return 1
    return 3 if name.endswith("_ms") else 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="Conversion-gain model of swgm_core against its transient.")
    parser.add_argument("--corner", default=CORNER, help="corner of the limits file")
    parser.add_argument("--tran", type=Path, default=REPO / "build" / "tran",
                        help="folder of make tran, with one folder per corner below")
    parser.add_argument("--extracted", type=Path,
                        help="folder of make tran-extracted, with one folder per corner below")
    parser.add_argument("--wiring", type=Path, default=REPO / "design" / "wiring_allowance.toml")
    parser.add_argument("--netlist", type=Path, default=REPO / "build" / "extracted" / "swgm_core.spice",
                        help="the extraction that the allowance must have been measured on")
    parser.add_argument("--tables", type=Path, default=REPO / "build" / "tables")
    parser.add_argument("--sizes", type=Path, default=design.DEFAULT)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    args = parser.parse_args(argv)
    try:
        folder = args.tran / args.corner
        log = folder / MAIN_CASE / "core_tran.log"
        if not log.is_file():
            raise ModelError(f"{log} not found (run make tran first)")
        op = operating_point(log.read_text(), NEEDED)
        point = bench_point(folder, args.corner, args.limits)
        bench = point["levels"]
        where = {"process": point["process"], "temperature": point["temperature"]}
        sizes = design.load_sizes(args.sizes)
        tables = Tables(args.tables)
        figures = model(op, bench, sizes, tables, **where)
        figures.update(compare(figures, read_figures(folder / "figures.txt"), ""))
        if args.extracted:
            extracted_folder = args.extracted / args.corner
            same_levels(bench, bench_point(extracted_folder, args.corner, args.limits)["levels"],
                        extracted_folder / MAIN_CASE / INCLUDE)
            allowance = wiring.load(args.wiring, args.netlist)
            wiring_f = allowance.at(wiring.tail_node_width(sizes))
            extracted = model(op, bench, sizes, tables, wiring_f, "_extracted", "extracted", **where)
            figures["wiring_ff"] = wiring_f * 1e15
            figures.update((name, value) for name, value in extracted.items() if "_extracted" in name)
            figures.update(compare(figures, read_figures(extracted_folder / "figures.txt"), "_extracted"))
    except (ModelError, EquationError, PostError, TableError, OutsideGrid, diffusion.DiffusionError,
            wiring.WiringError, ValueError, OSError) as error:
        print(f"cg_model: {error}", file=sys.stderr)
        return 1
    print(f"corner = {args.corner} (mos_{point['process']}, {point['temperature']} C)")
    for name, value in figures.items():
        print(f"{name} = {value:.{digits(name)}f}")
    misses = proof_misses(figures)
    print(f"proof = {'miss: ' + ', '.join(misses) if misses else 'pass'} (bound {PROOF_GAP_DB} dB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
