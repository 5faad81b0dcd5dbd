import sys

import numpy as np

import review_sim

CASE = "reset_drive"
V_START = 1.0
C_P = 0.4e-12
BAND = 0.05
STEP = 1e-12
STOP = 20e-9
VRST_LEVELS = (0.6, 0.8)

CORNERS = (
    {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.2},
    {"name": "ss_cold", "process": "ss", "temp": -40, "vdd": 1.08},
)

THRESHOLD_CURRENT = 100e-9 * 5 / 0.13  # constant-current criterion for the 5 um probes
THRESHOLD_TOLERANCE = 0.1
DEVICES = (("nmos", 5, 1), ("nmos", 20, 4), ("pmos", 5, 1), ("pmos", 20, 4))


def cells():
    result = []
    for kind, width, fingers in DEVICES:
        for rail, level in enumerate(VRST_LEVELS, 1):
            result.append({
                "name": f"{kind[0]}{width}_r{round(level * 1000)}",
                "kind": kind, "w": width, "ng": fingers,
                "rail": rail, "vrst": level,
            })
    return result


def time_within(time_axis, voltage, target, band):
    """None when the node never enters the band."""
    inside = np.abs(voltage - target) <= band + 1e-12
    if not inside.any():
        return None
    index = int(np.argmax(inside))
    if index == 0:
        return float(time_axis[0])
    edge = target + band if voltage[index - 1] > target else target - band
    v0, v1 = voltage[index - 1], voltage[index]
    fraction = (edge - v0) / (v1 - v0)
    return float(time_axis[index - 1] + fraction * (time_axis[index] - time_axis[index - 1]))


def start_current(time_axis, voltage, capacitance, span=2e-12):
    """Positive while the node falls."""
    window = time_axis <= time_axis[0] + span
    if window.sum() < 2:
        raise review_sim.ReviewError("too few samples for the start slope")
    slope = np.polyfit(time_axis[window], voltage[window], 1)[0]
    return -capacitance * slope


def constant_current_threshold(gate, current, source, criterion):
    """Interpolates log(current), and returns a magnitude."""
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    above = current >= criterion
    if not above.any() or above[0]:
        raise review_sim.ReviewError("probe sweep does not cross the threshold current")
    index = int(np.argmax(above))
    low, high = np.log(max(current[index - 1], 1e-30)), np.log(current[index])
    fraction = (np.log(criterion) - low) / (high - low)
    crossing = gate[index - 1] + fraction * (gate[index] - gate[index - 1])
    return abs(crossing - source)


def currents_agree(first, second, relative=0.1, floor=1e-9):
    # Below a nanoamp junction leakage, which the channel current omits, decides the slope.
    return abs(first - second) <= max(relative * max(abs(first), abs(second)), floor)


def gate_overdrive(cell, vdd, vth, v_node):
    if cell["kind"] == "nmos":
        return vdd - cell["vrst"] - vth
    return v_node - vth


def analyse(corner, op, time_axis, waves, cell_list):
    figures = {}
    for cell, wave in zip(cell_list, waves):
        key = f"{corner['name']}.{cell['name']}"
        ids = op[f"{cell['name']}.ids"]
        vth = op[f"{cell['name']}.vth"]
        slope_current = start_current(time_axis, wave, C_P)
        if not currents_agree(slope_current, ids):
            raise review_sim.ReviewError(
                f"{key}: start current {slope_current:.3g} A from the slope "
                f"disagrees with the operating point {ids:.3g} A")
        figures[f"{key}.i_start_ua"] = ids * 1e6
        figures[f"{key}.i_start_slope_ua"] = slope_current * 1e6
        figures[f"{key}.vth_v"] = vth
        figures[f"{key}.vov_start_v"] = gate_overdrive(cell, corner["vdd"], vth, V_START)
        settle = time_within(time_axis, wave, cell["vrst"], BAND)
        figures[f"{key}.reached"] = 0.0 if settle is None else 1.0
        if settle is not None:
            figures[f"{key}.t_within_50mv_ps"] = settle * 1e12
        figures[f"{key}.v_end_v"] = float(wave[-1])
    return figures


def main():
    folder = review_sim.run_dir(CASE)
    cell_list = cells()
    figures = {}
    for corner in CORNERS:
        sub = folder / corner["name"]
        sub.mkdir(parents=True, exist_ok=True)
        for stale in ("op.txt", "wave.txt", "probe_n.txt", "probe_p.txt"):
            (sub / stale).unlink(missing_ok=True)
        deck = review_sim.render(
            "reset_drive.sp", corner=corner, cells=cell_list, vrst_levels=VRST_LEVELS,
            v_start=V_START, c_p=C_P, step=STEP, stop=STOP)
        _, elapsed = review_sim.simulate(deck, sub, CASE)
        expected = [f"{cell['name']}.{item}" for cell in cell_list for item in ("ids", "vth")]
        op = review_sim.read_figures(sub / "op.txt", expected)
        time_axis, waves = review_sim.read_wrdata(sub / "wave.txt", len(cell_list))
        figures.update(analyse(corner, op, time_axis, waves, cell_list))
        figures[f"{corner['name']}.run_s"] = elapsed
        for kind, source, cell_name in (("n", VRST_LEVELS[0], f"n5_r{round(VRST_LEVELS[0] * 1000)}"),
                                        ("p", V_START, f"p5_r{round(VRST_LEVELS[0] * 1000)}")):
            gate, (current,) = review_sim.read_wrdata(sub / f"probe_{kind}.txt", 1, increasing=False)
            vth_cc = constant_current_threshold(gate, current, source, THRESHOLD_CURRENT)
            vth_model = op[f"{cell_name}.vth"]
            review_sim.require_close(f"{corner['name']}.{cell_name} constant-current vth",
                                     vth_cc, vth_model, THRESHOLD_TOLERANCE)
            figures[f"{corner['name']}.{cell_name}.vth_constant_current_v"] = vth_cc
    for line in review_sim.write_figures(folder / "figures.txt", figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
