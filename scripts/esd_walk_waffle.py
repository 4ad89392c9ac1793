import klayout.db as db
import numpy

from esd_geometry import cut, line, pin_region, uncovered

PATHS = {
    "clamp_n": ("xrdrain_n", "xrsource_n", "VSS"),
    "clamp_p": ("xrdrain_p", "xrsource_p", "VDD"),
}
UPPER_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
STACK_VIAS = ("Via2", "Via3", "Via4")
RING_VIAS = ("Via1", "Via2", "Via3", "Via4")
SNAP = 0.01  # um, how near a measured coordinate must lie to an expected one


class WalkError(ValueError):
    pass


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def size(box):
    return (box[2] - box[0], box[3] - box[1])


def near(a, b):
    return abs(a - b) < SNAP


def cut_centres(gds, layer, box=None):
    return [centre(box) for box in gds.boxes(layer, box)]


def single_value(values, what):
    if not values:
        raise WalkError(f"no {what} measured")
    if max(values) - min(values) > SNAP:
        raise WalkError(f"{what} differs across the array: {min(values):.3f} to {max(values):.3f} um")
    return min(values)


# ISLAND GRID
# One TopVia1 sits over every drain island, so its cuts give the grid.
def island_grid(gds):
    points = cut_centres(gds, "TopVia1")
    if not points:
        raise WalkError("no TopVia1 over the drains")
    xs = sorted({round(x, 3) for x, _ in points})
    ys = sorted({round(y, 3) for _, y in points})
    if len(points) != len(xs) * len(ys):
        raise WalkError(f"{len(points)} TopVia1 do not form a full {len(xs)} x {len(ys)} grid")
    steps = [b - a for a, b in zip(xs, xs[1:])] + [b - a for a, b in zip(ys, ys[1:])]
    pitch = single_value(steps, "island pitch")
    return xs, ys, pitch


# DRAIN STACK
def drain_pads(gds, layer, islands, pitch):
    """Width and height of the pad over each island on a metal layer."""
    reach = pitch / 2 - SNAP
    widths, heights = [], []
    for x, y in islands:
        point = db.Point(round(x / gds.um), round(y / gds.um))
        boxes = []
        for polygon in gds.region(layer, (x - reach, y - reach, x + reach, y + reach)).each():
            if polygon.inside(point):
                bbox = polygon.bbox()
                boxes.append((bbox.left * gds.um, bbox.bottom * gds.um, bbox.right * gds.um, bbox.top * gds.um))
        if len(boxes) != 1:
            raise WalkError(f"no {layer} pad over the island at ({x:.3f}, {y:.3f})")
        width, height = size(boxes[0])
        if width > pitch - 0.3 or height > pitch - 0.3:
            raise WalkError(f"the {layer} pad at ({x:.3f}, {y:.3f}) joins its neighbours")
        widths.append(width)
        heights.append(height)
    return single_value(widths, f"{layer} pad width"), single_value(heights, f"{layer} pad height")


def cuts_per_island(gds, layer, islands, half):
    counts = [gds.cuts(layer, (x - half, y - half, x + half, y + half)) for x, y in islands]
    count = min(counts)
    if count < 1 or max(counts) != count:
        raise WalkError(f"{layer} cuts per island range from {min(counts)} to {max(counts)}")
    return count


def drain_segments(gds, islands, pitch, path):
    total = len(islands)
    segments = []

    contacts = cuts_per_island(gds, "Cont", islands, 0.20)
    segments.append(cut("drain_contacts", "Cont", total * contacts, 1.0 / (total * contacts), path=path))

    # Each pad passes its island's current from the cut below to the cuts above, all within
    # its own footprint, so half its shorter side stands for the run.
    stack = [("Metal1", "Via1")] + list(zip(UPPER_METALS, list(STACK_VIAS) + ["TopVia1"]))
    for metal, via in stack:
        width, height = drain_pads(gds, metal, islands, pitch)
        side = min(width, height)
        segments.append(line(f"drain_pads_{metal}", metal, side, side / 2, total, 1.0 / total, path=path))
        per_island = cuts_per_island(gds, via, islands, max(width, height) / 2)
        segments.append(cut(f"drain_{via}", via, total * per_island, 1.0 / (total * per_island), path=path))
    return segments


# PAD PLATE
# The level above joins the plate along one edge, and the TopVia1 draw the current evenly over
# its area, so a third of the plate's resistance lies in series.
def plate_segment(gds, islands, path):
    plates = gds.boxes("TopMetal1")
    if len(plates) != 1:
        raise WalkError(f"{len(plates)} TopMetal1 shapes where one pad plate is drawn")
    plate = plates[0]
    for x, y in islands:
        if not (plate[0] < x < plate[2] and plate[1] < y < plate[3]):
            raise WalkError(f"the island at ({x:.3f}, {y:.3f}) lies outside the pad plate")
    width, height = size(plate)
    return line("pad_plate", "TopMetal1", min(width, height), max(width, height), 1, 1.0,
                rfactor=1.0 / 3.0, path=path)


