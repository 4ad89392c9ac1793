import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import esd_geometry  # noqa: E402
from esd_walk_rail import bands_from_pins, clamp_row  # noqa: E402
from esd_walk_vssrf import DEVICES, NETS, device_spans  # noqa: E402

BAND_METALS = ("Metal3", "Metal4", "Metal5", "TopMetal1")


# Each band's levels as drawn, and the spans along the band where the clamp draws its current.
def band_records(gds, block, bands):
    for net, (band, _) in bands.items():
        widths = []
        for metal in BAND_METALS:
            found = gds.boxes(metal, band)
            if len(found) != 1:
                raise ValueError(f"{block} {net} band is {len(found)} pieces of {metal}, expected one")
            widths += [metal, f"{found[0][3] - found[0][1]:.4f}"]
        print("band", block, net, f"{band[0]:.4f}", f"{band[2]:.4f}", *widths)


def main(gds_dir):
    def load(block):
        cell = f"gimclamp_{block}"
        return esd_geometry.Gds(os.path.join(gds_dir, f"{cell}.gds"), cell)

    gds = load("rail_clamp")
    bands = bands_from_pins(gds, ("VDD", "VSS"))
    band_records(gds, "rail_clamp", bands)
    window = clamp_row(gds, bands)["window"]
    print("span", "rail_clamp", "row", f"{window[0]:.4f}", f"{window[2]:.4f}")

    gds = load("vssrf_clamp")
    bands = bands_from_pins(gds, NETS)
    band_records(gds, "vssrf_clamp", bands)
    for name, span in zip(DEVICES, device_spans(gds, bands)):
        print("span", "vssrf_clamp", name, f"{span[0]:.4f}", f"{span[1]:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except Exception as error:
        print(f"esd_handoff: {error}", file=sys.stderr)
        sys.exit(1)
