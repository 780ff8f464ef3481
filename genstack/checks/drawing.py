# ----------------------------------------------------------------------------
# drawing.py    layers and nets of a drawn cell, read from its GDS
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from genstack import tech


class InputError(Exception):
    pass


# Layers joined into nets: diffusion outside the gates, poly, contacts, metal
CONDUCTORS = (tech.GATPOLY, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.VIA2, tech.METAL3)
TEXTS      = {tech.METAL1: tech.METAL1_TEXT, tech.METAL2: tech.METAL2_TEXT, tech.METAL3: tech.METAL3_TEXT}


def load(gds_path, cell_name):
    """The layout and its top cell, refusing a missing file, a bad GDS or a missing cell."""
    path = Path(gds_path)
    if not path.is_file():
        raise InputError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {path}: {error}")
    if not layout.has_cell(cell_name):
        raise InputError(f"GDS {path} has no cell {cell_name}")
    return layout, layout.cell(cell_name)


def region(layout, cell, layer):
    """The merged shapes of one layer, flattened and scaled to nm."""
    index = layout.find_layer(*layer)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    scale = layout.dbu / tech.DBU
    if abs(scale - 1) > 1e-9:
        shapes = shapes.transformed(db.ICplxTrans(scale))
    return shapes.merged()


class Nets:
    """Connectivity from diffusion through contacts and vias to Metal3, named by the metal labels."""

    def __init__(self, layout, cell):
        # A flat copy, so that every net is one net of the whole cell. A placed
        # library cell (one with its own prBoundary) names nets in its own
        # terms, which its parent may join or rename, so its labels and those
        # of the cells inside it are left out.
        layout = layout.dup()
        cell = layout.cell(cell.name)
        boundary = layout.find_layer(*tech.BOUNDARY)
        placed = set()
        if boundary is not None:
            for child in cell.called_cells():
                if not layout.cell(child).shapes(boundary).is_empty():
                    placed |= {child} | set(layout.cell(child).called_cells())
        for text in TEXTS.values():
            index = layout.find_layer(*text)
            if index is not None:
                for child in placed:
                    layout.cell(child).shapes(index).clear()
        cell.flatten(-1, True)
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        l2n.threads = 1
        layers = {}
        for layer in (tech.ACTIV,) + CONDUCTORS:
            index = layout.find_layer(*layer)
            if index is None:
                index = layout.layer(*layer)
            layers[layer] = l2n.make_polygon_layer(index, tech.LAYER_NAMES[layer])
        diffusion = layers[tech.ACTIV] - layers[tech.GATPOLY]
        l2n.register(diffusion, "diffusion")
        for layer in CONDUCTORS:
            l2n.connect(layers[layer])
        l2n.connect(diffusion)
        l2n.connect(diffusion, layers[tech.CONT])
        l2n.connect(layers[tech.GATPOLY], layers[tech.CONT])
        l2n.connect(layers[tech.CONT], layers[tech.METAL1])
        l2n.connect(layers[tech.METAL1], layers[tech.VIA1])
        l2n.connect(layers[tech.VIA1], layers[tech.METAL2])
        l2n.connect(layers[tech.METAL2], layers[tech.VIA2])
        l2n.connect(layers[tech.VIA2], layers[tech.METAL3])
        for metal, text in TEXTS.items():
            index = layout.find_layer(*text)
            if index is not None:
                labels = l2n.make_text_layer(index, tech.LAYER_NAMES[text])
                l2n.connect(layers[metal], labels)
        l2n.extract_netlist()
        self.l2n = l2n
        self.metal1 = layers[tech.METAL1]

    def on_metal1(self, point):
        """Name of the Metal1 net at a point in nm: its label, '?' for an unlabelled net, None for no metal."""
        net = self.l2n.probe_net(self.metal1, db.DPoint(point.x * tech.DBU, point.y * tech.DBU))
        if net is None:
            return None
        return net.name or "?"

    def names(self):
        """Every name that a label gives a net, in lower case; a net with two labels gives both."""
        found = set()
        for circuit in self.l2n.netlist().each_circuit():
            for net in circuit.each_net():
                if net.name:
                    found |= {name.lower() for name in net.name.split(",")}
        return found

    def identity(self, point):
        """The extracted net at a point of Metal1 in nm, named or not, as a number; None for no metal."""
        net = self.l2n.probe_net(self.metal1, db.DPoint(point.x * tech.DBU, point.y * tech.DBU))
        return None if net is None else net.cluster_id
