import sys

import klayout.db as db

# The Metal5 source ring and the TopMetal1 pad plate of clamp_n, drawn as layout/waffle.tcl
# draws them, with no devices. "whole" puts a VSS pin on every side of the ring and the PAD pin
# on the whole plate, "bottom" draws the VSS pin on the bottom side alone, "pad_half" puts the
# PAD pin on the plate's left half, and "missing" leaves the VSS pin out.
OUTER = (-4.13, -4.13, 20.51, 20.51)
INNER = (-1.53, -1.53, 17.91, 17.91)
PLATE = (-0.70, -0.70, 17.08, 17.08)


def sides(inner, outer):
    ix0, iy0, ix1, iy1 = inner
    ox0, oy0, ox1, oy1 = outer
    return [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]


def main(gds_dir, option):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gimclamp_clamp_n")

    def box(x0, y0, x1, y1):
        return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))

    def pin(number, name, shape):
        cell.shapes(layout.layer(number, 2)).insert(box(*shape))
        centre = db.Point(round((shape[0] + shape[2]) * 500), round((shape[1] + shape[3]) * 500))
        cell.shapes(layout.layer(number, 25)).insert(db.Text(name, db.Trans(centre)))

    # METAL
    ring = sides(INNER, OUTER)
    for shape in ring:
        cell.shapes(layout.layer(8, 0)).insert(box(*shape))
        cell.shapes(layout.layer(67, 0)).insert(box(*shape))
    cell.shapes(layout.layer(126, 0)).insert(box(*PLATE))

    # PINS
    if option == "pad_half":
        pin(126, "PAD", (PLATE[0], PLATE[1], (PLATE[0] + PLATE[2]) / 2, PLATE[3]))
    else:
        pin(126, "PAD", PLATE)
    if option == "bottom":
        pin(67, "VSS", ring[0])
    elif option != "missing":
        for shape in ring:
            pin(67, "VSS", shape)
    layout.write(f"{gds_dir}/gimclamp_clamp_n.gds")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
