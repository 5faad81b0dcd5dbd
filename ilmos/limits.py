import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ilmos import spice

MOS_SECTIONS = ("tt", "ss", "ff", "sf", "fs")     # mos_<process> in cornerMOSlv.lib
RES_SECTIONS = ("typ", "bcs", "wcs")              # res_<res> in cornerRES.lib


class LimitsError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    res: str


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise LimitsError(f"{path} not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LimitsError(f"{path}: unparsed ({error})") from None


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{where} = {value!r} is not a number")
    return float(value)


def corner(entry, name):
    process = entry.get("process")
    if process not in MOS_SECTIONS:
        raise LimitsError(f"corner {name}: process {process!r} has no section in cornerMOSlv.lib")
    res = entry.get("res", "typ")
    if res not in RES_SECTIONS:
        raise LimitsError(f"corner {name}: res {res!r} has no section in cornerRES.lib")
    vdd = number(entry.get("vdd"), f"corner {name} vdd")
    if vdd <= 0:
        raise LimitsError(f"corner {name}: vdd = {vdd} V is not positive")
    return Corner(name, process, vdd, number(entry.get("temp"), f"corner {name} temp"), res)


def read_corners(path, kit=spice.KIT):
    """Every corner of a limits file, in its order, with the parsed file."""
    table = read_table(path)
    if table.get("kit") != kit:
        raise LimitsError(f"{path} names kit {table.get('kit')!r}, and ILMOS runs on {kit}")
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise LimitsError(f"{path} has no [[corner]] table")
    names = [entry.get("name") for entry in entries]
    if len(set(names)) != len(names) or not all(isinstance(name, str) for name in names):
        raise LimitsError(f"{path}: corner names {names} are not distinct names")
    return [corner(entry, name) for entry, name in zip(entries, names)], table
