import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "design" / "swgm_core.toml"


@dataclass(frozen=True)
class Mos:
    w_finger_um: float
    l_um: float
    fingers: int

    @property
    def w_um(self):
        return self.w_finger_um * self.fingers


@dataclass(frozen=True)
class CoreSizes:
    pair: Mos
    pair_units: int
    dummy_fingers: int
    tail: Mos
    load_w_um: float
    load_l_um: float
    bleed: Mos
    bleed_units: int

    @property
    def unit_fingers(self):
        return self.pair.fingers // self.pair_units

    @property
    def bleed_unit_fingers(self):
        return self.bleed.fingers // self.bleed_units


def mos(table):
    return Mos(float(table["w_finger_um"]), float(table["l_um"]), int(table["fingers"]))


def load_sizes(path=DEFAULT):
    path = Path(path)
    with path.open("rb") as handle:
        table = tomllib.load(handle)
    try:
        sizes = CoreSizes(
            pair=mos(table["pair"]),
            pair_units=int(table["pair"]["units"]),
            dummy_fingers=int(table["dummy"]["fingers"]),
            tail=mos(table["tail"]),
            load_w_um=float(table["load"]["w_um"]),
            load_l_um=float(table["load"]["l_um"]),
            bleed=mos(table["bleed"]),
            bleed_units=int(table["bleed"]["units"]),
        )
    except KeyError as missing:
        raise ValueError(f"{path}: missing key {missing}") from None
    if sizes.pair_units < 1 or sizes.pair.fingers % sizes.pair_units:
        raise ValueError(f"{path}: {sizes.pair.fingers} pair fingers do not split into "
                         f"{sizes.pair_units} equal units")
    # Every bleed unit must end in a source strip on both sides, so its drain (the IF
    # node) takes only shared strips.
    if sizes.bleed_units < 1 or sizes.bleed.fingers % sizes.bleed_units:
        raise ValueError(f"{path}: {sizes.bleed.fingers} bleed fingers do not split into "
                         f"{sizes.bleed_units} equal units")
    if sizes.bleed_unit_fingers % 2:
        raise ValueError(f"{path}: bleed units of {sizes.bleed_unit_fingers} fingers, "
                         f"which must be an even count")
    return sizes
