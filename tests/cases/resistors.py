# ----------------------------------------------------------------------------
# resistors.py    single rppd drawings for the well and ring checks
# ----------------------------------------------------------------------------

import klayout.db as db

from genstack import tech, views
from genstack.analog import place_resistor
from genstack.devices import rppd
from genstack.route import Art
from genstack.wells import grow, guard_ring

WIDTH  = 500
LENGTH = 5000


def label(art, net, layer, box):
    centre = box.center()
    art.label(net, layer, centre.x, centre.y)


def write_resistor(path, cell="top", well=True, tied=True):
    """One rppd with its ends labelled P and M inside a GND ring.

    well=False leaves out the NWell and its ring. tied=False leaves out the
    vias that join the ring to P and labels the ring W instead.
    """
    resistor = rppd(WIDTH, LENGTH)
    if well:
        placed = place_resistor("R1", resistor, "P", "M", "P")
        art = placed.art
        label(art, "P", tech.METAL2_TEXT, placed.plus)
        label(art, "M", tech.METAL2_TEXT, placed.minus)
        if not tied:
            art.regions[tech.VIA1] = art.regions[tech.VIA1] & db.Region(resistor.art.bbox())
            ring = art.rings[0].box
            label(art, "W", tech.METAL1_TEXT, db.Box(ring.left, ring.bottom, ring.right, ring.bottom + 340))
        keep_out = grow(placed.outline, 1000)
    else:
        art = Art()
        art.place(resistor.art, 0, 0)
        art.devices["R1"] = resistor.art.bbox()
        label(art, "P", tech.METAL1_TEXT, resistor.plus)
        label(art, "M", tech.METAL1_TEXT, resistor.minus)
        keep_out = grow(resistor.art.bbox(), 1000)
    guard_ring(art, "guard", "GND", keep_out, ["R1"])
    return views.write_gds(art, cell, path)
