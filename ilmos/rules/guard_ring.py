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
    return [total * activ_box for total in transforms]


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


# RING SEARCH
def tie_ring(kind, tie, box, target, layers, quad_label, dbu):
    """Return (reason or None, line, chosen ring polygon or None)."""
    box_region = db.Region(box)
    enclosing = [polygon for polygon in tie.each() if in_hole(polygon, target)]

    # The quad's pSD can notch a ring that it overlaps, which opens the hole
    # around the quad. The ring's drawn Activ must therefore stay clear of the quad.
    clear = [
        polygon for polygon in enclosing
        if layers["Activ"].overlapping(db.Region(polygon)).interacting(box_region).is_empty()
    ]

    if clear:
        candidates = []
        for polygon in clear:
            ring = db.Region(polygon)
            metal = (layers["Metal1"] & ring).merged()
            metal_closed = any(in_hole(strap, box_region) for strap in metal.each())
            contacts = layers["Cont"].inside(metal).count()
            score = (metal_closed, contacts > 0, -hull(polygon).area())
            candidates.append((score, polygon, metal_closed, contacts))
        score, polygon, metal_closed, contacts = max(candidates, key=lambda item: item[0])

        if not metal_closed:
            reason = f"{kind} tie ring around {quad_label} has no closed Metal1 loop"
        elif contacts == 0:
            reason = f"{kind} tie ring around {quad_label} has no Cont"
        else:
            outer = polygon.bbox().to_dtype(dbu)
            line = (
                f"{kind} tie ring around {quad_label}: PASS, closed in Activ and Metal1, "
                f"{contacts} Cont, outer box ({outer.left:.3f}, {outer.bottom:.3f}) "
                f"to ({outer.right:.3f}, {outer.top:.3f}) um"
            )
            return None, line, polygon
        return reason, f"{kind} tie ring around {quad_label}: FAIL, {reason}", None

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
    for box in extents:
        if len(extents) == 1:
            quad_label = quad_name
        else:
            corner = box.to_dtype(dbu)
            quad_label = f"{quad_name} at ({corner.left:.3f}, {corner.bottom:.3f})"
        box_region = db.Region(box)

        reason, line, nwell_ring = tie_ring("N-well", nwell_tie, box, box_region, layers, quad_label, dbu)
        lines.append(line)
        if reason:
            reasons.append(reason)

        target = box_region if nwell_ring is None else box_region + hull(nwell_ring)
        reason, line, _ = tie_ring("substrate", substrate_tie, box, target, layers, quad_label, dbu)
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
