import shutil
import sys

import klayout.db as db

POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def fail(message):
    sys.exit(f"extblock: {message}")


def main(argv):
    if len(argv) != 3:
        fail("usage: extblock.py IN.gds OUT.gds")
    source, target = argv[1], argv[2]

    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"cannot read {source}: {error}")
    if layout.cells() == 0:
        fail(f"{source} holds no cell")

    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        shutil.copyfile(source, target)
        print(f"extblock: no rppd in {source}, copied unchanged")
        return

    # EXTBLOCK OVER EACH RPPD BODY
    # The kit's LVS deck finds an rppd only where PolyRes meets EXTBlock, and
    # Magic writes no EXTBlock, so the salicide block over each body is copied
    # onto EXTBlock in the cell that holds the body.
    salblock = layout.find_layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    bodies = 0
    for cell in layout.each_cell():
        marks = db.Region(cell.shapes(polyres))
        if marks.is_empty():
            continue
        blocks = db.Region()
        if salblock is not None:
            blocks = db.Region(cell.shapes(salblock)).interacting(marks)
        if blocks.is_empty():
            fail(f"PolyRes without SalBlock in cell {cell.name}")
        missing = blocks - db.Region(cell.shapes(extblock))
        cell.shapes(extblock).insert(missing.merged())
        bodies += marks.count()

    layout.write(target)
    print(f"extblock: {bodies} rppd bodies in {source}")


if __name__ == "__main__":
    main(sys.argv)