# SOURCE MESH
def mesh_lines(gds, xs, ys):
    """Centres, width and the ring's inner edges of the Metal1 source mesh."""
    band = 0.005
    pieces = gds.boxes("Metal1", (xs[0] - 50, ys[0] - band, xs[-1] + 50, ys[0] + band))
    vertical = [piece for piece in pieces if xs[0] < centre(piece)[0] < xs[-1]
                and not any(near(centre(piece)[0], x) for x in xs)]
    outside = [piece for piece in pieces if centre(piece)[0] < xs[0] or centre(piece)[0] > xs[-1]]
    if len(vertical) != len(xs) - 1 or len(outside) != 2:
        raise WalkError(f"{len(vertical)} vertical source lines and {len(outside)} ring sides found across the first row")
    pieces = gds.boxes("Metal1", (xs[0] - band, ys[0] - 50, xs[0] + band, ys[-1] + 50))
    horizontal = [piece for piece in pieces if ys[0] < centre(piece)[1] < ys[-1]
                  and not any(near(centre(piece)[1], y) for y in ys)]
    below = [piece for piece in pieces if centre(piece)[1] < ys[0] or centre(piece)[1] > ys[-1]]
    if len(horizontal) != len(ys) - 1 or len(below) != 2:
        raise WalkError(f"{len(horizontal)} horizontal source lines and {len(below)} ring sides found along the first column")

    widths = [piece[2] - piece[0] for piece in vertical] + [piece[3] - piece[1] for piece in horizontal]
    width = single_value(widths, "source line width")
    inner = (min(outside)[2], max(outside)[0], min(below, key=lambda b: b[1])[3], max(below, key=lambda b: b[1])[1])
    line_x = [centre(piece)[0] for piece in vertical]
    line_y = [centre(piece)[1] for piece in horizontal]
    for values, islands in ((line_x, xs), (line_y, ys)):
        for value, (a, b) in zip(values, zip(islands, islands[1:])):
            if not near(value, (a + b) / 2):
                raise WalkError(f"a source line at {value:.3f} um is not midway between drains")
    return line_x, line_y, width, inner


def source_contacts(gds, xs, ys, inner):
    """Mesh contacts on the lines and end contacts under the ring, as centres."""
    drains = {(round(x, 2), round(y, 2)) for x in xs for y in ys}
    first = db.Point(round(xs[0] / gds.um), round(ys[0] / gds.um))
    active = [polygon.bbox() for polygon in gds.region("Activ").each() if polygon.inside(first)]
    if len(active) != 1:
        raise WalkError("no active grid under the islands")
    bounds = (active[0].left * gds.um, active[0].bottom * gds.um, active[0].right * gds.um, active[0].top * gds.um)
    mesh, ends = [], []
    for point in cut_centres(gds, "Cont", bounds):
        if (round(point[0], 2), round(point[1], 2)) in drains:
            continue
        if not gds.region("GatPoly", (point[0] - 0.08, point[1] - 0.08, point[0] + 0.08, point[1] + 0.08)).is_empty():
            raise WalkError(f"a contact at ({point[0]:.3f}, {point[1]:.3f}) lies on the gate")
        if inner[0] < point[0] < inner[1] and inner[2] < point[1] < inner[3]:
            mesh.append(point)
        else:
            ends.append(point)
    return mesh, ends


