import sys

import klayout.db as db


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("case")
    for spec in boxes:
        layer, corners = spec.split(":")
        number, datatype = (int(part) for part in layer.split("/"))
        x0, y0, x1, y1 = (float(part) for part in corners.split(","))
        box = db.DBox(x0, y0, x1, y1)
        top.shapes(layout.layer(number, datatype)).insert(box)
    layout.write(path)


def areas(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index)).merged()
        area = region.area() * layout.dbu * layout.dbu
        print(f"{info.layer}/{info.datatype} {area:.4f}")


if __name__ == "__main__":
    if sys.argv[1] == "write":
        write(sys.argv[2], sys.argv[3:])
    else:
        areas(sys.argv[2])
