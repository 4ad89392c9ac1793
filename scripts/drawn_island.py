import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import esd_geometry  # noqa: E402
import klayout.db as db  # noqa: E402

# Every drain island of a cell must match the first to this, in um and um2.
TOLERANCE = 1e-4


def measure(gds, cell):
    poly = gds.region("GatPoly")
    active = gds.region("Activ")
    gates = active & poly
    poly_edges = poly.edges()

    # DRAIN ISLANDS
    # Every hole of the poly plate holds active, but a source segment between two rings meets
    # two gates and a strip end one. A drain island is ringed by gates on every side.
    islands = []
    for hole in poly.holes().each():
        hole_region = db.Region(hole)
        island = active & hole_region
        if island.is_empty():
            continue
        devices = gates.interacting(hole_region).count()
        if devices <= 2:
            continue
        edges = island.edges()
        perimeter = edges.length() * gds.um
        gate_edge = (edges & poly_edges).length() * gds.um
        islands.append((devices, island.area() * gds.um * gds.um, gate_edge, perimeter - gate_edge))
    if not islands:
        raise ValueError(f"{cell}: no drain island inside a poly ring")

    first = islands[0]
    for other in islands[1:]:
        if other[0] != first[0] or any(abs(a - b) > TOLERANCE for a, b in zip(other[1:], first[1:])):
            raise ValueError(f"{cell}: drain islands differ ({first} against {other})")
    devices, area, gate_edge, sti_edge = first
    if gate_edge <= 0 or sti_edge < 0:
        raise ValueError(f"{cell}: island edges of {gate_edge} um at the gate and {sti_edge} um at STI")
    return {
        "islands": len(islands),
        "devices_per_island": devices,
        "island_area_um2": area,
        "island_gate_edge_um": gate_edge,
        "island_sti_edge_um": sti_edge,
        "ad_um2": area / devices,
        "pd_um": (gate_edge + sti_edge) / devices,
    }


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: drawn_island.py GDS_DIR CELL...")
    gds_dir = arguments[0]
    for cell in arguments[1:]:
        gds = esd_geometry.Gds(os.path.join(gds_dir, f"{cell}.gds"), cell)
        figures = measure(gds, cell)
        print(cell, " ".join(f"{key}={value:.6g}" for key, value in figures.items()))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"drawn_island: {error}", file=sys.stderr)
        sys.exit(1)
