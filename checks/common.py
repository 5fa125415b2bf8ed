import os

import klayout.db as db

from layers import DRAWN


class CheckError(Exception):
    """A check that cannot run, which fails"""


class Result:
    def __init__(self, rule, status, text):
        if status not in ("pass", "fail", "n/a"):
            raise ValueError(f"unknown status {status}")
        self.rule = rule
        self.status = status
        self.text = text

    def line(self, cell):
        return f"{cell:<20} {self.rule:<12} {self.status:<5} {self.text}"


def load(path):
    """The layout of the GDS at PATH and its one top cell"""
    if not os.path.isfile(path):
        raise CheckError(f"{path} is missing")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        first = str(error).splitlines()[0] if str(error) else "unreadable"
        raise CheckError(f"{path} cannot be read: {first}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, where one is expected")
    top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"{path} holds no shapes")
    return layout, top


def region(layout, cell, name):
    """The merged shapes of the drawing layer NAME in CELL and below"""
    number, datatype = DRAWN[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    """A length in database units as um"""
    return value * layout.dbu


def point_text(layout, point):
    return f"({um(layout, point.x):.3f}, {um(layout, point.y):.3f})"


def box_text(layout, box):
    return (f"({um(layout, box.left):.3f}, {um(layout, box.bottom):.3f}) to "
            f"({um(layout, box.right):.3f}, {um(layout, box.top):.3f})")


# CONNECTIVITY
# Flat nets of the whole cell, named by the labels of the top cell alone.
# A leaf's own labels (inp, vdd) would give a block's net a second name, so
# they are left out by copying the top cell's texts to a spare datatype.
class Connectivity:
    def __init__(self, layout, top):
        from layers import CUTS, METALS, TEXT

        self.layout = layout
        self.top = top
        texts = {}
        for metal, (number, datatype) in TEXT.items():
            spare = layout.layer(number, 1000 + datatype)
            source = layout.find_layer(number, datatype)
            if source is not None:
                for shape in top.shapes(source).each():
                    if shape.is_text():
                        top.shapes(spare).insert(shape.text)
            texts[metal] = spare

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name in ["Activ", "GatPoly", "Cont", "pSD", "NWell", *METALS, *CUTS]:
            number, datatype = DRAWN[name]
            index = layout.find_layer(number, datatype)
            if index is None:
                index = layout.layer(number, datatype)
            self.layers[name] = self.l2n.make_polygon_layer(index, name)
        diffusion = self.layers["Activ"] - self.layers["GatPoly"]
        self.l2n.register(diffusion, "diffusion")
        self.layers["diffusion"] = diffusion

        # Conductors and cuts
        l2n = self.l2n
        for name in ["diffusion", "GatPoly", *METALS]:
            l2n.connect(self.layers[name])
        l2n.connect(self.layers["Cont"], self.layers["diffusion"])
        l2n.connect(self.layers["Cont"], self.layers["GatPoly"])
        l2n.connect(self.layers["Cont"], self.layers["Metal1"])
        for index, cut in enumerate(CUTS):
            l2n.connect(self.layers[cut], self.layers[METALS[index]])
            l2n.connect(self.layers[cut], self.layers[METALS[index + 1]])
        for metal in METALS:
            label = l2n.make_text_layer(texts[metal], metal + "_label")
            l2n.connect(self.layers[metal], label)

        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise CheckError(f"no nets were extracted for {top.name}")

    def net(self, name):
        return self.circuit.net_by_name(name)

    def nets(self, name):
        """Every net that a top label names NAME, as pieces that the
        extraction left apart carry the name each"""
        return [net for net in self.circuit.each_net() if net.name == name]

    def names(self):
        return sorted(net.name for net in self.circuit.each_net() if net.name)

    def shapes(self, net, layer):
        """The merged flat shapes of NET on LAYER"""
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()

    def net_at(self, layer, point):
        """The name of the net on LAYER at POINT, "" where it has none"""
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return None
        return net.name or ""


def inside_point(polygon):
    """A point inside POLYGON, the centre of its first trapezoid"""
    pieces = polygon.decompose_trapezoids()
    if not pieces:
        raise CheckError("a polygon without area")
    return pieces[0].bbox().center()
