import os
import sys

import klayout.db as db

# Drawing layers as (layer, datatype), written out here rather than taken
# from checks/layers.py, so that a wrong number there shows in the tests
LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "TopMetal2": (134, 0),
}


def beside(layer, width, length, space, run, neighbour):
    """A line WIDTH wide going up from the origin and a NEIGHBOUR wide line SPACE to its right over RUN"""
    return [(layer, db.DBox(0, 0, width, length)),
            (layer, db.DBox(width + space, 1, width + space + neighbour, 1 + run))]


# SPACE, RUN AND WIDTH EITHER SIDE OF EACH LIMIT
CASES = {
    "metal2_space_0239": beside("Metal2", 0.5, 5, 0.239, 1.01, 0.2),
    "metal2_space_0241": beside("Metal2", 0.5, 5, 0.241, 1.01, 0.2),
    "metal2_run_0990": beside("Metal2", 0.5, 5, 0.239, 0.99, 0.2),
    "metal2_run_1000": beside("Metal2", 0.5, 5, 0.239, 1.0, 0.2),
    "metal2_width_0390": beside("Metal2", 0.39, 5, 0.22, 3, 0.2),
    "metal2_width_0391": beside("Metal2", 0.391, 5, 0.22, 3, 0.2),
    "metal1_space_0219": beside("Metal1", 0.31, 5, 0.219, 1.01, 0.2),
    "metal1_space_0221": beside("Metal1", 0.31, 5, 0.221, 1.01, 0.2),
    "metal1_width_0300": beside("Metal1", 0.3, 5, 0.219, 3, 0.2),
    "metal3_space_0590": beside("Metal3", 10.01, 12, 0.59, 10.01, 0.2),
    "metal3_space_0610": beside("Metal3", 10.01, 12, 0.61, 10.01, 0.2),
    "metal3_run_1000": beside("Metal3", 10.01, 12, 0.59, 10.0, 0.2),
    "metal3_width_1000": beside("Metal3", 10.0, 12, 0.59, 10.01, 0.2),
    "topmetal2_space_4990": beside("TopMetal2", 6, 55, 4.99, 50.01, 2),
    "topmetal2_space_5010": beside("TopMetal2", 6, 55, 5.01, 50.01, 2),
    "topmetal2_run_5000": beside("TopMetal2", 6, 55, 4.99, 50.0, 2),
    "topmetal2_width_5000": beside("TopMetal2", 5, 55, 4.99, 50.01, 2),
}

# TWO NEIGHBOURS
# The nearer one is drawn first on the left, then last on the right.
CASES["pair_near_left"] = [
    ("Metal2", db.DBox(0, 0, 0.5, 5)),
    ("Metal2", db.DBox(-0.45, 1, -0.25, 3)),
    ("Metal2", db.DBox(0.8, 1, 1.0, 3)),
]
CASES["pair_near_right"] = [
    ("Metal2", db.DBox(0, 0, 0.5, 5)),
    ("Metal2", db.DBox(-0.5, 1, -0.3, 3)),
    ("Metal2", db.DBox(0.75, 1, 0.95, 3)),
]

# NOTCH
# One polygon in the shape of a U, two arms 0.5 um wide with 0.23 um between
# them from y = 0.5 to 3 um
CASES["notch"] = [
    ("Metal2", db.DPolygon([db.DPoint(x, y) for x, y in (
        (0, 0), (1.23, 0), (1.23, 3), (0.73, 3), (0.73, 0.5), (0.5, 0.5), (0.5, 3), (0, 3))])),
]

# STEP
# A 10.01 um plate narrows to a line 5 um wide and 0.3 um long, and a bar
# crosses 0.25 um beyond the line's end. The plate's top edge faces the bar
# over 5.01 um only, as its other 5 um lie inside the metal.
CASES["metal3_step"] = [
    ("Metal3", db.DBox(0, 0, 10.01, 12)),
    ("Metal3", db.DBox(0, 12, 5, 12.3)),
    ("Metal3", db.DBox(-1, 12.55, 11, 13.55)),
]


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, shape in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    layout.write(os.path.join(folder, f"{name}.gds"))


def main(argv):
    if len(argv) != 1:
        print("wide_metal_cases: usage: wide_metal_cases.py FOLDER", file=sys.stderr)
        return 1
    os.makedirs(argv[0], exist_ok=True)
    for name, shapes in CASES.items():
        write(argv[0], name, shapes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
