import os
import sys

import klayout.db as db

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*METAL1_TEXT)).insert(db.DText(text, x, y))

    def frame(self, layer, x0, y0, x1, y1, width, cut=None):
        """A ring inside the outline, less the box CUT"""
        ring = db.Region(db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))
        ring -= db.Region(db.DBox(x0 + width, y0 + width, x1 - width, y1 - width).to_itype(self.layout.dbu))
        if cut:
            ring -= db.Region(db.DBox(*cut).to_itype(self.layout.dbu))
        self.top.shapes(self.layout.layer(*layer)).insert(ring)

    def write(self, path):
        self.layout.write(path)


# PAIR
# A row of p+ diffusion 10 um by 5 um at (X, Y) with a gate on SENSE and one
# on REFERENCE, an n+ ring INNER um from the row and a p+ ring OUTER um from
# the n+ ring, as the pair leaf draws them.
def pair(case, x, y, inner=0.9, outer=1.32, width=0.5, outer_width=None,
         sense="sense", reference="reference_input", well="vdd", substrate="vss",
         inner_cut=None, outer_cut=None, outer_ring=True, elsewhere=False):
    outer_width = width if outer_width is None else outer_width
    case.box(ACTIV, x, y, x + 10, y + 5)
    case.box(PSD, x - 0.2, y - 0.2, x + 10.2, y + 5.2)
    for gate, net in ((2, sense), (6, reference)):
        case.box(POLY, x + gate, y - 0.3, x + gate + 1, y + 5.6)
        case.box(CONT, x + gate + 0.42, y + 5.3, x + gate + 0.58, y + 5.46)
        case.box(METAL1, x + gate + 0.3, y + 5.25, x + gate + 0.7, y + 5.51)
        case.label(net, x + gate + 0.5, y + 5.38)

    # The input nets on a wire that reaches no gate
    if elsewhere:
        for index, net in enumerate(("sense", "reference_input")):
            case.box(METAL1, x + 30, y + 2 * index, x + 31, y + 2 * index + 1)
            case.label(net, x + 30.5, y + 2 * index + 0.5)

    # n+ ring in the well
    x0, y0, x1, y1 = x - inner - width, y - inner - width, x + 10 + inner + width, y + 5 + inner + width
    case.frame(ACTIV, x0, y0, x1, y1, width, inner_cut)
    case.frame(METAL1, x0, y0, x1, y1, width)
    case.box(CONT, x0 + 0.17, y0 + 2, x0 + 0.33, y0 + 2.16)
    case.label(well, x0 + 0.25, y0 + 3)
    case.box(NWELL, x0 - 0.62, y0 - 0.62, x1 + 0.62, y1 + 0.62)

    # p+ ring around the well
    if outer_ring:
        x0, y0 = x0 - outer - outer_width, y0 - outer - outer_width
        x1, y1 = x1 + outer + outer_width, y1 + outer + outer_width
        case.frame(ACTIV, x0, y0, x1, y1, outer_width, outer_cut)
        case.frame(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03, outer_width + 0.06)
        case.frame(METAL1, x0, y0, x1, y1, outer_width)
        case.box(CONT, x0 + 0.17, y0 + 2, x0 + 0.33, y0 + 2.16)
        case.label(substrate, x0 + 0.25, y0 + 3)


# CASES
# With the drawn gaps, the right side of a pair's n+ ring at (0, 0) runs
# from x = 10.9 to 11.4 and that of its p+ ring from 12.72 to 13.22. A cut
# of 0.19 um is one via's width.
def cases():
    one_via = (12.6, 2.0, 13.3, 2.19)
    n_via = (10.8, 2.0, 11.5, 2.19)
    return {
        "drawn": dict(),
        "outer_open": dict(outer_cut=one_via),
        "inner_open": dict(inner_cut=n_via),
        "no_outer": dict(outer_ring=False),
        "inner_at_limit": dict(inner=0.9),
        "inner_past": dict(inner=0.91),
        "outer_at_limit": dict(outer=1.32),
        "outer_past": dict(outer=1.33),
        "well_on_vss": dict(well="vss"),
        "substrate_on_vdd": dict(substrate="vdd"),
        "no_pair_gate": dict(sense="bias", reference="tail", elsewhere=True),
        "no_labels": dict(sense="bias", reference="tail"),
        "width_at_limit": dict(width=0.5, outer_width=0.5),
        "width_past": dict(width=0.5, outer_width=0.49),
        "width_hand": dict(width=0.55, outer_width=0.65),
    }


def pairs():
    """Two pairs with unequal rings and gaps, in both orders"""
    return {
        "two_narrow_first": [dict(width=0.5), dict(width=0.6)],
        "two_narrow_last": [dict(width=0.6), dict(width=0.5)],
        "two_far_first": [dict(inner=0.8), dict(inner=0.6)],
        "two_far_last": [dict(inner=0.6), dict(inner=0.8)],
    }


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, options in cases().items():
        case = Case()
        pair(case, 0, 0, **options)
        case.write(os.path.join(folder, f"guard_ring_{name}.gds"))
    for name, options in pairs().items():
        case = Case()
        for index, each in enumerate(options):
            pair(case, 40 * index, 0, **each)
        case.write(os.path.join(folder, f"guard_ring_{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1])
