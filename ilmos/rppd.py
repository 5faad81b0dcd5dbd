import math
import re
from dataclasses import dataclass
from pathlib import Path

from ilmos import spice

SECTIONS = {None: "res_typ", "typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}
LENGTHS_UM = (4.0, 16.0)
V_IF = 0.4                  # V across the load when it is measured
LINEARITY = 1e-3            # a third length must lie on the line through the first two
PRINTED = re.compile(r"^r_(\d+)_ohm = ([-+0-9.eE]+)\s*$", re.MULTILINE)


class ResistorError(ValueError):
    pass


@dataclass(frozen=True)
class Load:
    """R(l) = per_um * l + ends of an rppd of one width, at one corner."""
    corner: str
    w_um: float
    per_um: float           # ohm/um
    ends: float             # ohm, both heads

    def resistance(self, l_um):
        if not l_um > 0:
            raise ResistorError(f"rppd length {l_um} um is not positive")
        return self.per_um * l_um + self.ends

    def length(self, r_ohm):
        l_um = (r_ohm - self.ends) / self.per_um
        if not l_um > 0:
            raise ResistorError(f"{r_ohm:g} ohm is below the heads of an rppd {self.w_um:g} um wide")
        return l_um


def section(res):
    if res not in SECTIONS:
        raise ResistorError(f"unknown rppd corner {res!r}; the kit has {', '.join(k for k in SECTIONS if k)}")
    return SECTIONS[res]


def read_resistances(log, count):
    found = {int(index): float(value) for index, value in PRINTED.findall(log)}
    if sorted(found) != list(range(1, count + 1)):
        raise ResistorError(f"the rppd run printed resistances {sorted(found)}, expected 1 to {count}")
    values = [found[index] for index in range(1, count + 1)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ResistorError(f"the rppd run printed {values}")
    return values


def fit(corner, w_um, lengths, values):
    (l_1, l_2, *rest), (r_1, r_2, *others) = lengths, values
    per_um = (r_2 - r_1) / (l_2 - l_1)
    load = Load(corner, w_um, per_um, r_1 - per_um * l_1)
    if not per_um > 0:
        raise ResistorError(f"{corner}: rppd resistance does not grow with length")
    for length, value in zip(rest, others):
        if abs(load.resistance(length) / value - 1) > LINEARITY:
            raise ResistorError(f"{corner}: rppd of {length} um reads {value:g} ohm, "
                                f"{load.resistance(length):g} ohm on the line")
    return load


def measure(corner, res, temperature, w_um, folder, kit=spice.KIT):
    """The load line of an rppd at one corner, from an operating point of the kit's model."""
    lengths = LENGTHS_UM + (sum(LENGTHS_UM) / 2,)
    deck = spice.render("rppd.sp.j2", section=section(res), temperature=temperature,
                        lengths=lengths, w_um=w_um, v_if=V_IF)
    log = spice.run(deck, Path(folder) / corner, "rppd", kit=kit)
    return fit(corner, w_um, lengths, read_resistances(log, len(lengths)))
