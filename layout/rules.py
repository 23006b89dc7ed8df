"""Latch-up tie distance (LU.b) and wide-metal spacing (M1.e, Mn.e, M1.f, Mn.f, TM2.bR) on a drawn GDS.

Usage: $PYTHON_EXE layout/rules.py GDS [TOPCELL]. Figures are in um. A rule
with nothing to measure (no wide line, or no space within the search range
beside one, the larger of twice the rule and 2 um) prints a note line instead
of a figure. Exit status 0 is a pass, 1 a
violation and 2 an input that cannot be read or measured.
"""

import gzip
import math
import pathlib
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0
SEARCH = 2.0

# rule, figure name, layer, space, wider than, run above
WIDE_RULES = [("M1.e", "m1_e_space_um", "Metal1", 0.22, 0.3, 1.0)]
WIDE_RULES += [(f"M{n}.e", f"m{n}_e_space_um", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)]
WIDE_RULES += [(f"M{n}.f", f"m{n}_f_space_um", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(1, 6)]
WIDE_RULES += [("TM2.bR", "tm2_wide_space_um", "TopMetal2", 5.0, 5.0, 50.0)]

# LU.b by bisection on the tie dilation, 0.1 nm end, 1024-gon inside the circle (never low)
FINE = 10
SIDES = 1024


def stop(message):
    print(f"error: {message}")
    print("rules: FAIL (not measured)")
    sys.exit(2)


def load(path, top_name):
    path = pathlib.Path(path)
    if not path.is_file():
        stop(f"no GDS file at {path}")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
        if head[:2] == b"\x1f\x8b":
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
    except (OSError, EOFError) as error:
        stop(f"cannot read {path}: {error}")
    # KLayout also reads OASIS, CIF, DXF and LEF/DEF text, so insist on the GDS header record
    if head != b"\x00\x06\x00\x02":
        stop(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        stop(f"cannot read {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            stop(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            stop(f"{path} needs a top cell name, top cells: {names}")
        top = tops[0]

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        stop(f"cell {top.name} in {path} has none of the kit layers")
    return layout.dbu, regions


def circle(radius):
    # vertices rounded toward the centre keep the polygon inside the circle,
    # so the distance found is never below the true one
    points = []
    for k in range(SIDES):
        angle = 2 * math.pi * k / SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def tie_distance(dbu, regions):
    """Largest distance from N+ outside NWell to the nearest substrate tie, None without a tie."""
    activ, poly, psd, well = (regions[name] for name in ("Activ", "GatPoly", "pSD", "NWell"))
    nplus = activ - poly - psd - well
    ties = (activ & psd) - well - poly
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return None

    scale = db.ICplxTrans(FINE)
    nplus = nplus.transformed(scale)
    ties = ties.transformed(scale)

    def covered(radius):
        return (nplus - ties.minkowski_sum(circle(radius))).is_empty()

    # bisection on the dilation radius down to one fine grid step
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height()) * 1.01) + 2 * FINE
    if not covered(high):
        stop("LU.b search did not close")
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * dbu / FINE


def wide_space(dbu, metal, space, width, run):
    """Smallest space beside a line wider than width over a run above run, None if none in the search range."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    # shielding stays off, because the wide part's edges lie on the metal's own
    # edges and would hide a wide neighbour or a notch in a wide line
    pairs = metal.separation_check(wide, round(max(2 * space, SEARCH) / dbu), False, db.Region.Projection,
                                   None, round(run / dbu) + 1, None, False)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) * dbu if distances else None


def main():
    if len(sys.argv) not in (2, 3):
        stop("usage: rules.py GDS [TOPCELL]")
    dbu, regions = load(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
    failed = []

    distance = tie_distance(dbu, regions)
    if distance is None:
        print("note: LU.b N+ outside NWell without any substrate tie")
        failed.append("LU.b")
    else:
        print(f"lu_b_um = {distance:.3f}")
        if round(distance, 3) > TIE_DISTANCE:
            failed.append("LU.b")

    for rule, figure, layer, space, width, run in WIDE_RULES:
        found = wide_space(dbu, regions[layer], space, width, run)
        if found is None:
            print(f"note: {rule} no space below {max(2 * space, SEARCH):g} beside {layer} wider than {width:g}"
                  f" over a run above {run:g}")
            continue
        print(f"{figure} = {found:.3f}")
        if round(found / dbu) < round(space / dbu):
            failed.append(rule)

    print("rules: " + ("FAIL " + " ".join(failed) if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
