import argparse
import re
import sys
from pathlib import Path

from ilmos import design, diffusion, spice

SCHEMATIC = Path(__file__).resolve().parent.parent / "xschem" / "swgm_core.sch"
ROLES = {"M1": "pair", "M2": "pair", "M4": "pair", "M5": "pair", "M3": "tail", "M6": "tail",
         "RL1": "load", "RL2": "load", "M7": "bleed", "M8": "bleed"}
INSTANCE = re.compile(r"^C \{sg13g2_pr/(\w+)\.sym\} ([^{}\n]*) \{name=(\w+)\n(.*?)\n\}$",
                      re.MULTILINE | re.DOTALL)
SYMBOLS = {"pair": "sg13_lv_pmos", "tail": "sg13_lv_pmos", "load": "rppd", "bleed": "sg13_lv_nmos"}
# The kit's symbol passes w, l, ng and m only. The instance's own format adds the
# diffusions, so that the schematic carries the junctions that the layout draws.
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"


class SchematicError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def mos_properties(mos, junctions, model):
    """Finger width, ng = 1 and the finger count as m, with each finger's share of the diffusions."""
    area_s, perimeter_s = junctions["source"].per_finger(mos.fingers)
    area_d, perimeter_d = junctions["drain"].per_finger(mos.fingers)
    return [
        ("l", f"{number(mos.l_um)}u"),
        ("w", f"{number(mos.w_finger_um)}u"),
        ("ng", "1"),
        ("m", str(mos.fingers)),
        ("as", f"{number(area_s)}p"),
        ("ad", f"{number(area_d)}p"),
        ("ps", f"{number(perimeter_s)}u"),
        ("pd", f"{number(perimeter_d)}u"),
        ("model", model),
        ("spiceprefix", "X"),
        ("format", f'"{MOS_FORMAT}"'),
    ]


def load_properties(sizes):
    return [
        ("w", f"{number(sizes.load_w_um)}e-6"),
        ("l", f"{number(sizes.load_l_um)}e-6"),
        ("model", "rppd"),
        ("body", "VSS"),
        ("spiceprefix", "X"),
        ("b", "0"),
        ("m", "1"),
    ]


def properties(sizes, widths):
    """Instance properties by name; widths holds the kit's diffusion widths of each model."""
    junctions = diffusion.core_junctions(sizes, widths[SYMBOLS["pair"]])
    junctions["bleed"] = diffusion.bleed_junctions(sizes, widths[SYMBOLS["bleed"]])
    devices = {"pair": sizes.pair, "tail": sizes.tail, "bleed": sizes.bleed}
    table = {}
    for name, role in ROLES.items():
        if role == "load":
            table[name] = load_properties(sizes)
        else:
            table[name] = mos_properties(devices[role], junctions[role], SYMBOLS[role])
    return table


def write_instances(text, table):
    """The schematic text with every sized instance's property block replaced."""
    seen = set()

    def replace(match):
        symbol, place, name = match.group(1), match.group(2), match.group(3)
        if name not in ROLES:
            if symbol in SYMBOLS.values():
                raise SchematicError(f"instance {name} of {symbol} has no size in the sizing file")
            return match.group(0)
        if symbol != SYMBOLS[ROLES[name]]:
            raise SchematicError(f"instance {name} is a {symbol}, not a {SYMBOLS[ROLES[name]]}")
        if name in seen:
            raise SchematicError(f"instance {name} appears twice")
        seen.add(name)
        body = "\n".join(f"{key}={value}" for key, value in table[name])
        return f"C {{sg13g2_pr/{symbol}.sym}} {place} {{name={name}\n{body}\n}}"

    text = INSTANCE.sub(replace, text)
    missing = sorted(set(ROLES) - seen)
    if missing:
        raise SchematicError(f"the schematic has no instance {', '.join(missing)}")
    return text


def render(schematic=SCHEMATIC, sizes_path=design.DEFAULT, kit=spice.KIT):
    path = Path(schematic)
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")
    sizes = design.load_sizes(sizes_path)
    widths = {device: diffusion.kit_widths(device, kit=kit) for device in diffusion.DEVICES}
    return write_instances(path.read_text(), properties(sizes, widths))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ilmos schematic",
        description="Write the sizes of design/swgm_core.toml into the instances of the core schematic.")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--out", help="write here instead of over the schematic")
    args = parser.parse_args(argv)
    try:
        text = render(args.schematic, args.sizes)
    except (SchematicError, diffusion.DiffusionError, spice.SpiceError, ValueError, OSError) as error:
        print(f"ilmos schematic: {error}", file=sys.stderr)
        return 1
    Path(args.out or args.schematic).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
