import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ilmos.layers import (ACTIV, CONT, GATPOLY, LABEL, METAL, NWELL, POLYRES, PSD,
                          VIA)


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    device: str          # schematic name, or a dummy name from DUMMIES
    gate: str
    source: str
    drain: str
    x: float             # gate centre, um
    y: float
    w: float             # um
    l: float


@dataclass(frozen=True)
class SchematicDevice:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


UNMATCHED = "unmatched"          # a finger whose nets fit no schematic device
DUMMIES = {("PMOS", "VDD"): "dummy", ("NMOS", "VSS"): "bleed_dummy"}  # every terminal on the supply


# SCHEMATIC
DEVICE_LINE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b",
                         re.IGNORECASE)


def schematic_devices(path):
    """The MOS devices of the xschem netlist of the core, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"schematic netlist {path} is missing (run make netlist)")
    devices = {}
    for line in path.read_text().splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            name, drain, gate, source, bulk, model = match.groups()
            devices[name] = SchematicDevice(name, drain, gate, source, bulk, model)
    if not devices:
        raise MeasureError(f"{path} holds no sg13_lv MOS device")
    return devices


# EXTRACTION
def top_labels(layout, top):
    """Copy the top cell's own texts to fresh layers, so the generators' pin texts
    inside the device cells cannot name a net."""
    copies = {}
    for level, info in LABEL.items():
        source = layout.find_layer(*info)
        target = layout.insert_layer(db.LayerInfo(1000 + level, 0))
        if source is not None:
            for shape in top.shapes(source).each():
                if shape.is_text():
                    top.shapes(target).insert(shape.text)
        copies[level] = target
    return copies


def extract(path, top_name="swgm_core"):
    """The flat netlist of the layout as KLayout extracts it, with its extractor.

    The circuit belongs to the extractor and dies with it, so both are returned.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"GDS {path} is missing (run make layout)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"cannot read GDS {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise MeasureError(f"{path} holds no cell {top_name}")
    labels = top_labels(layout, top)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(info, name):
        return l2n.make_layer(layout.layer(*info), name)

    activ = drawn(ACTIV, "activ")
    gatpoly = drawn(GATPOLY, "gatpoly")
    polyres = drawn(POLYRES, "polyres")
    psd = drawn(PSD, "psd")
    nwell = drawn(NWELL, "nwell")
    cont = drawn(CONT, "cont")
    metal = {level: drawn(info, f"metal{level}") for level, info in METAL.items()}
    via = {level: drawn(info, f"via{level}") for level, info in VIA.items()}
    text = {level: l2n.make_text_layer(index, f"label{level}") for level, index in labels.items()}

    # DERIVED LAYERS
    pgate = activ & gatpoly & psd & nwell
    pdiff = (activ & psd & nwell) - gatpoly
    ngate = (activ & gatpoly) - psd - nwell
    ndiff = activ - psd - nwell - gatpoly
    ntap = (activ & nwell) - psd - gatpoly
    ptap = (activ & psd) - nwell - gatpoly
    poly = gatpoly - polyres
    for region, name in ((pgate, "pgate"), (pdiff, "pdiff"), (ngate, "ngate"), (ndiff, "ndiff"),
                         (ntap, "ntap"), (ptap, "ptap"), (poly, "poly")):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": pdiff, "G": pgate, "P": poly, "W": nwell})
    # the substrate is not a layer here, so the nMOS fingers have no bulk terminal
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": ndiff, "G": ngate, "P": poly})

    # CONNECTIVITY
    for layer in (poly, pdiff, ndiff, ntap, ptap, nwell, cont) + tuple(metal.values()):
        l2n.connect(layer)
    for lower in (poly, pdiff, ndiff, ntap, ptap):
        l2n.connect(lower, cont)
    l2n.connect(ntap, nwell)
    l2n.connect(cont, metal[1])
    for level, layer in via.items():
        l2n.connect(layer)
        l2n.connect(metal[level], layer)
        l2n.connect(layer, metal[level + 1])
    for level, layer in text.items():
        l2n.connect(metal[level], layer)

    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top_name)
    if circuit is None:
        raise MeasureError(f"no circuit {top_name} after extraction")
    return l2n, circuit


