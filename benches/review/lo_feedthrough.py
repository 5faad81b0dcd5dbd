import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

import review_sim

CASE = "lo_feedthrough"
VDD = 1.2
I_TAIL = 2e-3
V_XA = 1.0
C_IF = 0.5e-12
R_LOAD = 550.0
F_LO = 1e9
F_RF = 1.005e9
F_IF = F_RF - F_LO
RF_DBM = -30.0
EDGE = 100e-12
START = 10e-9
WINDOW = 200e-9
STEP = 2e-12
SUBCKT_PORTS = ["VDD", "VSS", "RFP", "RFN", "LOA", "LOB", "IFP", "IFN"]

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


def feedthrough_dbc(lo_phasor, if_phasor):
    if abs(if_phasor) == 0:
        raise review_sim.ReviewError("no IF tone")
    if abs(lo_phasor) == 0:
        raise review_sim.ReviewError("LO bin is exactly zero")
    return 20 * math.log10(abs(lo_phasor) / abs(if_phasor))


def hand_estimate_dbc(offset, amplitude, resistance=R_LOAD, capacitance=C_IF):
    """Offset over RF amplitude, through the IF pole at f_LO (the 5 MHz tone is below it)."""
    pole = 1 / math.sqrt(1 + (2 * math.pi * F_LO * resistance * capacitance) ** 2)
    return 20 * math.log10(abs(offset) / amplitude * pole)


def hand_gain_db(gm, gds, load):
    """Ideal commutation, (2/pi) gm (R_L || r_o), edges and turn-off tail left out."""
    return 20 * math.log10(2 / math.pi * gm / (1 / load + gds))


def netlist_core(folder):
    if shutil.which("xschem") is None:
        raise review_sim.ReviewError("xschem not found")
    rcfile = os.path.join(os.environ.get("PDK_ROOT", ""), review_sim.KIT, "libs.tech", "xschem", "xschemrc")
    if not os.path.isfile(rcfile):
        raise review_sim.ReviewError(f"xschem rc file missing: {rcfile}")
    out = folder / "xschem"
    out.mkdir(parents=True, exist_ok=True)
    (out / "swgm_core.spice").unlink(missing_ok=True)
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)
    env = dict(os.environ, PDK=review_sim.KIT)
    subprocess.run(
        ["xschem", "--rcfile", rcfile, "--tcl", "set top_is_subckt 1", "-n", "-s", "-q", "-x",
         "-o", str(out), str(review_sim.REPO / "xschem" / "swgm_core.sch")],
        env=env, check=True, timeout=120, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    path = out / "swgm_core.spice"
    if not path.is_file():
        raise review_sim.ReviewError("xschem wrote no netlist")
    text = path.read_text()
    match = re.search(r"^\.subckt\s+swgm_core\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match or match.group(1).split() != SUBCKT_PORTS:
        raise review_sim.ReviewError("swgm_core netlist has unexpected ports")
    return text


def main():
    folder = review_sim.run_dir(CASE)
    matched = netlist_core(folder)
    amplitude = rf_amplitude(RF_DBM)
    figures = {}

    # BIAS
    core = folder / "core_matched.spice"
    core.write_text(matched)
    bias_folder = folder / "bias"
    (bias_folder / "op.txt").unlink(missing_ok=True)
    deck = review_sim.render(
        "lo_feedthrough_op.sp", core=core, vdd=VDD, c_if=C_IF, vb_start=0.5,
        vlol_start=0.6, i_tail=I_TAIL, v_xa=V_XA)
    elapsed = review_sim.run_deck(deck, bias_folder, CASE)
    bias = review_sim.read_figures(bias_folder / "op.txt", ("vlol", "vb", "i_core", "v_xa", "v_ifp", "gm1", "gds1"))
    review_sim.require_close("core current", bias["i_core"], I_TAIL, 1e-3, relative=True)
    review_sim.require_close("XA level", bias["v_xa"], V_XA, 1e-3)
    figures.update({f"bias.{name}": value for name, value in bias.items()})
    figures["bias.run_s"] = elapsed

    # TRANSIENTS
    for variant, offsets in VARIANTS.items():
        core = folder / f"core_{variant}.spice"
        core.write_text(add_gate_offsets(matched, offsets))
        run_folder = folder / variant
        (run_folder / "wave.txt").unlink(missing_ok=True)
        deck = review_sim.render(
            "lo_feedthrough.sp", variant=variant, core=core, vdd=VDD, c_if=C_IF,
            vb=bias["vb"], vlol=bias["vlol"], rf_amplitude=amplitude, f_rf=F_RF,
            edge=EDGE, flat=1 / F_LO / 2 - EDGE, period=1 / F_LO,
            step=STEP, start=START, stop=START + WINDOW)
        elapsed = review_sim.run_deck(deck, run_folder, CASE, timeout=900)
        time_axis, (ifp, ifn) = review_sim.read_wrdata(run_folder / "wave.txt", 2)
        if_tone, lo_tone = review_sim.tone_phasors(time_axis, ifp - ifn, (F_IF, F_LO), WINDOW)
        figures[f"{variant}.lo_if_feedthrough_dbc"] = feedthrough_dbc(lo_tone, if_tone)
        figures[f"{variant}.lo_at_if_uv"] = abs(lo_tone) * 1e6
        figures[f"{variant}.if_tone_mv"] = abs(if_tone) * 1e3
        figures[f"{variant}.cg_db"] = 20 * math.log10(abs(if_tone) / amplitude)
        figures[f"{variant}.run_s"] = elapsed
    figures["hand.pair_a_1mv_dbc"] = hand_estimate_dbc(1e-3, amplitude)
    figures["hand.cg_db"] = hand_gain_db(bias["gm1"], bias["gds1"], bias["v_ifp"] / (I_TAIL / 2))
    for measured, estimate in (("pair_a_1mv.lo_if_feedthrough_dbc", "hand.pair_a_1mv_dbc"),
                               ("matched.cg_db", "hand.cg_db")):
        review_sim.require_close(measured, figures[measured], figures[estimate], 3.0)
    for line in review_sim.write_figures(folder / "figures.txt", figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
