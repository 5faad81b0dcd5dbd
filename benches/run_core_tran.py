import os
import re
import shutil
import sys
import time
from pathlib import Path

import core_tran_post
from ilmos import spice

REPO = Path(__file__).resolve().parents[1]
SCHEMATIC = REPO / "build" / "xschem" / "swgm_core.spice"
DECK = REPO / "benches" / "core_tran.sp"
SUBCKT_LINE = re.compile(r"^\.subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN *$",
                         re.IGNORECASE | re.MULTILINE)
CASES = (("lo_1g", "1e9"), ("lo_500m", "0.5e9"))
F_IF = 5e6
START = 10e-9
WINDOW = 200e-9
STEP = 2e-12
XA_DROP = 0.1


class BenchError(RuntimeError):
    pass


def read_netlist(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} not found")
    text = path.read_text()
    if not SUBCKT_LINE.search(text):
        raise BenchError(f"{path} lacks the expected .subckt line")
    return text


def run_case(netlist, folder, lo_freq, probes, max_step=None):
    """Return the log and the wall time in seconds."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "core_netlist.spice").write_text(netlist)
    defines = {"lo_freq": lo_freq}
    if probes:
        defines["device_probes"] = 1
    if max_step:
        defines["max_step"] = max_step

    start = time.monotonic()
    log = spice.run(DECK.read_text(), folder, "core_tran", defines=defines)
    wall = time.monotonic() - start

    try:
        core_tran_post.operating_point(log, ("op_i_b_ma",))
    except core_tran_post.PostError as error:
        raise BenchError(f"ngspice {folder.name}: {error}") from None
    samples = folder / "core_tran.txt"
    if not samples.is_file() or samples.stat().st_size == 0:
        raise BenchError(f"ngspice {folder.name} wrote no samples")
    return log, wall


def case_figures(folder, lo_freq, step=STEP):
    return core_tran_post.run_figures(folder / "core_tran.txt", float(lo_freq), F_IF, START,
                                      WINDOW, step, XA_DROP)


def main():
    run_dir = REPO / os.environ.get("RUN_DIR", "build/tran")
    netlist_path = REPO / os.environ.get("NETLIST", "build/xschem/swgm_core.spice")

    # The device probes need the schematic names, which an extracted netlist does not keep.
    probes = netlist_path.resolve() == SCHEMATIC.resolve()
    try:
        netlist = read_netlist(netlist_path)
        logs = {}
        for name, lo_freq in CASES:
            logs[name], wall = run_case(netlist, run_dir / name, lo_freq, probes)
            print(f"wall_s_{name} = {wall:.1f}")
        for name, value in core_tran_post.operating_point(logs["lo_1g"], ()).items():
            print(f"{name} = {value:e}")
        (main_case, main_freq), (low_case, low_freq) = CASES
        report = core_tran_post.report(case_figures(run_dir / main_case, main_freq),
                                       case_figures(run_dir / low_case, low_freq))
    except (BenchError, spice.SpiceError, core_tran_post.PostError) as error:
        print(f"run_core_tran: {error}", file=sys.stderr)
        return 1
    (run_dir / "figures.txt").write_text(report + "\n")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
