import collections
import os

import klayout.db as db

# LAYERS
# GDS layer and datatype of the kit's drawing layers on the zap path.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
LINE_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUT_LAYERS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1")

# SEGMENTS
# count pieces in parallel. share is the part of the block's whole zap current that one piece
# carries where it is most loaded. rfactor is the part of one piece's end-to-end resistance that
# lies in series with the zap: 1 for a piece that carries its current end to end, 1/3 for a line
# fed evenly along its length and left at one end. path names the Rparasitic line of the
# netlist that stands for the segment, or "-". Names are single words, because the bench reads
# the records as space-separated fields.
Segment = collections.namedtuple(
    "Segment", "name kind layer width length count share rfactor path")


def check_name(name):
    if not name or any(character.isspace() for character in name):
        raise ValueError(f"segment name {name!r} is not one word")


def line(name, layer, width, length, count, share, rfactor=1.0, path="-"):
    check_name(name)
    if layer not in LINE_LAYERS:
        raise ValueError(f"{name}: {layer} is not a metal layer")
    if width <= 0 or length <= 0 or count < 1 or not 0 < share <= 1:
        raise ValueError(f"{name}: width {width}, length {length}, count {count}, share {share}")
    return Segment(name, "line", layer, width, length, count, share, rfactor, path)


def cut(name, layer, count, share, rfactor=1.0, path="-"):
    check_name(name)
    if layer not in CUT_LAYERS:
        raise ValueError(f"{name}: {layer} is not a cut layer")
    if count < 1 or not 0 < share <= 1:
        raise ValueError(f"{name}: count {count}, share {share}")
    return Segment(name, "cut", layer, 0.0, 0.0, count, share, rfactor, path)


# GDS
class Gds:
    """One built block, read flat, with coordinates in um."""

    def __init__(self, path, cell):
        if not os.path.isfile(path):
            raise FileNotFoundError(f"no GDS at {path}")
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise ValueError(f"{path} holds no cell {cell}")
        self.um = self.layout.dbu
        self.merged = {}
        if self.region("Metal1").is_empty():
            raise ValueError(f"{path}: cell {cell} has no Metal1")

    def region(self, layer, box=None):
        """Merged shapes of a layer, cut to a box (x0, y0, x1, y1) in um where one is given."""
        number, datatype = LAYERS[layer]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        if box is None:
            if layer not in self.merged:
                region = db.Region(self.top.begin_shapes_rec(index))
                region.merge()
                self.merged[layer] = region
            return self.merged[layer].dup()

        # Only the shapes that touch the box, through the layout's spatial index. Merging
        # them and cutting to the box gives what the whole merged layer gives inside it.
        window = self.dbox(box)
        region = db.Region(self.top.begin_shapes_rec_touching(index, window))
        region.merge()
        return region & db.Region(window)

    def dbox(self, box):
        x0, y0, x1, y1 = box
        return db.Box(round(x0 / self.um), round(y0 / self.um), round(x1 / self.um), round(y1 / self.um))

    def boxes(self, layer, box=None):
        """Bounding boxes of the merged polygons of a layer, in um."""
        result = []
        for polygon in self.region(layer, box).each():
            bbox = polygon.bbox()
            result.append((bbox.left * self.um, bbox.bottom * self.um, bbox.right * self.um, bbox.top * self.um))
        return sorted(result)

    def cuts(self, layer, box=None):
        """Number of separate cuts of a cut layer, inside a box in um where one is given."""
        return self.region(layer, box).count()

    def area(self, layer, box=None):
        return self.region(layer, box).area() * self.um * self.um

    def labels(self):
        """Port labels of the top cell as (name, layer, x, y) in database units."""
        for layer, (number, datatype) in LAYERS.items():
            for text_type in (25, 2):
                index = self.layout.find_layer(number, text_type)
                if index is None:
                    continue
                for shape in self.top.each_shape(index):
                    if shape.is_text():
                        yield shape.text.string, layer, shape.text.x, shape.text.y

    def pins(self):
        """Port labels of the top cell: name to (layer, x, y) in um."""
        return {name: (layer, x * self.um, y * self.um) for name, layer, x, y in self.labels()}

    def pin_shapes(self):
        """Pin shapes of the top cell by port name: (layer, box in um) for every pin-purpose
        shape (datatype 2) that holds the port's label."""
        result = {}
        for name, layer, x, y in list(self.labels()):
            index = self.layout.find_layer(LAYERS[layer][0], 2)
            if index is None:
                continue
            for shape in self.top.each_shape(index):
                if shape.is_text():
                    continue
                box = shape.bbox()
                if box.contains(db.Point(x, y)):
                    found = (layer, (box.left * self.um, box.bottom * self.um, box.right * self.um, box.top * self.um))
                    if found not in result.setdefault(name, []):
                        result[name].append(found)
        return result


# PIN SHAPES
# The level above joins a block where its pin is drawn, so a walk that takes the current out
# over some metal holds only where the pin shapes cover exactly that metal.
def pin_region(gds, net, layer):
    """Merged pin shapes of a net, which must all lie on one layer."""
    shapes = gds.pin_shapes().get(net, [])
    if not shapes:
        raise ValueError(f"no pin shape of {net}")
    layers = sorted({found for found, _ in shapes if found != layer})
    if layers:
        raise ValueError(f"{net} pin on {', '.join(layers)}, where the walk takes the current out on {layer}")
    region = db.Region()
    for _, box in shapes:
        region.insert(gds.dbox(box))
    region.merge()
    return region


def uncovered(gds, pins, metal):
    """Area in um2 of metal without a pin, and of pin off the metal."""
    square = gds.um * gds.um
    return (metal - pins).area() * square, (pins - metal).area() * square
