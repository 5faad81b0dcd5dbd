import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from ilmos.design import DEFAULT, load_sizes
from ilmos.layers import EXTBLOCK, PSD

HERE = Path(__file__).resolve().parent
BLEED_DUMMY_FINGERS = 1              # one at each end of each bleed row


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    rc = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise RuntimeError(f"kit Magic setup not found: {rc}")
    return rc


def device_table(sizes):
    """Cell name, generator and parameters of every device cell."""
    pair, tail, bleed = sizes.pair, sizes.tail, sizes.bleed
    # Source and drain strips are left in Metal1 and tapped only under their own
    # strap, so the full-height Metal2 strips do not add to the tail capacitance.
    mos = "guard 0 doports 0 conn_gates 1 viasrc 0 viadrn 0"
    return [
        ("pair_unit", "sg13_lv_pmos",
         f"w {pair.w_finger_um} l {pair.l_um} nf {sizes.unit_fingers} {mos}"),
        ("pair_dummy", "sg13_lv_pmos",
         f"w {pair.w_finger_um} l {pair.l_um} nf {sizes.dummy_fingers} {mos}"),
        ("tail", "sg13_lv_pmos",
         f"w {tail.w_finger_um} l {tail.l_um} nf {tail.fingers} {mos}"),
        # bar 0 because the generator's contact bar fails CntB.h1
        ("load", "rppd",
         f"w {sizes.load_w_um} l {sizes.load_l_um} bar 0 guard 0 doports 0"),
        ("bleed_unit", "sg13_lv_nmos",
         f"w {bleed.w_finger_um} l {bleed.l_um} nf {sizes.bleed_unit_fingers} {mos}"),
        ("bleed_dummy", "sg13_lv_nmos",
         f"w {bleed.w_finger_um} l {bleed.l_um} nf {BLEED_DUMMY_FINGERS} {mos}"),
    ]


def add_extblock(path):
    """Magic writes rppd without EXTBlock, so cover its pSD with it."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    psd = db.Region(cell.begin_shapes_rec(layout.layer(*PSD)))
    if psd.is_empty():
        raise RuntimeError(f"{path}: resistor cell has no pSD")
    cell.shapes(layout.layer(*EXTBLOCK)).insert(psd.merged())
    layout.write(str(path))


def generate(outdir, sizes):
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    table = device_table(sizes)
    cells = " ".join(f"{name} {generator} {{{params}}}" for name, generator, params in table)
    params = outdir / "devices_params.tcl"
    params.write_text(f"set outdir {{{outdir}}}\nset cells {{{cells}}}\n")
    for name, _, _ in table:
        (outdir / f"{name}.gds").unlink(missing_ok=True)

    env = dict(os.environ, ILMOS_DEVICES=str(params))
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(HERE / "devices.tcl")],
        cwd=outdir, env=env, capture_output=True, text=True, timeout=600)
    (outdir / "magic.log").write_text(run.stdout + run.stderr)

    generated = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "device":
            generated[words[1]] = int(words[4])
    for name, generator, _ in table:
        if name not in generated or not (outdir / f"{name}.gds").is_file():
            raise RuntimeError(f"Magic did not write {name} (see {outdir / 'magic.log'})")
        if generated[name]:
            raise RuntimeError(f"Magic finds {generated[name]} DRC errors in {name}")
        if generator == "rppd":
            add_extblock(outdir / f"{name}.gds")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Device cells of the mixer core from the kit's Magic generators.")
    parser.add_argument("--sizes", default=str(DEFAULT))
    parser.add_argument("--out", default="build/devices")
    args = parser.parse_args(argv)
    try:
        table = generate(args.out, load_sizes(args.sizes))
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    for name, generator, params in table:
        print(f"{name}: sg13g2::{generator} {params}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
