import re
from dataclasses import dataclass

from ilmos import spice

MODEL_FILE = "models/sg13g2_moslv_mod.lib"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


class DiffusionError(ValueError):
    pass


@dataclass(frozen=True)
class Junction:
    """One node's diffusion, split as the PSP junction model splits it.

    area_um2 is the bottom area, sti_um the edge against the isolation and gate_um the
    edge under the gate. The kit's perimeter PS is sti_um + gate_um.
    """
    area_um2: float
    sti_um: float
    gate_um: float

    def __add__(self, other):
        return Junction(self.area_um2 + other.area_um2, self.sti_um + other.sti_um,
                        self.gate_um + other.gate_um)

    def __mul__(self, count):
        return Junction(self.area_um2 * count, self.sti_um * count, self.gate_um * count)

    @property
    def perimeter_um(self):
        return self.sti_um + self.gate_um

    def per_finger(self, fingers):
        """AS and PS of each of `fingers` identical instances that share this node, in um2 and um."""
        if fingers < 1:
            raise DiffusionError(f"a device needs at least one finger, got {fingers}")
        return self.area_um2 / fingers, self.perimeter_um / fingers


@dataclass(frozen=True)
class Widths:
    end_um: float           # z1, a diffusion at the end of a row of fingers
    inner_um: float         # z2, a diffusion shared by two fingers


# KIT WIDTHS
# The kit's pre-layout formulas give every diffusion one of two widths, z1 and z2,
# set on the .subckt line of each device.

def kit_widths(device="sg13_lv_pmos", kit=spice.KIT):
    if device not in DEVICES:
        raise DiffusionError(f"unknown device {device!r}; the kit's low-voltage devices are "
                             f"{', '.join(DEVICES)}")
    path = spice.models_folder(kit) / MODEL_FILE
    if not path.is_file():
        raise DiffusionError(f"kit {kit!r} has no {MODEL_FILE}")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{device}\s[^\n]*\n((?:\+[^\n]*\n)*)", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise DiffusionError(f"{path}: no .subckt {device}")
    values = {}
    for name in ("z1", "z2"):
        found = re.search(rf"\b{name}\s*=\s*([-+\d.eE]+)", match.group(1))
        if not found:
            raise DiffusionError(f"{path}: .subckt {device} sets no {name}")
        values[name] = float(found.group(1)) * 1e6
    if not all(value > 0 for value in values.values()):
        raise DiffusionError(f"{path}: diffusion widths {values} are not positive")
    return Widths(end_um=values["z1"], inner_um=values["z2"])


# STRIPS

def strip(w_um, width_um, shared):
    """One diffusion strip of finger width w_um, at a row end or shared by two fingers."""
    if not (w_um > 0 and width_um > 0):
        raise DiffusionError(f"strip of {w_um} um by {width_um} um")
    if shared:
        return Junction(w_um * width_um, 2 * width_um, 2 * w_um)
    return Junction(w_um * width_um, w_um + 2 * width_um, w_um)


def lone_finger(w_um, widths):
    """One finger with a row-end diffusion on each side, the kit's default for ng = 1."""
    return strip(w_um, widths.end_um, shared=False)


def node(fingers, w_um, strips, widths):
    """The diffusion of one node of a row of `fingers` fingers, over the strips it takes.

    Strips are numbered 0 to fingers from one end; 0 and fingers are row ends.
    """
    if fingers < 1:
        raise DiffusionError(f"a row needs at least one finger, got {fingers}")
    strips = sorted(set(strips))
    if not strips or strips[0] < 0 or strips[-1] > fingers:
        raise DiffusionError(f"strips {strips} do not lie in a row of {fingers} fingers")
    total = Junction(0.0, 0.0, 0.0)
    for index in strips:
        shared = 0 < index < fingers
        total += strip(w_um, widths.inner_um if shared else widths.end_um, shared)
    return total


# ARRANGEMENT OF THE CORE
# The layout and the capacitance of the tail node both follow these rules. A pair unit
# puts its sources on the odd strips, which are all shared, and a tail puts its drain
# (the tail node) on the odd strips for the same reason. A bleed unit has an even finger
# count and puts its drain (an IF node) on the odd strips, so its row ends are sources.

def pair_role(index):
    return "source" if index % 2 else "drain"


def tail_role(index):
    return "drain" if index % 2 else "source"


def bleed_role(index):
    return "drain" if index % 2 else "source"


def row(fingers, w_um, role, widths):
    """Source and drain diffusions of one generated row of fingers."""
    strips = {"source": [], "drain": []}
    for index in range(fingers + 1):
        strips[role(index)].append(index)
    return {name: node(fingers, w_um, indexes, widths) for name, indexes in strips.items()}


def core_junctions(sizes, widths):
    """Source and drain diffusions of one pair device and one tail device of the core."""
    unit = row(sizes.unit_fingers, sizes.pair.w_finger_um, pair_role, widths)
    tail = row(sizes.tail.fingers, sizes.tail.w_finger_um, tail_role, widths)
    pair = {name: junction * sizes.pair_units for name, junction in unit.items()}
    return {"pair": pair, "tail": tail}


def bleed_junctions(sizes, widths):
    """Source and drain diffusions of one bleed device, over all of its units."""
    unit = row(sizes.bleed_unit_fingers, sizes.bleed.w_finger_um, bleed_role, widths)
    return {name: junction * sizes.bleed_units for name, junction in unit.items()}
