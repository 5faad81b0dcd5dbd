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

    @property
    def unit_fingers(self):
        return self.pair.fingers // self.pair_units


def load_sizes(path=DEFAULT):
    path = Path(path)
    with path.open("rb") as handle:
        table = tomllib.load(handle)
    try:
        pair = table["pair"]
        sizes = CoreSizes(
            pair=Mos(float(pair["w_finger_um"]), float(pair["l_um"]), int(pair["fingers"])),
            pair_units=int(pair["units"]),
            dummy_fingers=int(table["dummy"]["fingers"]),
            tail=Mos(float(table["tail"]["w_finger_um"]), float(table["tail"]["l_um"]),
                     int(table["tail"]["fingers"])),
            load_w_um=float(table["load"]["w_um"]),
            load_l_um=float(table["load"]["l_um"]),
        )
    except KeyError as missing:
        raise ValueError(f"{path}: missing key {missing}") from None
    if sizes.pair_units < 1 or sizes.pair.fingers % sizes.pair_units:
        raise ValueError(f"{path}: {sizes.pair.fingers} pair fingers do not split into "
                         f"{sizes.pair_units} equal units")
    return sizes
