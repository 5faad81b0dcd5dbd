import sys
from pathlib import Path

import klayout.db as db

from ilmos.layers import ACTIV, CONT, GATPOLY, METAL, NWELL, PSD

METAL1 = METAL[1]

NWELL_INNER = (-1.5, -1.5, 5.5, 3.5)  # quad Activ is (0, 0) to (4, 2)
SUBSTRATE_INNER = (-3.5, -3.5, 7.5, 5.5)
RING_WIDTH = 0.5
CONT_SIZE = 0.16
CONT_PITCH = 0.5
SECOND_QUAD = (20.0, 0.0)


# DRAWING HELPERS
def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


def frame(cell, layer, inner, width, gap=0.0, gap_side="right"):
    """Draws a rectangular loop outside `inner`, cut by a gap at the middle of one side."""
    left, bottom, right, top = inner
    outer = (left - width, bottom - width, right + width, top + width)
    box(cell, layer, outer[0], outer[1], outer[2], bottom)
    box(cell, layer, outer[0], top, outer[2], outer[3])
    middle = (bottom + top) / 2
    for side, (x1, x2) in (("left", (outer[0], left)), ("right", (right, outer[2]))):
        if gap and side == gap_side:
            box(cell, layer, x1, bottom, x2, middle - gap / 2)
            box(cell, layer, x1, middle + gap / 2, x2, top)
        else:
            box(cell, layer, x1, bottom, x2, top)


def contact_cell(layout):
    cell = layout.cell("ring_cont")
    if cell is None:
        cell = layout.create_cell("ring_cont")
        half = CONT_SIZE / 2
        box(cell, CONT, -half, -half, half, half)
    return cell


def contact_rows(cell, inner, width):
    """Places Cont arrays along the centre line of a loop drawn by frame()."""
    layout = cell.layout()
    contact = contact_cell(layout).cell_index()
    left, bottom, right, top = inner
    middle = width / 2
    rows = (
        ((left - middle, bottom - middle), (1, 0), right - left + width),
        ((left - middle, top + middle), (1, 0), right - left + width),
        ((left - middle, bottom + CONT_PITCH), (0, 1), top - bottom - CONT_PITCH),
        ((right + middle, bottom + CONT_PITCH), (0, 1), top - bottom - CONT_PITCH),
    )
    for (x, y), (dx, dy), length in rows:
        count = int(length / CONT_PITCH + 1e-6)
        origin = db.DVector(x, y).to_itype(layout.dbu)
        step = db.DVector(dx * CONT_PITCH, dy * CONT_PITCH).to_itype(layout.dbu)
        cell.insert(db.CellInstArray(contact, db.Trans(origin), step, db.Vector(), count, 1))


def grow(inner, amount):
    left, bottom, right, top = inner
    return (left - amount, bottom - amount, right + amount, top + amount)


# CELLS
def quad_cell(layout, gates=True):
    cell = layout.create_cell("swgm_core_quad")
    box(cell, ACTIV, 0.0, 0.0, 4.0, 2.0)
    box(cell, PSD, -0.2, -0.2, 4.2, 2.2)
    box(cell, NWELL, -0.6, -0.6, 4.6, 2.6)
    if gates:
        for x in (0.8, 1.6, 2.4, 3.2):
            box(cell, GATPOLY, x - 0.065, -0.3, x + 0.065, 2.3)
    return cell


def switch_cell(layout, gates=True):
    """A pMOS with a tie ring of its own, beside the rings."""
    cell = layout.create_cell("swgm_core_switch")
    box(cell, ACTIV, 0.0, 0.0, 2.0, 1.0)
    box(cell, PSD, -0.2, -0.2, 2.2, 1.2)
    box(cell, NWELL, -1.6, -1.6, 3.6, 2.6)
    if gates:
        box(cell, GATPOLY, 0.935, -0.3, 1.065, 1.3)
    inner = (-0.8, -0.8, 2.8, 1.8)
    frame(cell, ACTIV, inner, 0.4)
    frame(cell, METAL1, inner, 0.4)
    contact_rows(cell, inner, 0.4)
    return cell


def load_cell(layout, gates=True):
    cell = layout.create_cell("swgm_core_load")
    if gates:
        box(cell, GATPOLY, 0.0, 0.0, 0.5, 3.0)
    box(cell, PSD, -0.2, -0.2, 0.7, 3.2)
    return cell


def nwell_ring(cell, inner=NWELL_INNER, width=RING_WIDTH, gap=0.0, metal_gap=0.0, contacts=True, metal=True):
    frame(cell, ACTIV, inner, width, gap)
    if metal:
        frame(cell, METAL1, inner, width, metal_gap, gap_side="left")
    if contacts:
        contact_rows(cell, inner, width)


def nwell_cover(cell, inner=NWELL_INNER, width=RING_WIDTH):
    box(cell, NWELL, *grow(inner, width + 0.5))


def substrate_ring(cell, inner=SUBSTRATE_INNER, width=RING_WIDTH, gap=0.0, contacts=True):
    frame(cell, ACTIV, inner, width, gap)
    frame(cell, PSD, grow(inner, -0.2), width + 0.4)
    frame(cell, METAL1, inner, width)
    if contacts:
        contact_rows(cell, inner, width)


def place(parent, child, x=0.0, y=0.0, rotation=0, mirror=False):
    trans = db.DTrans(rotation, mirror, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), trans))