def fingers(gds, schematic, top_name="swgm_core"):
    """Every extracted MOS finger, named after the schematic device whose nets it has."""
    devices = schematic_devices(schematic)
    l2n, circuit = extract(gds, top_name)
    found = []
    for device in circuit.each_device():
        nets = {terminal: device.net_for_terminal(terminal) for terminal in ("S", "G", "D")}
        if any(net is None for net in nets.values()):
            raise MeasureError(f"finger {device.id()} has an unconnected terminal")
        gate = nets["G"].expanded_name()
        ends = {nets["S"].expanded_name(), nets["D"].expanded_name()}
        centre = device.trans.disp
        supply = gate if ends == {gate} else None
        dummy = DUMMIES.get((device.device_class().name, supply))
        if dummy:
            name, source, drain = dummy, supply, supply
        else:
            matches = [item for item in devices.values()
                       if item.gate == gate and {item.source, item.drain} == ends]
            if len(matches) == 1:
                name, source, drain = matches[0].name, matches[0].source, matches[0].drain
            else:
                # LVS judges a wrong net; the report lists such a finger as it is
                name = UNMATCHED
                source, drain = (sorted(ends) * 2)[:2]
        found.append(Finger(name, gate, source, drain, centre.x, centre.y,
                            device.parameter("W"), device.parameter("L")))
    if not found:
        raise MeasureError(f"no MOS finger extracted from {gds}")
    return found


# COMMON CENTROID
PAIRS = (("M1", "M2"), ("M4", "M5"))
BLEED = ("M7", "M8")
MOMENTS = ("x", "y", "xx", "xy", "yy")


def moments(found, device, centre):
    """First and second moments of a device's fingers about centre, in um and um2."""
    points = [(finger.x - centre[0], finger.y - centre[1])
              for finger in found if finger.device == device]
    if not points:
        raise MeasureError(f"no finger of {device} in the layout")
    return {
        "x": sum(x for x, _ in points),
        "y": sum(y for _, y in points),
        "xx": sum(x * x for x, _ in points),
        "xy": sum(x * y for x, y in points),
        "yy": sum(y * y for _, y in points),
    }


QUAD = tuple(name for pair in PAIRS for name in pair)


def pair_centre(found, devices=QUAD, what="pair"):
    """Mean position of all fingers of the devices, in um."""
    points = [(finger.x, finger.y) for finger in found if finger.device in devices]
    if not points:
        raise MeasureError(f"no {what} finger in the layout")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def device_moments(found, devices=QUAD, what="pair"):
    """Finger count, first moment (um) and centroid offset (um) of each device about the
    centre of all their fingers.

    Zero for every device means that the devices share one centroid. The pair
    differences alone would miss a pair that is shifted as a whole.
    """
    centre = pair_centre(found, devices, what)
    rows = {}
    for name in devices:
        first = moments(found, name, centre)
        count = sum(1 for finger in found if finger.device == name)
        rows[name] = {"fingers": count, "x": first["x"], "y": first["y"],
                      "dx": first["x"] / count, "dy": first["y"] / count}
    return rows


def pair_moments(found):
    """Moment differences of each pair and of the difference of the pairs.

    The moments are taken about the centre of all pair fingers, so a gradient of
    first or second order leaves an offset in a pair in proportion to its row.
    """
    centre = pair_centre(found)
    each = {name: moments(found, name, centre) for name in QUAD}
    rows = {}
    for first, second in PAIRS:
        rows[f"{first} - {second}"] = {key: each[first][key] - each[second][key]
                                       for key in MOMENTS}
    (a, b), (c, d) = PAIRS
    rows[f"({a} - {b}) - ({c} - {d})"] = {
        key: each[a][key] - each[b][key] - each[c][key] + each[d][key] for key in MOMENTS}
    return rows


def bleed_moments(found):
    """Moment differences of M7 and M8 about the centre of their fingers."""
    centre = pair_centre(found, BLEED, "bleed")
    first, second = (moments(found, name, centre) for name in BLEED)
    return {f"{BLEED[0]} - {BLEED[1]}": {key: first[key] - second[key] for key in MOMENTS}}
