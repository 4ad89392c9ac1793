# Adds EXTBlock (111/0) round every rppd body, which Magic does not write.
# Run after Magic: klayout -b -r scripts/gds_extblock.py -rd gds_dir=build/gds
import glob
import os

import pya

ENCLOSURE_UM = 0.2   # Rppd.d asks for 0.18 um round the resistor's poly


def add_extblock(path):
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()
    polyres = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    if polyres.is_empty():
        return 0
    gatpoly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    bodies = (gatpoly + polyres).merged().interacting(polyres)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    extblock = pya.Region()
    for body in bodies.each():
        extblock.insert(body.bbox().enlarged(grow, grow))
    # Replaced, not added to, so a second run leaves the same GDS.
    shapes = top.shapes(layout.layer(111, 0))
    shapes.clear()
    shapes.insert(extblock.merged())
    layout.write(path)
    return bodies.count()


for path in sorted(glob.glob(os.path.join(gds_dir, "*.gds"))):
    count = add_extblock(path)
    if count:
        print("gds_extblock: %s: %d resistor bodies" % (os.path.basename(path), count))
