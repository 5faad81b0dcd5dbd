import math
import re

from ilmos.sizing import LONG, NARROW

SUBCKT = "swgm_core"
PARAMETERS = ("w", "l")
VARIANTS = {
    "none": {},
    "narrow_transconductor": {"XM1": {"w": NARROW}},
    "long_switch": {"XM3": {"l": LONG}, "XM6": {"l": LONG}},
}

SCALES = "tgkmunpf"         # first letters of the SPICE scale suffixes, meg and mil included
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)


class VariantError(ValueError):
    pass


# VALUES

def scaled(text, factor):
    """A SPICE number times factor, written with the same scale suffix."""
    match = VALUE.match(text)
    if not match:
        raise VariantError(f"value {text!r} is not a plain SPICE number")
    mantissa, suffix = match.groups()
    if suffix and suffix[0].lower() not in SCALES:
        raise VariantError(f"value {text!r} has an unknown scale suffix")
    return f"{float(mantissa) * factor:.12g}{suffix}"


def check_changes(changes):
    if not isinstance(changes, dict):
        raise VariantError(f"changes must map instance names to parameter factors, got {changes!r}")
    names = [str(instance).upper() for instance in changes]
    if len(set(names)) != len(names):
        raise VariantError(f"an instance is named twice in {', '.join(map(str, changes))}")
    for instance, factors in changes.items():
        if not isinstance(factors, dict) or not factors:
            raise VariantError(f"{instance}: no parameter factors given")
        for parameter, factor in factors.items():
            if parameter not in PARAMETERS:
                raise VariantError(f"{instance}: parameter {parameter!r} is not one of {', '.join(PARAMETERS)}")
            if isinstance(factor, bool) or not isinstance(factor, (int, float)) \
                    or not math.isfinite(factor) or factor <= 0:
                raise VariantError(f"{instance}: factor {factor!r} for {parameter} is not a positive number")


# NETLIST

def core_block(lines):
    """Indices of the first and last line inside the swgm_core subcircuit."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", SUBCKT]]
    if len(starts) != 1:
        raise VariantError(f"netlist has {len(starts)} .subckt {SUBCKT} blocks, expected one")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            return starts[0] + 1, index
    raise VariantError(f".subckt {SUBCKT} has no .ends")


def instances(lines, first, last):
    """Each instance name of the block, upper case, with the indices of its line and continuation lines."""
    found = {}
    current = None
    for index in range(first, last):
        stripped = lines[index].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is not None:
                found[current].append(index)
            continue
        if stripped.startswith("."):
            current = None
            continue
        current = stripped.split()[0].upper()
        if current in found:
            raise VariantError(f"instance {current} appears twice in .subckt {SUBCKT}")
        found[current] = [index]
    return found


def rewrite(lines, indices, instance, parameter, factor):
    pattern = re.compile(rf"(?<=\s){parameter}=(\S+)", re.IGNORECASE)
    hits = [(index, match) for index in indices for match in pattern.finditer(lines[index])]
    if len(hits) != 1:
        raise VariantError(f"{instance} has {len(hits)} {parameter}= values, expected one")
    index, match = hits[0]
    line = lines[index]
    lines[index] = f"{line[:match.start(1)]}{scaled(match.group(1), factor)}{line[match.end(1):]}"


def netlist_variant(netlist_text, changes):
    """The netlist with each named instance's w or l of the swgm_core block multiplied by its factor."""
    check_changes(changes)
    lines = netlist_text.split("\n")
    first, last = core_block(lines)
    found = instances(lines, first, last)
    for instance, factors in changes.items():
        indices = found.get(instance.upper())
        if indices is None:
            raise VariantError(f"instance {instance} is not in .subckt {SUBCKT}")
        for parameter, factor in factors.items():
            rewrite(lines, indices, instance, parameter, factor)
    return "\n".join(lines)


def named_variant(netlist_text, name):
    if name not in VARIANTS:
        raise VariantError(f"variant {name!r} is not one of {', '.join(VARIANTS)}")
    return netlist_variant(netlist_text, VARIANTS[name])


def add_option(parser):
    parser.add_argument("--variant", action="append", choices=list(VARIANTS),
                        help="netlist variant (repeatable, default none)")


def chosen(args):
    return list(dict.fromkeys(args.variant or ["none"]))
