"""LU.b substrate tie distance"""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layers, as the kit's DRC deck reads them
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
REQUIRED = {"Activ": ACTIV, "pSD": PSD}

REACH_UM = 20.0
CIRCLE_POINTS = 64


class CheckError(Exception):
    pass


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} could not be read: {error}") from error
    if not layout.has_cell(top_name):
        raise CheckError(f"{path} has no cell {top_name}")
    return layout, layout.cell(top_name)


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius, dbu):
    """A polygon inscribed in a circle of the radius, so that the grown ties never reach too far"""
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle) / dbu), round(radius * math.sin(angle) / dbu)))
    return db.Polygon(points)


def check(path, top_name, reach=REACH_UM):
    layout, top = load(path, top_name)
    print(f"read {path}, top cell {top_name}")

    # refuse a layout without the layers that the rule needs
    layers = {name: region(layout, top, layer) for name, layer in REQUIRED.items()}
    for name, shapes in layers.items():
        if shapes.is_empty():
            raise CheckError(f"{path} has no {name} ({REQUIRED[name][0]}/{REQUIRED[name][1]}) under {top_name}")
    activ = layers["Activ"].merged()
    psd = layers["pSD"].merged()
    not_pwell = region(layout, top, NWELL).merged() + region(layout, top, PWELL_BLOCK).merged()

    # derive N+ active in the p-well and the substrate ties as the kit's deck does
    n_active = (activ - (psd + region(layout, top, NSD_BLOCK))) - not_pwell
    ties = (activ & psd) - not_pwell
    print(f"found {n_active.count()} N+ active areas outside an n-well and {ties.count()} substrate ties")

    # grow the ties by the reach and keep what N+ active lies beyond
    reached = ties.minkowski_sum(disk(reach, layout.dbu)).merged() if not ties.is_empty() else db.Region()
    beyond = (n_active - reached).merged()
    area = beyond.area() * layout.dbu ** 2
    places = [box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in beyond.each())]
    return area, places


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that all N+ active outside an n-well lies within 20 um of a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args(argv)
    try:
        area, places = check(arguments.gds, arguments.top)
    except CheckError as error:
        print(f"LU.b: ERROR {error}")
        return 2
    if places:
        for box in places[:10]:
            print(f"  beyond {REACH_UM:g} um: ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
        print(f"LU.b: FAIL {len(places)} pieces of N+ active, {area:.3f} um2, lie more than {REACH_UM:g} um from every substrate tie")
        return 1
    print(f"LU.b: PASS every part of every N+ active outside an n-well lies within {REACH_UM:g} um of a substrate tie")
    return 0


if __name__ == "__main__":
    sys.exit(main())
