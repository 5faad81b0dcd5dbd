import argparse
import math
import re
import sys
from pathlib import Path

import review_sim

sys.path.insert(0, str(review_sim.REPO / "benches"))
import core_tran_post  # noqa: E402
import run_core_tran  # noqa: E402

from ilmos import design, sizing  # noqa: E402

CASE = "lo_feedthrough"
CORNER = "tt"
F_LO = 1e9
F_IF = 5e6
RF_DBM = -30.0
START = 10e-9
WINDOW = 200e-9
STEP = 2e-12
XA_DROP = 0.1
NETLIST = review_sim.REPO / "build" / "xschem" / "swgm_core.spice"
DECK = review_sim.REPO / "benches" / "core_tran.sp"
OP_NEEDED = ("op_i_b_ma", "op_v_xa", "op_v_ifp", "op_gm1_ms", "op_gds1_ms", "op_id7_ma", "op_gds7_ms")
SUBCKT_PORTS = ["VDD", "VSS", "RFP", "RFN", "LOA", "LOB", "IFP", "IFN", "VBLEED"]
TABLES = review_sim.REPO / "build" / "tables"
TOLERANCE_DB = 3.0
CHECKS = (("pair_a_1mv.lo_if_feedthrough_dbc", "closed_form.pair_a_1mv_dbc"),
          ("matched.cg_db", "closed_form.cg_db"))

# Offsets in volts in series with a gate, positive raises that gate. M1 and M4 both
# drive IFP, so +3 mV on M1 and +2 mV on M4 leave the pairs' own offsets 1 mV apart.
VARIANTS = {
    "matched": {},
    "pair_a_1mv": {"M1": 1e-3},
    "pairs_differ_1mv": {"M1": 3e-3, "M4": 2e-3},
    "pairs_opposite": {"M1": 3e-3, "M5": 2e-3},
}


def rf_amplitude(power_dbm, resistance=100.0):
    """Peak differential voltage for power_dbm into the differential termination."""
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def add_gate_offsets(netlist, offsets, subckt="swgm_core"):
    lines = netlist.splitlines()
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == subckt:
            start = index
            break
    if start is None:
        raise review_sim.ReviewError(f".subckt {subckt} not found")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise review_sim.ReviewError(f".ends of {subckt} not found")
    found = {}
    for index in range(start + 1, end):
        tokens = lines[index].split()
        if not tokens or not tokens[0].upper().startswith("X"):
            continue
        device = tokens[0][1:].upper()
        if device in offsets:
            if device in found:
                raise review_sim.ReviewError(f"device {device} appears twice")
            if len(tokens) < 6:
                raise review_sim.ReviewError(f"device line too short: {lines[index]!r}")
            found[device] = index
    missing = sorted(set(offsets) - set(found))
    if missing:
        raise review_sim.ReviewError(f"devices not in {subckt}: {', '.join(missing)}")
    extra = []
    for device, index in sorted(found.items(), key=lambda item: item[1]):
        tokens = lines[index].split()
        gate = tokens[2]
        shifted = f"{gate}_os_{device.lower()}"
        tokens[2] = shifted
        lines[index] = " ".join(tokens)
        extra.append(f"VOS_{device} {shifted} {gate} dc {offsets[device]:.6g}")
    lines[end:end] = extra
    return "\n".join(lines) + "\n"


def closed_form_feedthrough_dbc(offset, amplitude, r_out, c_if, frequency=F_LO):
    """LO tone over IF tone for a gate offset, offset / amplitude times |Z_IF(f_LO)| / R_out.

    The offset current is switched by a 0/1 wave and the wanted current by a +-1 wave, and
    the commutation factor cancels. Z_IF is R_out in parallel with the node's whole
    capacitance, the drains included."""
    z_if = 1 / abs(1 / r_out + 2j * math.pi * frequency * c_if)
    return 20 * math.log10(abs(offset) / amplitude * z_if / r_out)


def closed_form_gain_db(gm, gds, load):
    """Ideal commutation, (2/pi) gm (R_L || r_o), edges and turn-off tail left out."""
    return 20 * math.log10(2 / math.pi * gm / (1 / load + gds))


def sized_output(sizes, run_folder, tables=TABLES):
    """R_out in ohm and the IF node's capacitance in farad, from the sizing model at tt."""
    try:
        model = sizing.load_model(sizing.read_limits(), tables, run_folder)
        candidate, law, _ = sizing.read_sizing(sizes)
        point = model.evaluate(candidate, law).points[CORNER]
    except (sizing.SizingError, *sizing.UNUSABLE, OSError, KeyError) as error:
        raise review_sim.ReviewError(f"sizing model: {error}") from None
    r_out, c_if = point.r_out_ohm, point.c_if_ff * 1e-15
    if not (math.isfinite(r_out) and math.isfinite(c_if) and r_out > 0 and c_if > 0):
        raise review_sim.ReviewError(f"sizing model: R_out {r_out} ohm, C_IF {c_if} F")
    return r_out, c_if


