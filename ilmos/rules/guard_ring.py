import argparse
import os
import sys

import klayout.db as db

from ilmos import layers

# LAYERS
LAYERS = {
    "Activ": layers.ACTIV,
    "GatPoly": layers.GATPOLY,
    "Cont": layers.CONT,
    "Metal1": layers.METAL[1],
    "pSD": layers.PSD,
    "NWell": layers.NWELL,
}

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, length 6

# A ring that encloses the quad only after this closing is reported as a ring
# with a gap rather than as a missing ring. It changes the message, never the verdict.
GAP_BRIDGE_UM = 1.0

# BOUNDS
# The ring spaces are project bounds, the kit has none. The tie extensions are LU.d and
# LU.d1 of the SG13G2 Layout Rules, section 7.2.2 (Additional Rules for Substrate and NWell Ties).
NWELL_RING_SPACE_MAX_UM = 5.0  # quad Activ box to N-well ring inner edge, each side
SUBSTRATE_RING_SPACE_MAX_UM = 5.0  # quad NWell to substrate ring inner edge, each side
NWELL_TIE_EXTENSION_MAX_UM = 6.0  # LU.d
SUBSTRATE_TIE_EXTENSION_MAX_UM = 6.0  # LU.d1
GROWTH_STEP_UM = 0.21  # Act.b, minimum Activ space

RINGS = {
    "N-well": {
        "space": NWELL_RING_SPACE_MAX_UM, "extension": NWELL_TIE_EXTENSION_MAX_UM, "rule": "LU.d",
    },
    "substrate": {
        "space": SUBSTRATE_RING_SPACE_MAX_UM, "extension": SUBSTRATE_TIE_EXTENSION_MAX_UM, "rule": "LU.d1",
    },
}


class CheckError(Exception):
    pass


# READING
def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"cannot read GDS {path}: no such file")
    with open(path, "rb") as stream:
        start = stream.read(len(GDS_HEADER))
    if start != GDS_HEADER:
        raise CheckError(f"cannot read GDS {path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        message = str(error).removesuffix(" in Layout.read")
        raise CheckError(f"cannot read GDS {path}: {message}") from None
    return layout


def find_top(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"no cell {name} in GDS")
        return cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"GDS has {len(tops)} top cells ({names}), name one with --top")
    return tops[0]


# QUAD PLACEMENTS
def quad_extents(layout, top, quad_name, activ):
    quad = layout.cell(quad_name)
    if quad is None or quad.cell_index() == top.cell_index():
        raise CheckError(f"no instance of {quad_name} under {top.name}")

    activ_box = quad.bbox(activ)
    if activ_box.empty():
        raise CheckError(f"{quad_name} has no Activ")

    callers = set(quad.caller_cells())
    transforms = []

    def walk(cell, trans):
        for instance in cell.each_inst():
            for placement in instance.cell_inst.each_cplx_trans():
                total = trans * placement
                if instance.cell_index == quad.cell_index():
                    transforms.append(total)
                elif instance.cell_index in callers:
                    walk(layout.cell(instance.cell_index), total)

    walk(top, db.ICplxTrans())
    if not transforms:
        raise CheckError(f"no instance of {quad_name} under {top.name}")
    shapes = db.Region(quad.begin_shapes_rec(activ))
    return [(total * activ_box, shapes.transformed(total)) for total in transforms]


# REGIONS
def flat_layers(layout, top):
    regions = {}
    missing = []
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None or top.begin_shapes_rec(index).at_end():
            missing.append(f"{name} ({number}/{datatype})")
            continue
        regions[name] = db.Region(top.begin_shapes_rec(index)).merged()
    if missing:
        raise CheckError(f"no {', '.join(missing)} shapes under {top.name}")
    return regions


def in_hole(polygon, target):
    for hole in db.Region(polygon).holes().each():
        if (target - db.Region(hole)).is_empty():
            return True
    return False


def hull(polygon):
    return db.Region(polygon).hulls()


def hole_box(polygon, target):
    for hole in db.Region(polygon).holes().each():
        if (target - db.Region(hole)).is_empty():
            return hole.bbox()


