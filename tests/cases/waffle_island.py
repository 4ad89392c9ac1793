import sys

import klayout.db as db

COLUMNS = 3
ROWS = 2
LENGTH = 0.5
STRIP = 0.30


# A 3 by 2 waffle drawn as layout/waffle.tcl draws it, with the ring hole in um. "open" leaves
# out the ring sides, and "uneven" widens the first island.
def main(gds_dir, hole, option):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gimclamp_clamp_n")
    activ = layout.layer(1, 0)
    poly = layout.layer(5, 0)
    metal1 = layout.layer(8, 0)

    def box(x0, y0, x1, y1):
        return db.Region(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))

    half = hole / 2
    pitch = hole + 2 * LENGTH + 0.38
    reach = half + 0.34 + LENGTH
    frame = reach + 0.07
    outer = frame + 0.40
    x_last = (COLUMNS - 1) * pitch
    y_last = (ROWS - 1) * pitch
    xs = [column * pitch for column in range(COLUMNS)]
    ys = [row * pitch for row in range(ROWS)]

    # ACTIVE STRIPS
    active = db.Region()
    for y in ys:
        active += box(-reach, y - STRIP / 2, x_last + reach, y + STRIP / 2)
    for x in xs:
        active += box(x - STRIP / 2, -reach, x + STRIP / 2, y_last + reach)
    if option == "uneven":
        active += box(-half + 0.02, -half + 0.02, half - 0.02, half - 0.02)

    # POLY PLATE AND RINGS
    gate = box(-outer, -outer, x_last + outer, y_last + outer)
    for y in ys:
        gate -= box(-frame, y - half, x_last + frame, y + half)
    for x in xs:
        gate -= box(x - half, -frame, x + half, y_last + frame)
    for x in xs if option != "open" else []:
        for y in ys:
            gate += box(x + half, y - half, x + half + LENGTH, y + half)
            gate += box(x - half - LENGTH, y - half, x - half, y + half)
            gate += box(x - half, y + half, x + half, y + half + LENGTH)
            gate += box(x - half, y - half - LENGTH, x + half, y - half)

    cell.shapes(activ).insert(active.merged())
    cell.shapes(poly).insert(gate.merged())
    cell.shapes(metal1).insert(box(-outer, -outer - 1.0, x_last + outer, -outer - 0.4))
    layout.write(f"{gds_dir}/gimclamp_clamp_n.gds")


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3] if len(sys.argv) > 3 else "")
