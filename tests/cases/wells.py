# ----------------------------------------------------------------------------
# wells.py    test layouts for the isolated-well check
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from genstack import tech

TUB        = 12000    # NWell ring outer size
RING       = 1060     # NWell ring width
TAP        = 340
TAP_INSET  = 390      # p-tap ring inside the NWell ring
DEVICE     = 1600     # device diffusion size
GATE       = 450
PITCH      = 20000    # tub to tub
CONT       = tech.CNT_A


@dataclass
class TubCase:
    """One isolated tub with its devices, drawn from plain shapes."""

    origin: tuple = (0, 0)
    devices: int = 1
    ptap: bool = True
    ntap: bool = True
    buried: bool = True
    ptap_metal: bool = True
    net: str = "S"
    ring_net: str = "D"
    gates: list = field(default_factory=lambda: ["G1", "G2", "G3"])


def ring(outer, width):
    return db.Region(outer) - db.Region(outer.enlarged(-width, -width))


def contact_on(cell, layout, box, net=None):
    """One contact in the box's lower left corner with Metal1 over it, labelled with a net."""
    x, y = box.left + tech.CNT_C, box.bottom + tech.CNT_C
    cut = db.Box(x, y, x + CONT, y + CONT)
    cell.shapes(layout.layer(*tech.CONT)).insert(cut)
    if net is not None:
        metal = cut.enlarged(60, 60)
        cell.shapes(layout.layer(*tech.METAL1)).insert(metal)
        cell.shapes(layout.layer(*tech.METAL1_TEXT)).insert(db.Text(net, metal.center().x, metal.center().y))


def draw_tub(layout, cell, case):
    ox, oy = case.origin
    outer = db.Box(ox, oy, ox + TUB, oy + TUB)
    cell.shapes(layout.layer(*tech.NWELL)).insert(ring(outer, RING))
    if case.buried:
        cell.shapes(layout.layer(*tech.NBULAY)).insert(outer.enlarged(-200, -200))

    # n-tap in the NWell ring
    if case.ntap:
        tap = outer.enlarged(-(RING - TAP) // 2, -(RING - TAP) // 2)
        cell.shapes(layout.layer(*tech.ACTIV)).insert(ring(tap, TAP))
        contact_on(cell, layout, db.Box(tap.left, tap.bottom, tap.left + TAP, tap.top), case.ring_net)

    # p-tap ring inside the tub
    inner = outer.enlarged(-RING - TAP_INSET, -RING - TAP_INSET)
    if case.ptap:
        cell.shapes(layout.layer(*tech.ACTIV)).insert(ring(inner, TAP))
        cell.shapes(layout.layer(*tech.PSD)).insert(ring(inner.enlarged(30, 30), TAP + 60))
        contact_on(cell, layout, db.Box(inner.left, inner.bottom, inner.left + TAP, inner.top),
                   case.net if case.ptap_metal else None)

    # devices in a row inside the p-tap ring
    for index in range(case.devices):
        left = inner.left + 1000 + index * 3000
        bottom = inner.bottom + 2000
        activ = db.Box(left, bottom, left + DEVICE, bottom + DEVICE)
        cell.shapes(layout.layer(*tech.ACTIV)).insert(activ)
        centre = activ.center().x
        poly = db.Box(centre - GATE // 2, activ.bottom - 180, centre + GATE // 2, activ.top + 700)
        cell.shapes(layout.layer(*tech.GATPOLY)).insert(poly)
        contact_on(cell, layout, db.Box(poly.left + 70, activ.top + 300, poly.right, poly.top), case.gates[index])
        cell.shapes(layout.layer(*tech.THICKGATEOX)).insert(activ.enlarged(300, 1000))


def substrate_ring(layout, cell, around, net="GND"):
    outer = around.enlarged(2000, 2000)
    cell.shapes(layout.layer(*tech.ACTIV)).insert(ring(outer, TAP))
    cell.shapes(layout.layer(*tech.PSD)).insert(ring(outer.enlarged(30, 30), TAP + 60))
    contact_on(cell, layout, db.Box(outer.left, outer.bottom, outer.left + TAP, outer.top), net)


def write_tubs(path, cell_name, cases):
    """A GDS of tubs side by side in a substrate ring."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(cell_name)
    extent = db.Box()
    for index, case in enumerate(cases):
        case.origin = (index * PITCH, 0)
        draw_tub(layout, cell, case)
        extent += db.Box(index * PITCH, 0, index * PITCH + TUB, TUB)
    substrate_ring(layout, cell, extent)
    layout.write(str(path))
    return path


def drop_tub_tie(source, path, cell_name, tub_index):
    """A copy of a built cell with the p-tap ring of one tub (counted from the left) taken away.

    The ring list beside the GDS is not copied, so the check can only see the drawing.
    """
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    activ = layout.layer(*tech.ACTIV)
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*tech.GATPOLY)))
    diffusion = db.Region(cell.begin_shapes_rec(activ)).merged()
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*tech.NWELL))).merged()
    tubs = sorted((polygon for polygon in nwell.each() if polygon.holes()), key=lambda polygon: polygon.bbox().left)
    hole = db.Region(db.Polygon(list(tubs[tub_index].each_point_hole(0))))
    ties = diffusion.not_interacting(gates) & hole
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(diffusion - ties)
    layout.write(str(path))
    return path
