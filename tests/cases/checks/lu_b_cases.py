import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def nplus(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)

    def pplus(self, x0, y0, x1, y1, contact=True):
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        if contact:
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def cases():
    # AT THE LIMIT
    # The far edge of the N+ box lies square to the tie's edge.
    for name, far in (("axis_19990", 21.990), ("axis_20010", 22.010)):
        case = Case(name)
        case.pplus(0, 0, 2, 2)
        case.nplus(4, 0, far, 2)
        yield case

    # The far corner of the N+ box lies off the tie's corner (2, 2) along a
    # 3-4-5 triangle and along the diagonal. An octagon sizing reaches about
    # 20.2 um in the first direction, a square sizing 25 um.
    for name, dx, dy in (("diagonal_19990", 11.994, 15.992), ("diagonal_20010", 12.006, 16.008),
                         ("diagonal45_19990", 14.135, 14.135), ("diagonal45_20010", 14.149, 14.149)):
        case = Case(name)
        case.pplus(0, 0, 2, 2)
        case.nplus(1 + dx, 1 + dy, 2 + dx, 2 + dy)
        yield case

    # UNEQUAL AREAS IN BOTH ORDERS
    # One area lies 12 um from the tie, the other 15 um, on swapped sides
    # and drawn in swapped order.
    case = Case("order_near_first")
    case.pplus(0, 0, 2, 2)
    case.nplus(4, 0, 14, 2)
    case.nplus(-15, 0, -5, 2)
    yield case
    case = Case("order_far_first")
    case.pplus(0, 0, 2, 2)
    case.nplus(4, 0, 17, 2)
    case.nplus(-10, 0, -2, 2)
    yield case

    # BETWEEN THREE TIES
    # The farthest point lies inside the N+ box, off its corners, edges and
    # sample grid, at (16, 12.5) and 17.5 um from all three ties.
    case = Case("between")
    case.pplus(0, 0, 2, 2)
    case.pplus(30, 0, 32, 2)
    case.pplus(15, 30, 17, 32)
    case.nplus(4.1, 4.1, 28, 20)
    yield case

    # HAND MEASUREMENT
    case = Case("hand")
    case.pplus(0, 0, 3, 2)
    case.nplus(10, 7, 14.5, 11.25)
    yield case

    # WELLS AND CONTACTS
    # Inside the NWell an N+ area is not counted and a contacted p+ area is
    # no tie. The tie 5 um away sets the figure.
    case = Case("nwell")
    case.pplus(0, 0, 2, 2)
    case.nplus(4, 0, 7, 2)
    case.box(NWELL, 10, -5, 30, 10)
    case.pplus(11, 0, 13, 2)
    case.nplus(15, 0, 28, 2)
    yield case

    # A p+ area without a contact 1 um from the N+ area is no tie.
    case = Case("no_cont")
    case.pplus(0, 0, 2, 2)
    case.nplus(4, 0, 20, 2)
    case.pplus(21, 0, 23, 2, contact=False)
    yield case

    case = Case("no_nplus")
    case.pplus(0, 0, 2, 2)
    case.box(NWELL, 4, -2, 10, 4)
    case.pplus(5, 0, 8, 2)
    yield case

    case = Case("no_tie")
    case.nplus(0, 0, 5, 2)
    case.pplus(7, 0, 9, 2, contact=False)
    yield case


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("lu_b_cases: usage: lu_b_cases.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    for case in cases():
        case.write(sys.argv[1])
