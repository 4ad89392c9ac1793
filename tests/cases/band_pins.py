import sys

import klayout.db as db

# Two bands drawn as layout/vssrf_clamp.tcl or layout/rail_clamp.tcl draws them, with no
# devices under them. "whole" makes each pin shape its whole TopMetal1 band, "half" draws the
# VSS pin over the band's left half, and "missing" leaves the VSS pin out.
BANDS = {
    "vssrf_clamp": {"VSS": (-1.0, -5.0, 210.1, 0.05), "VSSRF": (-1.0, 1.73, 210.1, 9.0)},
    "rail_clamp": {"VSS": (-1.0, -5.0, 211.1, 4.5), "VDD": (-1.0, 6.2, 206.1, 16.0)},
}


def main(gds_dir, option, block="vssrf_clamp"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(f"gimclamp_{block}")

    def box(x0, y0, x1, y1):
        return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))

    metal1 = layout.layer(8, 0)
    metal3 = layout.layer(30, 0)
    topmetal = layout.layer(126, 0)
    pin = layout.layer(126, 2)
    label = layout.layer(126, 25)
    cell.shapes(metal1).insert(box(0.0, -2.4, 100.0, -0.6))
    for net, (x0, y0, x1, y1) in BANDS[block].items():
        cell.shapes(metal3).insert(box(x0, y0, x1, y1))
        cell.shapes(topmetal).insert(box(x0, y0, x1, y1))
        if net == "VSS" and option == "missing":
            continue
        if net == "VSS" and option == "half":
            x1 = (x0 + x1) / 2
        cell.shapes(pin).insert(box(x0, y0, x1, y1))
        centre = db.Point(round((x0 + x1) * 500), round((y0 + y1) * 500))
        cell.shapes(label).insert(db.Text(net, db.Trans(centre)))
    layout.write(f"{gds_dir}/gimclamp_{block}.gds")


if __name__ == "__main__":
    main(*sys.argv[1:4])
