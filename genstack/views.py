# ----------------------------------------------------------------------------
# views.py    GDS writer and the ring list beside it
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db

from . import tech


CUT_LAYERS = (tech.CONT, tech.VIA1, tech.VIA2)


def fill_cell(layout, cell, art, made):
    """Write a shape set into a cell; each placed cell is written once and referenced."""
    for layer, region in sorted(art.regions.items()):
        index = layout.layer(*layer)
        merged = region.merged() if layer not in CUT_LAYERS else region
        cell.shapes(index).insert(merged)
    for label in art.labels:
        cell.shapes(layout.layer(*label.layer)).insert(db.Text(label.text, label.x, label.y))
    for instance in art.instances:
        child = made.get(instance.cell)
        if child is None:
            child = layout.create_cell(instance.cell)
            made[instance.cell] = child
            fill_cell(layout, child, instance.art, made)
        cell.insert(db.CellInstArray(child.cell_index(), instance.trans))


def layout_of(art, cell_name):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(cell_name)
    fill_cell(layout, cell, art, {cell_name: cell})
    return layout, cell


def off_grid(art):
    """Shapes with a vertex off the 5 nm grid, placed cells included; the writer refuses them."""
    bad = []
    for layer in art.layers():
        for polygon in art.flat(layer).each():
            if any(point.x % tech.GRID or point.y % tech.GRID for point in polygon.each_point_hull()):
                bad.append((layer, polygon.bbox()))
    return bad


def write_gds(art, cell_name, path):
    if bad := off_grid(art):
        layer, box = bad[0]
        raise ValueError(f"{cell_name}: {len(bad)} shapes off the 5 nm grid, first on {tech.LAYER_NAMES.get(layer, layer)} at {box}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout, _ = layout_of(art, cell_name)
    layout.write(str(path))
    rings = {
        "cell": cell_name,
        "rings": [{"name": ring.name, "kind": ring.kind, "net": ring.net,
                   "box": [ring.box.left, ring.box.bottom, ring.box.right, ring.box.top],
                   "width": ring.width, "devices": ring.devices} for ring in art.rings],
        "devices": [{"name": name, "box": [box.left, box.bottom, box.right, box.top]} for name, box in art.devices.items()],
    }
    path.with_suffix(".rings.json").write_text(json.dumps(rings, indent=1) + "\n")
    return path