# A resistor network of the lines between their crossings, contacts and ends, with the ring at
# zero. Currents are shares of the whole zap, resistances in squares.
def solve_mesh(line_x, line_y, width, inner, mesh, share):
    nodes = {}
    ring = "ring"

    def node(point):
        key = (round(point[0], 3), round(point[1], 3))
        return nodes.setdefault(key, len(nodes))

    edges = []
    ends = {"bottom": [], "top": [], "left": [], "right": []}
    injected = {}
    on_line = {index: [] for index in range(len(line_x) + len(line_y))}
    for point in mesh:
        matches = [index for index, x in enumerate(line_x) if near(point[0], x)]
        matches += [len(line_x) + index for index, y in enumerate(line_y) if near(point[1], y)]
        if len(matches) != 1:
            raise WalkError(f"the source contact at ({point[0]:.3f}, {point[1]:.3f}) is on no single line")
        on_line[matches[0]].append(point)
        injected[node(point)] = injected.get(node(point), 0.0) + share

    for index, x in enumerate(line_x):
        stops = sorted({y for _, y in on_line[index]} | set(line_y))
        points = [(x, y) for y in stops]
        ends["bottom"].append(len(edges))
        edges.append((ring, node(points[0]), (points[0][1] - inner[2]) / width))
        ends["top"].append(len(edges))
        edges.append((node(points[-1]), ring, (inner[3] - points[-1][1]) / width))
        edges += [(node(a), node(b), (b[1] - a[1]) / width) for a, b in zip(points, points[1:])]
    for index, y in enumerate(line_y):
        stops = sorted({x for x, _ in on_line[len(line_x) + index]} | set(line_x))
        points = [(x, y) for x in stops]
        ends["left"].append(len(edges))
        edges.append((ring, node(points[0]), (points[0][0] - inner[0]) / width))
        ends["right"].append(len(edges))
        edges.append((node(points[-1]), ring, (inner[1] - points[-1][0]) / width))
        edges += [(node(a), node(b), (b[0] - a[0]) / width) for a, b in zip(points, points[1:])]

    count = len(nodes)
    matrix = numpy.zeros((count, count))
    source = numpy.zeros(count)
    for a, b, squares in edges:
        if squares <= 0:
            raise WalkError("a source line piece of no length")
        conductance = 1.0 / squares
        for p, q in ((a, b), (b, a)):
            if p != ring:
                matrix[p, p] += conductance
                if q != ring:
                    matrix[p, q] -= conductance
    for index, value in injected.items():
        source[index] = value
    voltage = numpy.linalg.solve(matrix, source)

    def potential(n):
        return 0.0 if n == ring else voltage[n]

    currents = [(abs(potential(a) - potential(b)) / squares, squares) for a, b, squares in edges]
    power = sum(current * current * squares for current, squares in currents)
    sides = {side: sum(currents[index][0] for index in indices) for side, indices in ends.items()}
    return max(current for current, _ in currents), power, sides


# SOURCE RING
# A cut in a corner of the ring goes to the side it lies further beyond, so the corners are
# split on their diagonals.
def ring_fields(gds, layer, inner, islands):
    """Cuts of a via layer outside the mesh, by side: bottom, top, left, right."""
    sides = {"bottom": [], "top": [], "left": [], "right": []}
    for x, y in cut_centres(gds, layer):
        beyond_x = max(inner[0] - x, x - inner[1])
        beyond_y = max(inner[2] - y, y - inner[3])
        if beyond_x <= 0 and beyond_y <= 0:
            if not any(abs(x - a) < 0.5 and abs(y - b) < 0.5 for a, b in islands):
                raise WalkError(f"a {layer} cut at ({x:.3f}, {y:.3f}) is inside the mesh and on no drain")
        elif beyond_y >= beyond_x:
            sides["bottom" if y < inner[2] else "top"].append((x, y))
        else:
            sides["left" if x < inner[0] else "right"].append((x, y))
    for side, points in sides.items():
        if not points:
            raise WalkError(f"no {layer} along the {side} side of the source ring")
    return sides


def ring_segments(gds, inner, side_shares, islands, path):
    span = {"bottom": inner[1] - inner[0], "top": inner[1] - inner[0],
            "left": inner[3] - inner[2], "right": inner[3] - inner[2]}
    fields = {layer: ring_fields(gds, layer, inner, islands) for layer in RING_VIAS}
    field = fields["Via1"]
    middle = {side: sum(p[1] if side in ("bottom", "top") else p[0] for p in points) / len(points)
              for side, points in field.items()}
    run = {"bottom": inner[2] - middle["bottom"], "top": middle["top"] - inner[3],
           "left": inner[0] - middle["left"], "right": middle["right"] - inner[1]}
    depth = max(max(p[1] for p in field[side]) - min(p[1] for p in field[side]) for side in ("bottom", "top"))
    depth = max(depth, max(max(p[0] for p in field[side]) - min(p[0] for p in field[side]) for side in ("left", "right")))
    if min(run.values()) <= 0 or depth <= 0:
        raise WalkError("a via field of the source ring lies inside the mesh or holds one row")
    width = min(span.values())
    rfactor = 4 * sum(share * share for share in side_shares.values())
    worst = max(side_shares.values())

    # Each side takes its lines' current across the Metal1 ring to the via field, so the
    # cross-section is the side's length and the run the distance to the field's middle.
    segments = [line("source_ring_Metal1", "Metal1", width, max(run.values()), 4, worst, rfactor, path)]
    for layer in RING_VIAS:
        sides = fields[layer]
        count = sum(len(points) for points in sides.values())
        per_cut = max(side_shares[side] / len(points) for side, points in sides.items())
        factor = count * sum(side_shares[side] ** 2 / len(points) for side, points in sides.items())
        segments.append(cut(f"source_ring_{layer}", layer, count, per_cut, factor, path))

    # The upper rings pass the current on through stacked fields, so half the field's depth
    # stands for their run. Each must be one closed ring round the mesh.
    bounds = gds.region("Metal1").bbox()
    for metal in UPPER_METALS:
        ring = gds.region(metal) - gds.region(metal, (inner[0], inner[2], inner[1], inner[3]))
        polygons = list(ring.each())
        if len(polygons) != 1 or polygons[0].holes() != 1:
            raise WalkError(f"the {metal} source ring is not one closed ring")
        if not polygons[0].bbox().inside(bounds):
            raise WalkError(f"the {metal} source ring lies outside the Metal1 ring")
        segments.append(line(f"source_ring_{metal}", metal, width, depth / 2, 4, worst, rfactor, path))
    return segments