def widest_gap(reference, hole):
    gaps = {
        "left": reference.left - hole.left,
        "bottom": reference.bottom - hole.bottom,
        "right": hole.right - reference.right,
        "top": hole.top - reference.top,
    }
    return max(gaps.items(), key=lambda item: item[1])


def uncovered(ring, contacts, reach, dbu):
    # Grow the Cont in square mode (2) in steps of the Activ space and clip to the ring after
    # every step, as the kit's own LU deck does. A single sizing by the full reach would let a
    # Cont cover Activ on the far side of the hole. Square mode measures a straight run exactly.
    step = int(round(GROWTH_STEP_UM / dbu))
    remaining = int(round(reach / dbu))
    covered = contacts & ring
    while remaining > 0:
        size = min(step, remaining)
        covered = covered.sized(size, size, 2) & ring
        remaining -= size
    return ring - covered


# RING SEARCH
def judge(kind, polygon, box_region, target, well, reference, layers, quad_label, dbu):
    """Return (score, reason or None, line) for one closed ring around the quad."""
    bounds = RINGS[kind]
    ring = db.Region(polygon)
    metal = (layers["Metal1"] & ring).merged()
    metal_closed = any(in_hole(strap, box_region) for strap in metal.each())
    contacts = layers["Cont"].inside(metal).count()
    same_well = well is None or (ring - well).is_empty()

    side, gap = widest_gap(reference, hole_box(polygon, target))
    gap_um = gap * dbu
    spaced = gap <= int(round(bounds["space"] / dbu))

    bare = uncovered(ring, layers["Cont"], bounds["extension"], dbu)
    spot = bare.bbox().to_dtype(dbu)

    from_what = "Activ" if kind == "N-well" else "NWell"
    checks = [
        (metal_closed, "has no closed Metal1 loop"),
        (contacts > 0, "has no Cont"),
        (same_well, f"is not in the NWell of {quad_label} (same well)"),
        (spaced, (
            f"is {gap_um:.3f} um from {quad_label} {from_what} on the {side}, "
            f"over the {bounds['space']} um {kind} ring space"
        )),
        (bare.is_empty(), (
            f"has Activ more than {bounds['extension']} um from a Cont ({bounds['rule']}) "
            f"within ({spot.left:.3f}, {spot.bottom:.3f}) to ({spot.right:.3f}, {spot.top:.3f}) um"
        )),
    ]
    score = tuple(ok for ok, _ in checks) + (-hull(polygon).area(),)
    failed = [message for ok, message in checks if not ok]
    if failed:
        reason = f"{kind} tie ring around {quad_label} {failed[0]}"
        return score, reason, f"{kind} tie ring around {quad_label}: FAIL, {reason}"

    outer = polygon.bbox().to_dtype(dbu)
    line = (
        f"{kind} tie ring around {quad_label}: PASS, closed in Activ and Metal1, "
        f"{contacts} Cont, largest gap {gap_um:.3f} um on the {side}, "
        f"outer box ({outer.left:.3f}, {outer.bottom:.3f}) to ({outer.right:.3f}, {outer.top:.3f}) um"
    )
    return score, None, line