# LAYOUTS
def core(
    nwell_rings=({},), substrate=True, substrate_gap=0.0, gates=True, quads=((0.0, 0.0),), poly_cut=False,
):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("swgm_core")
    quad = quad_cell(layout, gates)
    for x, y in quads:
        place(top, quad, x, y)

    for ring in nwell_rings:
        nwell_ring(top, **ring)
    nwell_cover(top)
    if substrate:
        substrate_ring(top, gap=substrate_gap)
    if poly_cut:
        box(top, GATPOLY, -2.2, 1.0, -1.3, 1.13)

    place(top, switch_cell(layout, gates), 11.0, 0.0)
    place(top, load_cell(layout, gates), 11.0, -5.0)
    return layout


def hierarchical_core():
    """Quad and rings one level down, mirrored and rotated on the way to the top."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("swgm_core")
    centre = layout.create_cell("swgm_core_centre")
    rings = layout.create_cell("swgm_core_rings")

    place(centre, quad_cell(layout), 0.0, 2.0, mirror=True)
    nwell_ring(rings)
    nwell_cover(rings)
    substrate_ring(rings)
    place(centre, rings)

    place(top, centre, 20.0, 5.0, rotation=1)
    place(top, switch_cell(layout), 28.0, 0.0)
    place(top, load_cell(layout), 28.0, -5.0)
    return layout


def swapped_rings():
    """Substrate ring next to the quad and the N-well ring outside it, each in a well of its own."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("swgm_core")
    place(top, quad_cell(layout))
    substrate_ring(top, inner=NWELL_INNER)
    nwell_ring(top, inner=SUBSTRATE_INNER)
    frame(top, NWELL, grow(SUBSTRATE_INNER, -0.5), RING_WIDTH + 1.0)
    return layout


def without_quad(keep_cell):
    layout = core()
    quad = layout.cell("swgm_core_quad")
    top = layout.cell("swgm_core")
    for instance in list(top.each_inst()):
        if instance.cell_index == quad.cell_index():
            instance.delete()
    if not keep_cell:
        layout.delete_cell(quad.cell_index())
    return layout


INNER = {"inner": (-1.0, -1.0, 5.0, 3.0), "width": 0.3}  # 0.2 um inside the standard ring
BARE = {"contacts": False, "metal": False}

CASES = {
    "ring_pass": lambda: core(),
    "ring_pass_hierarchy": hierarchical_core,
    "ring_double_inner_bare": lambda: core(nwell_rings=({}, {**INNER, **BARE})),
    "ring_double_outer_bare": lambda: core(nwell_rings=(BARE, INNER)),
    "ring_nwell_gap": lambda: core(nwell_rings=({"gap": 0.5},)),
    "ring_nwell_gap_1dbu": lambda: core(nwell_rings=({"gap": 0.001},)),
    "ring_nwell_gap_5nm": lambda: core(nwell_rings=({"gap": 0.005},)),
    "ring_nwell_gap_1900nm": lambda: core(nwell_rings=({"gap": 1.9},)),
    "ring_nwell_gap_2100nm": lambda: core(nwell_rings=({"gap": 2.1},)),
    "ring_nwell_poly_cut": lambda: core(poly_cut=True),
    "ring_rings_swapped": swapped_rings,
    "ring_substrate_gap": lambda: core(substrate_gap=0.5),
    "ring_nwell_missing": lambda: core(nwell_rings=()),
    "ring_substrate_missing": lambda: core(substrate=False),
    "ring_nwell_no_cont": lambda: core(nwell_rings=({"contacts": False},)),
    "ring_nwell_metal_gap": lambda: core(nwell_rings=({"metal_gap": 0.5},)),
    "ring_quad_pokes_10nm": lambda: core(nwell_rings=({"inner": (-1.5, -1.5, 3.99, 3.5)},)),
    "ring_quad_touches": lambda: core(nwell_rings=({"inner": (-1.5, -1.5, 4.0, 3.5)},)),
    "ring_quad_clear_1dbu": lambda: core(nwell_rings=({"inner": (-1.5, -1.5, 4.001, 3.5)},)),
    "ring_two_quads_second_bare": lambda: core(quads=((0.0, 0.0), SECOND_QUAD)),
    "ring_two_quads_first_bare": lambda: core(quads=(SECOND_QUAD, (0.0, 0.0))),
    "ring_no_gatpoly": lambda: core(gates=False),
    "ring_no_quad": lambda: without_quad(keep_cell=False),
    "ring_quad_unplaced": lambda: without_quad(keep_cell=True),
}


def save(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False  # keeps the output byte-stable
    options.gds2_libname = "make_ring_cases"
    layout.write(str(path), options)


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, build in CASES.items():
        path = folder / f"{name}.gds"
        save(build(), path)
        written.append(path)

    garbled = folder / "ring_garbled_text.gds"
    garbled.write_text("Not a GDS stream. Written by make_ring_cases.py as a garbled input.\n")
    written.append(garbled)

    empty = folder / "ring_empty.gds"
    empty.write_bytes(b"")
    written.append(empty)

    truncated = folder / "ring_truncated.gds"
    whole = (folder / "ring_pass.gds").read_bytes()
    truncated.write_bytes(whole[: len(whole) // 2])
    written.append(truncated)
    return written


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    for path in write_cases(target):
        print(f"{path} ({path.stat().st_size} bytes)")
