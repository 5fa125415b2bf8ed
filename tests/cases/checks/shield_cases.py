import os
import sys

import klayout.db as db

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
MIM = (36, 0)
TOPMETAL1 = (126, 0)


# SENSE WIRE
# A Metal3 wire 0.3 um wide from x = 0 to 20 um over a vss Metal2 plate that
# reaches MARGIN past both its sides, less the CUTS along x, each piece of
# the plate labelled. Its centre line runs from 0.15 to 19.85 um.
def case(path, margin=0.15, cuts=(), plate_net="vss", wire_layer=METAL3,
         pin_plate_end=None, plate_under_mim=False, sense="sense", plate_layer=METAL2,
         vss_elsewhere=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    def box(cell, layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def label(layer, text, x, y):
        top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))

    box(top, wire_layer, 0, 0, 20, 0.3)
    label(METAL3_TEXT if wire_layer == METAL3 else METAL2_TEXT, sense, 10, 0.15)

    # Plate
    plate_end = 20.5 if pin_plate_end is None else pin_plate_end
    plate = db.Region(db.DBox(-0.5, -margin, plate_end, 0.3 + margin).to_itype(layout.dbu))
    for x0, x1 in cuts:
        plate -= db.Region(db.DBox(x0, -1, x1, 1.3).to_itype(layout.dbu))
    top.shapes(layout.layer(*plate_layer)).insert(plate)
    text = METAL2_TEXT if plate_layer == METAL2 else METAL1_TEXT
    for piece in plate.each():
        corner = piece.bbox().to_dtype(layout.dbu)
        label(text, plate_net, corner.left + 0.1, corner.bottom + 0.05)
    if vss_elsewhere:
        box(top, METAL2, 0, 10, 1, 11)
        label(METAL2_TEXT, "vss", 0.5, 10.5)

    # Leaf pin
    # The wire leaves a leaf's Metal2 pin at its right end, 0.3 um from
    # which no shield may come.
    if pin_plate_end is not None:
        leaf = layout.create_cell("leaf")
        box(leaf, METAL2, 20.0, 0, 20.6, 0.3)
        top.insert(db.CellInstArray(leaf.cell_index(), db.Trans()))
        box(top, METAL3, 19.7, 0, 20.6, 0.3)
        box(top, VIA2, 20.2, 0.055, 20.39, 0.245)

    # Capacitor plate
    # A TopMetal1 plate of the net over MIM, joined to the wire by its own
    # landing, has no vss under it and is not wiring.
    if plate_under_mim:
        box(top, MIM, 30, 0, 35, 5)
        box(top, TOPMETAL1, 30.2, 0.2, 34.8, 4.8)
        top.shapes(layout.layer(126, 25)).insert(db.DText(sense, 32, 2))

    layout.write(path)


def cases():
    return {
        "drawn": dict(),
        "margin_past": dict(margin=0.149),
        "plate_cut": dict(cuts=[(8, 9)]),
        "cuts_short_first": dict(cuts=[(4, 4.5), (12, 13)]),
        "cuts_short_last": dict(cuts=[(4, 5), (12, 12.5)]),
        "plate_other_net": dict(plate_net="bias", vss_elsewhere=True),
        "metal2_run": dict(wire_layer=METAL2, plate_layer=METAL1),
        "pin_clear": dict(pin_plate_end=19.7),
        "pin_short": dict(pin_plate_end=19.6),
        "capacitor": dict(plate_under_mim=True),
        "hand": dict(cuts=[(8.0, 9.25), (19.8, 21)]),
        "no_sense": dict(sense="bias"),
        "no_vss": dict(plate_net="bias"),
    }


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, options in cases().items():
        case(os.path.join(folder, f"shield_{name}.gds"), **options)


if __name__ == "__main__":
    main(sys.argv[1])
