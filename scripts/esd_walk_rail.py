from esd_geometry import cut, line

BAND_LEVELS = (("Metal3", "Via3"), ("Metal4", "Via4"), ("Metal5", "TopVia1"))


def walk(gds, block):
    if block != "rail_clamp":
        raise ValueError(f"esd_walk_rail walks the rail clamp, not {block}")
    bands = bands_from_pins(gds, ("VDD", "VSS"))
    row = clamp_row(gds, bands)
    segments = []
    for net, path, side in (("VDD", "xrrail_drain", "drain"), ("VSS", "xrrail_source", "source")):
        segments += walk_side(gds, row, bands[net], path, side)
    return segments


# PINS
# The path resistance assumes that the level above joins each TopMetal1 band anywhere along
# its length, so each pin shape must be that whole band.
SNAP = 1e-3


def bands_from_pins(gds, nets):
    """Metal3 band and TopMetal1 band under each net's pin, checked against its pin shape."""
    shapes = gds.pin_shapes()
    bands = {}
    for net in nets:
        pins = shapes.get(net, [])
        if len(pins) != 1:
            raise ValueError(f"{len(pins)} pin shapes of {net}, expected one")
        layer, pin = pins[0]
        if layer != "TopMetal1":
            raise ValueError(f"{net} pin on {layer}, not on a TopMetal1 band")
        x, y = (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2
        pin_band = containing_box(gds, "TopMetal1", x, y, f"{net} pin")
        if any(abs(a - b) > SNAP for a, b in zip(pin, pin_band)):
            raise ValueError(f"{net} pin shape {format_box(pin)} is not its whole TopMetal1 band {format_box(pin_band)}")
        band = containing_box(gds, "Metal3", x, y, f"{net} pin")
        if abs(pin_band[0] - band[0]) > SNAP or abs(pin_band[2] - band[2]) > SNAP:
            raise ValueError(f"{net} TopMetal1 band and Metal3 band differ in length")
        bands[net] = (band, pin_band)
    return bands


def format_box(box):
    return "(" + ", ".join(f"{value:.3f}" for value in box) + ")"


# MEASURING
def containing_box(gds, layer, x, y, what):
    for box in gds.boxes(layer):
        if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
            return box
    raise ValueError(f"no {layer} shape under the {what} pin")


def only_box(gds, layer, window, what):
    found = gds.boxes(layer, window)
    if len(found) != 1:
        raise ValueError(f"{what} is {len(found)} pieces of {layer}, expected one")
    return found[0]


def pitch(boxes, axis):
    """Most common centre to centre step of a cut array along x (axis 0) or y (axis 1)."""
    centres = sorted({round((box[axis] + box[axis + 2]) / 2.0, 3) for box in boxes})
    steps = [round(b - a, 3) for a, b in zip(centres, centres[1:])]
    if not steps:
        raise ValueError("a cut array of one row has no pitch")
    return max(set(steps), key=steps.count)


def clamp_row(gds, bands):
    """Fingers and source and drain columns of the clamp NMOS between the two bands."""
    outline = [band for band, _ in bands.values()]
    low = min(band[1] for band in outline)
    high = max(band[3] for band in outline)
    left = min(band[0] for band in outline)
    right = max(band[2] for band in outline)
    gates = gds.region("GatPoly", (left, low, right, high)) & gds.region("Activ", (left, low, right, high))
    fingers = sorted(
        (box.left * gds.um, box.bottom * gds.um, box.right * gds.um, box.top * gds.um)
        for box in (polygon.bbox() for polygon in gates.each()))
    if len(fingers) < 2:
        raise ValueError(f"{len(fingers)} clamp fingers under the bands")
    finger_y = (fingers[0][1], fingers[0][3])
    if any((box[1], box[3]) != finger_y for box in fingers):
        raise ValueError("clamp fingers of unequal width")
    finger_pitch = fingers[1][0] - fingers[0][0]

    # Metal1 columns lie half a finger pitch outside the first and last gate at most
    window = (fingers[0][0] - finger_pitch, finger_y[0], fingers[-1][2] + finger_pitch, finger_y[1])
    finger_width = finger_y[1] - finger_y[0]
    columns = [box for box in gds.boxes("Metal1", window)
               if box[2] - box[0] < finger_pitch and box[3] - box[1] > finger_width / 2
               and gds.cuts("Cont", box) > 0]
    if len(columns) != len(fingers) + 1:
        raise ValueError(f"{len(columns)} contacted Metal1 columns for {len(fingers)} fingers")
    return {"fingers": len(fingers), "finger_pitch": finger_pitch, "window": window, "columns": columns}


# ONE SIDE OF THE ZAP PATH
def walk_side(gds, row, bands, path, side):
    band, pin_band = bands
    fingers = row["fingers"]
    column_share = 2.0 / fingers   # an inner column serves the fingers either side
    left, right = band[0], band[2]
    band_length = right - left

    # Columns that rise into this band
    strap_low = max(band[1], row["window"][1])
    strap_high = min(band[3], row["window"][3])
    columns = []
    for metal1 in row["columns"]:
        straps = gds.boxes("Via2", (metal1[0], strap_low, metal1[2], strap_high))
        if straps:
            columns.append((metal1, straps))
    if len(columns) < fingers // 2:
        raise ValueError(f"{len(columns)} {side} columns reach their band, "
                         f"expected at least {fingers // 2}")
    count = len(columns)

    contacts = [gds.cuts("Cont", metal1) for metal1, _ in columns]
    via1 = [gds.cuts("Via1", metal1) for metal1, _ in columns]
    via2 = [len(straps) for _, straps in columns]
    if min(contacts) < 1 or min(via1) < 1:
        raise ValueError(f"a {side} column without contacts or Via1")
    via1_pitch = pitch(gds.boxes("Via1", columns[0][0]), 1)

    # Metal2 column over each Metal1 column, fed by Via1 along its length. Every column must be
    # drawn alike, since one is measured for all.
    shapes = set()
    for metal1, straps in columns:
        metal2 = only_box(gds, "Metal2", (metal1[0], row["window"][1], metal1[2], row["window"][3]),
                          f"{side} column")
        shapes.add((round(metal1[2] - metal1[0], 3), round(metal2[2] - metal2[0], 3),
                    round(metal2[1], 3), round(metal2[3], 3),
                    round(min(box[1] for box in straps), 3), round(max(box[3] for box in straps), 3)))
    if len(shapes) != 1:
        raise ValueError(f"{side} columns drawn in {len(shapes)} different ways")
    metal1_width, metal2_width, column_y0, column_y1, strap_y0, strap_y1 = shapes.pop()
    column_length = column_y1 - column_y0
    outside = max(strap_y0 - column_y0, column_y1 - strap_y1)
    if outside <= 0 or strap_y1 - strap_y0 <= 0:
        raise ValueError(f"{side} strap does not sit within its column")
    carried = outside / column_length   # part of the column current that reaches the strap edge

    # Metal3 strap between neighbouring columns of this side
    column_pitch = columns[1][0][0] - columns[0][0][0]
    strap = only_box(gds, "Metal3", (left, strap_y0, right, strap_y1), f"{side} strap")
    if strap[1] > strap_y0 + 1e-6 or strap[3] < strap_y1 - 1e-6:
        raise ValueError(f"{side} Metal3 strap does not cover its Via2")

    segments = [
        cut(f"{side}_contacts", "Cont", sum(contacts), column_share / min(contacts), path=path),
        # Metal1 is joined to Metal2 at every Via1, so current runs on it for one Via1 pitch at most.
        line(f"{side}_metal1_columns", "Metal1", metal1_width, via1_pitch, count,
             column_share, path=path),
        cut(f"{side}_via1", "Via1", sum(via1), column_share / min(via1), path=path),
        # Below the strap Metal2 is fed evenly by Via1, and in the strap it is drained evenly by
        # Via2. Referred to the whole column current, each piece adds carried^2 / 3 of its
        # resistance.
        line(f"{side}_metal2_to_strap", "Metal2", metal2_width, outside, count,
             column_share * carried, carried * carried / 3.0, path=path),
        line(f"{side}_metal2_in_strap", "Metal2", metal2_width, strap_y1 - strap_y0,
             count, column_share * carried, carried * carried / 3.0, path=path),
        cut(f"{side}_via2", "Via2", sum(via2), column_share / min(via2), path=path),
        line(f"{side}_metal3_strap", "Metal3", strap_y1 - strap_y0,
             column_pitch / 2.0, 2 * count, column_share / 2.0, 1.0 / 3.0, path=path),
    ]

    return segments + band_segments(gds, band, pin_band, path, side)


# BAND LEVELS
# Each is fed and drained by full cut arrays along the whole row.
def band_segments(gds, band, pin_band, path, side):
    left, right = band[0], band[2]
    band_length = right - left
    segments = []
    for metal, via in BAND_LEVELS:
        plate = only_box(gds, metal, (left, band[1], right, band[3]), f"{side} {metal} band")
        if plate[0] > left + 1e-3 or plate[2] < right - 1e-3:
            raise ValueError(f"{side} {metal} band is shorter than its TopMetal1 band")
        cuts = gds.boxes(via, (left, band[1], right, band[3]))
        if not cuts:
            raise ValueError(f"no {via} in the {side} band")
        spread = max(box[2] for box in cuts) - min(box[0] for box in cuts)
        if spread < 0.9 * band_length:
            raise ValueError(f"{side} {via} covers {spread:.1f} of {band_length:.1f} um")
        cut_pitch = max(pitch(cuts, 0), pitch(cuts, 1))
        # Metal3 is the strap, already counted. The plates above are crossed upward, and current
        # runs sideways on them for one cut pitch at most.
        if metal != "Metal3":
            segments.append(line(f"{side}_{metal.lower()}_band", metal, band_length, cut_pitch, 1, 1.0, path=path))
        segments.append(cut(f"{side}_{via.lower()}", via, len(cuts), 1.0 / len(cuts), path=path))

    # The level above joins the pin along one long edge. Current enters from TopVia1 across
    # the band's width and leaves at that edge.
    segments.append(line(f"{side}_topmetal1_pin", "TopMetal1", band_length, pin_band[3] - pin_band[1],
                         1, 1.0, 1.0 / 3.0, path=path))
    return segments
