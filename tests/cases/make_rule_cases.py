"""Draws the small layouts that test layout/rules.py: $PYTHON_EXE make_rule_cases.py FOLDER."""

import pathlib
import sys

import klayout.db as db


ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


class Case:

    def __init__(self, folder, name):
        self.folder = folder
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    def write(self):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        path = self.folder / f"{self.name}.gds"
        self.layout.write(str(path), options)
        return path


def tie_at(folder, name, gap):
    # the far edge of the N+ strip is gap away from the tie
    case = Case(folder, name)
    case.nplus(0, 0, 0.5, 2)
    case.tie(gap, 0, gap + 1, 2)
    return case.write()


def lu_cases(folder):
    tie_at(folder, "lu_pass", 19.5)
    tie_at(folder, "lu_exact", 20.0)
    tie_at(folder, "lu_fail", 20.5)

    # tie drawn in a placed subcell, so only the flattened view sees it
    case = Case(folder, "lu_subcell")
    child = case.layout.create_cell("tap")
    case.box(ACTIV, 0, 0, 1, 2, child)
    case.box(PSD, -0.2, -0.2, 1.2, 2.2, child)
    case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R180, db.DVector(13, 2))))
    case.nplus(0, 0, 0.5, 2)
    case.write()

    # corner to corner, 12 by 16 is exactly 20 and 12.006 by 16.008 is 20.010
    for name, dx, dy in (("lu_diagonal_pass", 12.0, 16.0), ("lu_diagonal_fail", 12.006, 16.008)):
        case = Case(folder, name)
        case.nplus(0, 0, 0.5, 0.5)
        case.tie(dx, dy, dx + 1, dy + 1)
        case.write()

    # N+ at 8 and 15 from one tie, the far one drawn first and then last
    for name, far_first in (("lu_worst_first", True), ("lu_worst_last", False)):
        case = Case(folder, name)
        strips = [(-15.0, -14.5), (8.5, 9.0)] if far_first else [(-8.0, -7.5), (15.5, 16.0)]
        case.tie(0, 0, 1, 2)
        for left, right in strips:
            case.nplus(left, 0, right, 2)
        case.write()

    # N+ 40 away inside an NWell is a well tap and does not count
    case = Case(folder, "lu_nwell")
    case.tie(0, 0, 1, 2)
    case.nplus(5.5, 0, 6, 2)
    case.nplus(40.5, 0, 41, 2)
    case.box(NWELL, 38, -2, 44, 4)
    case.write()

    # the gate covers the first 0.3 of the strip, and a p+ area under poly is no tie
    case = Case(folder, "lu_gate")
    case.nplus(0, 0, 0.5, 2)
    case.box(GATPOLY, -0.2, -0.5, 0.3, 2.5)
    case.tie(10, 0, 11, 2)
    case.tie(4, 0, 5, 2)
    case.box(GATPOLY, 3.5, -0.5, 5.5, 2.5)
    case.write()

    case = Case(folder, "lu_no_tie")
    case.nplus(0, 0, 0.5, 2)
    case.box(METAL1, 0, 0, 0.5, 2)
    case.write()


def beside(folder, name, layer, width, length, gap, neighbour_width, neighbour_length=None, offset=0):
    # a wide line along x and a neighbour above it
    case = Case(folder, name)
    case.box(layer, 0, 0, length, width)
    bottom = width + gap
    case.box(layer, offset, bottom, offset + (neighbour_length or length), bottom + neighbour_width)
    return case.write()


def metal_cases(folder):
    beside(folder, "m1_fail", METAL1, 0.4, 2, 0.21, 0.2)
    beside(folder, "m1_pass", METAL1, 0.4, 2, 0.23, 0.2)
    beside(folder, "m1_narrow", METAL1, 0.3, 2, 0.2, 0.2)

    beside(folder, "m2_fail", METAL2, 0.5, 2, 0.23, 0.25)
    beside(folder, "m2_pass", METAL2, 0.5, 2, 0.25, 0.25)
    beside(folder, "m2_short_run", METAL2, 0.5, 5, 0.21, 0.5, 5, 4.2)
    beside(folder, "m2_long_run", METAL2, 0.5, 5, 0.21, 0.5, 5, 3.8)
    beside(folder, "m2_run_edge", METAL2, 0.5, 5, 0.21, 0.5, 5, 4.0)

    # a slot 0.23 wide and 3 long cut into one wide Metal2 polygon
    case = Case(folder, "m2_notch")
    case.box(METAL2, 0, 0, 4, 0.5)
    case.box(METAL2, 0, 0.5, 0.5, 1.23)
    case.box(METAL2, 0, 0.73, 4, 1.23)
    case.write()

    # spaces of 0.25 and 0.23 on either side, the small one drawn first and then last
    for name, gaps in (("m1_worst_first", (0.23, 0.25)), ("m1_worst_last", (0.25, 0.23))):
        case = Case(folder, name)
        case.box(METAL1, 0, 0, 3, 0.4)
        case.box(METAL1, 0, -gaps[0] - 0.2, 3, -gaps[0])
        case.box(METAL1, 0, 0.4 + gaps[1], 3, 0.6 + gaps[1])
        case.write()

    beside(folder, "m3_f_fail", METAL3, 10.5, 12, 0.55, 1)
    beside(folder, "m3_f_pass", METAL3, 10.5, 12, 0.65, 1)
    beside(folder, "m3_f_edge", METAL3, 10.0, 12, 0.55, 1)

    beside(folder, "tm2_fail", TOPMETAL2, 6, 60, 4.9, 2)
    beside(folder, "tm2_pass", TOPMETAL2, 6, 60, 5.1, 2)


def input_cases(folder):
    (folder / "garbled.gds").write_text("this is not a GDS stream\n")

    whole = tie_at(folder, "cut", 19.5).read_bytes()
    (folder / "cut.gds").write_bytes(whole[:len(whole) * 2 // 3])

    case = Case(folder, "no_layers")
    case.box((99, 0), 0, 0, 1, 1)
    case.write()

    case = Case(folder, "two_tops")
    case.layout.create_cell("spare")
    case.nplus(0, 0, 0.5, 2)
    case.tie(5, 0, 6, 2)
    case.write()


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: make_rule_cases.py FOLDER")
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(exist_ok=True)
    lu_cases(folder)
    metal_cases(folder)
    input_cases(folder)


if __name__ == "__main__":
    main()
