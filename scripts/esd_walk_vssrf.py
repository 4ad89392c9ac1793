from esd_geometry import cut
from esd_walk_rail import band_segments, bands_from_pins, clamp_row, walk_side

# Each device's drain path and its body tap path against the netlist line that stands for it.
# The NMOS carries a negative zap and the PMOS a positive one, so each path is compared alone.
NETS = {"VSSRF": "xrvssrf_drain", "VSS": "xrvssrf_source"}
DEVICES = ("negative", "positive")   # NMOS left, PMOS right


class WalkError(ValueError):
    pass


# DEVICES
# Gates under the bands, split where the row has a gap wider than a few finger pitches.
def device_spans(gds, bands):
    outline = [band for band, _ in bands.values()]
    window = (min(b[0] for b in outline), min(b[1] for b in outline),
              max(b[2] for b in outline), max(b[3] for b in outline))
    gates = gds.region("GatPoly", window) & gds.region("Activ", window)
    xs = sorted((box.left * gds.um, box.right * gds.um) for box in (polygon.bbox() for polygon in gates.each()))
    if not xs:
        raise WalkError("no gate under the bands")
    spans = [[xs[0][0], xs[0][1]]]
    for left, right in xs[1:]:
        if left - spans[-1][1] > 2.0:
            spans.append([left, right])
        else:
            spans[-1][1] = right
    if len(spans) != len(DEVICES):
        raise WalkError(f"{len(spans)} rows of gates under the bands, expected {len(DEVICES)}")
    return [(span[0] - 1.0, span[1] + 1.0) for span in spans]


def clip(box, span):
    return (max(box[0], span[0]), box[1], min(box[2], span[1]), box[3])


# BODY TAP
# Nearly all of the zap crosses the forward drain junction into the body, which reaches the
# VSS band through the tap row under it. The whole zap is put on the row's cuts.
def tap_segments(gds, row, bands, name):
    band, pin_band = bands
    window = (band[0], band[1], band[2], row["window"][1])
    taps = [box for box in gds.boxes("Metal1", window)
            if gds.cuts("Via1", box) > 0 and gds.cuts("Cont", box) > 0
            and gds.region("GatPoly", box).is_empty() and gds.area("Activ", box) > 0]
    if len(taps) != 1:
        raise WalkError(f"{len(taps)} tap rows under the {name} device, expected one")
    tap = taps[0]
    if tap[2] - tap[0] < 0.8 * (band[2] - band[0]):
        raise WalkError(f"the {name} tap row runs {tap[2] - tap[0]:.1f} um of {band[2] - band[0]:.1f}")
    path = f"{NETS['VSS']}/{name}"
    segments = []
    for layer in ("Cont", "Via1", "Via2"):
        count = gds.cuts(layer, tap)
        if count < 1:
            raise WalkError(f"no {layer} in the {name} tap row")
        segments.append(cut(f"{name}_tap_{layer.lower()}", layer, count, 1.0 / count, path=path))
    return segments + band_segments(gds, band, pin_band, path, f"{name}_tap")


def walk(gds, block):
    if block != "vssrf_clamp":
        raise WalkError(f"esd_walk_vssrf walks the VSSRF clamp, not {block}")
    bands = bands_from_pins(gds, NETS)
    segments = []
    for name, span in zip(DEVICES, device_spans(gds, bands)):
        local = {net: (clip(band, span), clip(pin_band, span)) for net, (band, pin_band) in bands.items()}
        row = clamp_row(gds, local)
        segments += walk_side(gds, row, local["VSSRF"], f"{NETS['VSSRF']}/{name}", f"{name}_drain")
        # The channel carries a few percent beside the junction. Its columns are rated at the
        # whole zap and left out of the path sum.
        segments += walk_side(gds, row, local["VSS"], "-", f"{name}_source")
        segments += tap_segments(gds, row, local["VSS"], name)
    return segments