def check_closed_form(figures, tolerance=TOLERANCE_DB):
    for measured, estimate in CHECKS:
        review_sim.require_close(measured, figures[measured], figures[estimate], tolerance)


def read_netlist(path=NETLIST):
    """The schematic netlist that make netlist writes."""
    if not path.is_file():
        raise review_sim.ReviewError(f"{path} is missing (run make netlist)")
    text = path.read_text()
    match = re.search(r"^\.subckt\s+swgm_core\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match or match.group(1).split() != SUBCKT_PORTS:
        raise review_sim.ReviewError("swgm_core netlist has unexpected ports")
    return text


def corner_include(sizes=design.DEFAULT):
    """The corner include of the transient bench at tt, with the bias of the sizing file."""
    try:
        return run_core_tran.corner_include(run_core_tran.load_corner(CORNER, sizes))
    except run_core_tran.BenchError as error:
        raise review_sim.ReviewError(str(error)) from None


def load_resistance(v_if, i_b_ma, i_bleed_ma):
    """R_L from the op, where half the tail current less one bleed flows in each load."""
    current = (i_b_ma / 2 - i_bleed_ma) * 1e-3
    if not current > 0:
        raise review_sim.ReviewError(f"the bleed takes {i_bleed_ma:.4g} mA of the "
                                     f"{i_b_ma / 2:.4g} mA in each side, leaving none for the load")
    return v_if / current


def checked_feedthrough(variant, offsets, value):
    # Only the matched core may leave its LO tone under the FFT floor.
    if offsets and isinstance(value, core_tran_post.BelowFloor):
        raise review_sim.ReviewError(f"{variant}: LO tone {value} dBc, under the FFT floor")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="LO feedthrough of swgm_core with gate offsets, tt.")
    parser.add_argument("--sizes", type=Path, default=design.DEFAULT,
                        help=f"sizing file with [bias.{CORNER}]")
    args = parser.parse_args(argv)
    include = corner_include(args.sizes)
    folder = review_sim.run_dir(CASE)
    (folder / "figures.txt").unlink(missing_ok=True)
    matched = read_netlist()
    deck = DECK.read_text()
    amplitude = rf_amplitude(RF_DBM)
    r_out, c_if = sized_output(args.sizes, folder / "size")
    figures = {}

    # The variants run the core transient bench itself, with offsets in the netlist.
    for variant, offsets in VARIANTS.items():
        run_folder = folder / variant
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "core_tran.txt").unlink(missing_ok=True)
        (run_folder / "core_netlist.spice").write_text(add_gate_offsets(matched, offsets))
        (run_folder / run_core_tran.INCLUDE).write_text(include)
        log, elapsed = review_sim.simulate(deck, run_folder, CASE,
                                           defines={"lo_freq": F_LO, "device_probes": 1})
        try:
            point = core_tran_post.operating_point(log, OP_NEEDED) if variant == "matched" else {}
            run = core_tran_post.run_figures(run_folder / "core_tran.txt", F_LO, F_IF, START,
                                             WINDOW, STEP, XA_DROP)
        except core_tran_post.PostError as error:
            raise review_sim.ReviewError(f"{variant}: {error}") from None
        if point:
            figures.update({f"bias.{name[3:]}": value for name, value in point.items()
                            if name in OP_NEEDED})
        figures[f"{variant}.lo_if_feedthrough_dbc"] = checked_feedthrough(variant, offsets,
                                                                          run.lo_if_feedthrough_dbc)
        figures[f"{variant}.cg_db"] = run.cg_db
        figures[f"{variant}.run_s"] = elapsed

    # CLOSED FORM
    load = load_resistance(figures["bias.v_ifp"], figures["bias.i_b_ma"], figures["bias.id7_ma"])
    gds = (figures["bias.gds1_ms"] + figures["bias.gds7_ms"]) * 1e-3
    figures["bias.r_out_ohm"] = 1 / (1 / load + gds)
    figures["closed_form.r_out_ohm"] = r_out
    figures["closed_form.c_if_ff"] = c_if * 1e15
    figures["closed_form.pair_a_1mv_dbc"] = closed_form_feedthrough_dbc(1e-3, amplitude, r_out, c_if)
    figures["closed_form.cg_db"] = closed_form_gain_db(figures["bias.gm1_ms"] * 1e-3, gds, load)
    check_closed_form(figures)
    for line in review_sim.write_figures(folder / "figures.txt", figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