# PINS
# The level above joins the plate and the ring where their pins are drawn. The drain path
# leaves the whole plate and the source path leaves every side of the Metal5 ring, so the pins
# must cover exactly that metal.
SIDES = ("bottom", "top", "left", "right")
COVERED = 0.999   # part of a side's area that its pins must cover


def ring_sides(gds):
    """The four sides of the Metal5 source ring as boxes in database units, split as the
    layout script draws them: bottom and top full width, left and right between them."""
    rings = [polygon for polygon in gds.region("Metal5").each() if polygon.holes() == 1]
    if len(rings) != 1:
        raise WalkError(f"{len(rings)} closed Metal5 rings, expected the source ring alone")
    outer = rings[0].bbox()
    hole = (db.Region(outer) - db.Region(rings[0])).bbox()
    return rings[0], {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        "top": db.Box(outer.left, hole.top, outer.right, outer.top),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }


def check_pins(gds, rail):
    plate = gds.region("TopMetal1")
    pad = pin_region(gds, "PAD", "TopMetal1")
    bare, extra = uncovered(gds, pad, plate)
    area = plate.area() * gds.um * gds.um
    if bare > (1 - COVERED) * area or extra > 0:
        raise WalkError(f"PAD pin shapes cover {100 * (1 - bare / area):.1f}% of the TopMetal1 plate and "
                        f"{extra:.2f} um2 beside it, but the drain path leaves the whole plate")

    ring, sides = ring_sides(gds)
    pins = pin_region(gds, rail, "Metal5")
    bare_sides = [side for side in SIDES
                  if (pins & db.Region(sides[side])).area() < COVERED * sides[side].area()]
    if bare_sides:
        named = " and ".join([", ".join(bare_sides[:-1]), bare_sides[-1]] if len(bare_sides) > 1 else bare_sides)
        plural = "s" if len(bare_sides) > 1 else ""
        raise WalkError(f"{rail} pin shapes leave the {named} side{plural} of the Metal5 source ring bare, "
                        f"but the source path leaves the ring on all four sides")
    _, extra = uncovered(gds, pins, db.Region(ring))
    if extra > 0:
        raise WalkError(f"{rail} pin shapes reach {extra:.2f} um2 beyond the Metal5 source ring")


def walk(gds, block):
    if block not in PATHS:
        raise WalkError(f"no waffle walk for block {block}")
    drain_path, source_path, rail = PATHS[block]
    check_pins(gds, rail)

    # DRAIN PATH
    xs, ys, pitch = island_grid(gds)
    islands = [(x, y) for x in xs for y in ys]
    segments = drain_segments(gds, islands, pitch, drain_path)
    segments.append(plate_segment(gds, islands, drain_path))

    # SOURCE PATH
    line_x, line_y, width, inner = mesh_lines(gds, xs, ys)
    mesh, ends = source_contacts(gds, xs, ys, inner)
    devices = 4 * len(islands)
    if 2 * len(mesh) + len(ends) != devices:
        raise WalkError(f"{len(mesh)} shared and {len(ends)} end source contacts do not serve {devices} devices")
    device_share = 1.0 / devices
    contacts = len(mesh) + len(ends)
    factor = contacts * (len(mesh) * (2 * device_share) ** 2 + len(ends) * device_share ** 2)
    segments.append(cut("source_contacts", "Cont", contacts, 2 * device_share, factor, source_path))

    worst, squares, side_shares = solve_mesh(line_x, line_y, width, inner, mesh, 2 * device_share)
    lines = len(line_x) + len(line_y)
    length = max(inner[1] - inner[0], inner[3] - inner[2])
    segments.append(line("source_lines", "Metal1", width, length, lines, worst,
                         squares * lines * width / length, source_path))

    # The end contacts feed the ring side over them directly.
    for x, y in ends:
        side = "bottom" if y < inner[2] else "top" if y > inner[3] else "left" if x < inner[0] else "right"
        side_shares[side] += device_share
    if abs(sum(side_shares.values()) - 1.0) > 1e-6:
        raise WalkError(f"the ring sides take {sum(side_shares.values()):.6f} of the zap")
    segments += ring_segments(gds, inner, side_shares, islands, source_path)
    return segments