def tie_ring(kind, tie, box, target, well, reference, layers, quad_label, dbu):
    """Return (reason or None, line, chosen ring polygon or None).

    The N-well ring must lie in `well`, and its gaps are measured from `reference`.
    """
    box_region = db.Region(box)
    enclosing = [polygon for polygon in tie.each() if in_hole(polygon, target)]

    # The quad's pSD can notch a ring that it overlaps, which opens the hole
    # around the quad. The ring's drawn Activ must therefore stay clear of the quad.
    clear = [
        polygon for polygon in enclosing
        if layers["Activ"].overlapping(db.Region(polygon)).interacting(box_region).is_empty()
    ]

    # Of several closed rings the one that meets the most checks, in order, is judged.
    if clear:
        candidates = [
            (*judge(kind, polygon, box_region, target, well, reference, layers, quad_label, dbu), polygon)
            for polygon in clear
        ]
        _, reason, line, polygon = max(candidates, key=lambda item: item[0])
        return reason, line, polygon

    centre = db.Region(db.Box(box.center(), box.center()).enlarged(1, 1))
    around = [
        polygon for polygon in tie.each()
        if polygon.holes() > 0 and (centre - hull(polygon)).is_empty()
    ]
    holds_quad = [polygon for polygon in tie.each() if in_hole(polygon, box_region)]
    bridge = int(round(GAP_BRIDGE_UM / dbu))
    bridged = tie.sized(bridge).sized(-bridge)

    if enclosing:
        reason = f"{kind} tie ring does not enclose {quad_label}"
    elif holds_quad:
        reason = f"{kind} tie ring does not enclose the N-well tie ring"
    elif around:
        reason = f"{kind} tie ring does not enclose {quad_label}"
    elif any(in_hole(polygon, box_region) for polygon in bridged.each()):
        reason = f"{kind} tie ring around {quad_label} has a gap"
    else:
        reason = f"no closed {kind} tie ring around {quad_label}"
    return reason, f"{kind} tie ring around {quad_label}: FAIL, {reason}", None


def run_checks(path, top_name, quad_name, lines):
    layout = read_layout(path)
    top = find_top(layout, top_name)
    layers = flat_layers(layout, top)
    activ_index = layout.find_layer(*LAYERS["Activ"])
    extents = quad_extents(layout, top, quad_name, activ_index)
    dbu = layout.dbu

    nwell_tie = ((layers["Activ"] & layers["NWell"]) - layers["pSD"] - layers["GatPoly"]).merged()
    substrate_tie = ((layers["Activ"] & layers["pSD"]) - layers["NWell"] - layers["GatPoly"]).merged()

    reasons = []
    for box, quad_activ in extents:
        if len(extents) == 1:
            quad_label = quad_name
        else:
            corner = box.to_dtype(dbu)
            quad_label = f"{quad_name} at ({corner.left:.3f}, {corner.bottom:.3f})"
        box_region = db.Region(box)

        # Quad well
        holders = [
            polygon for polygon in layers["NWell"].each() if (quad_activ - db.Region(polygon)).is_empty()
        ]
        if holders:
            well = db.Region(holders[0])
            well_box = holders[0].bbox()
        else:
            reason = f"Activ of {quad_label} is not inside one NWell"
            lines.append(f"NWell of {quad_label}: FAIL, {reason}")
            reasons.append(reason)
            well = None
            well_box = box

        reason, line, nwell_ring = tie_ring(
            "N-well", nwell_tie, box, box_region, well, box, layers, quad_label, dbu,
        )
        lines.append(line)
        if reason:
            reasons.append(reason)

        target = box_region if nwell_ring is None else box_region + hull(nwell_ring)
        reason, line, _ = tie_ring(
            "substrate", substrate_tie, box, target, None, well_box, layers, quad_label, dbu,
        )
        lines.append(line)
        if reason:
            reasons.append(reason)
    return reasons


def check(path, top=None, quad="swgm_core_quad"):
    lines = []
    try:
        reasons = run_checks(os.fspath(path), top, quad, lines)
    except CheckError as error:
        reasons = [str(error)]
    except Exception as error:
        reasons = [f"internal error {type(error).__name__}: {error}"]

    if reasons:
        lines.append("guard ring FAIL: " + "; ".join(reasons))
        return False, lines
    lines.append("guard ring PASS")
    return True, lines


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"guard ring FAIL: {message}")
        sys.exit(1)


def main(argv=None):
    parser = Parser(
        prog="python -m ilmos.rules.guard_ring",
        description="Check the N-well and substrate tie rings around the transconductor quad.",
    )
    parser.add_argument("gds")
    parser.add_argument("--top", default=None, help="top cell, when the GDS has more than one")
    parser.add_argument("--quad", default="swgm_core_quad", help="cell that the rings must enclose")
    arguments = parser.parse_args(argv)

    ok, lines = check(arguments.gds, top=arguments.top, quad=arguments.quad)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
