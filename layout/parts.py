import math
import os

import gdstk
import numpy

DEVICES = os.path.join("build", "layout", "devices")
GRID = 0.005

LAYERS = {  # name: (layer, drawing datatype)
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "Substrate": (40, 0),
}
TEXT = 25


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def device(library, name):
    """The cell that devices.py wrote for name, read once into library."""
    for cell in library.cells:
        if cell.name == name:
            return cell
    path = os.path.join(DEVICES, name + ".gds")
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: run devices.py in KLayout first")
    cell = next(cell for cell in gdstk.read_gds(path).cells if cell.name == name)
    library.add(cell)
    return cell


def place(cell, library, name, x, y):
    cell.add(gdstk.Reference(device(library, name), (snap(x), snap(y))))


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def wire(cell, layer, start, end, width, vertical_first=False):
    """A straight or L-shaped wire from start to end, with square ends that cover both points."""
    (x0, y0), (x1, y1), half = start, end, width / 2
    corner = (x0, y1) if vertical_first else (x1, y0)
    for (ax, ay), (bx, by) in ((start, corner), (corner, end)):
        if (ax, ay) != (bx, by):
            rect(cell, layer, min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half)


def vias(cell, x0, y0, x1, y1):
    """As many Via1 as fit in a box with 0.05 um of Metal1 and Metal2 enclosure, centred."""
    size, space, enclosure = 0.19, 0.22, 0.05

    def count(length, gap):
        return int((length - 2 * enclosure + gap) / (size + gap) + 1e-6)

    columns, rows, across = count(x1 - x0, space), count(y1 - y0, space), space
    if columns < 1 or rows < 1:
        raise ValueError(f"no Via1 fits in {x0}, {y0}, {x1}, {y1}")
    # An array of more than 3 x 3 needs the wider array space of V1.b1 in one direction.
    if columns > 3 and rows > 3:
        across = 0.29
        columns = count(x1 - x0, across)
    left = (x0 + x1 - columns * (size + across) + across) / 2
    bottom = (y0 + y1 - rows * (size + space) + space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * (size + across)), snap(bottom + row * (size + space))
            rect(cell, "Via1", x, y, x + size, y + size)


def substrate_tie(cell, x0, y0, x1, y1):
    """A ptap drawn as the kit's ptap1 draws it, with Metal1 over the whole area and contacts 0.2 um in."""
    rect(cell, "Activ", x0, y0, x1, y1)
    rect(cell, "Substrate", x0, y0, x1, y1)
    rect(cell, "pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    rect(cell, "Metal1", x0, y0, x1, y1)
    size, pitch, margin = 0.16, 0.36, 0.2

    def starts(low, high):
        count = int((high - low - 2 * margin - size) / pitch + 1e-6) + 1
        if count < 1:
            raise ValueError(f"no contact fits in {x0}, {y0}, {x1}, {y1}")
        first = (low + high - (count - 1) * pitch - size) / 2
        return [snap(first + k * pitch) for k in range(count)]

    for x in starts(x0, x1):
        for y in starts(y0, y1):
            rect(cell, "Cont", x, y, x + size, y + size)


def label(cell, layer, text, x, y):
    number = LAYERS[layer][0]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=TEXT))


# RULE FIGURES

def _polygons(cell, layer):
    number, datatype = LAYERS[layer]
    return cell.get_polygons(layer=number, datatype=datatype)


def _merged(polygons):
    """Shapes that touch or overlap, joined into one."""
    if not polygons:
        return []
    grown = gdstk.offset(polygons, 0.001, join="miter", use_union=True)
    return gdstk.offset(grown, -0.001, join="miter")


def _inside(points, polygon):
    return numpy.array(gdstk.inside([tuple(point) for point in points], [polygon]), dtype=bool)


def _point_distance(points, polygon):
    """Distance from each point to a polygon's outline, zero inside."""
    corners = polygon.points
    starts, ends = corners, numpy.roll(corners, -1, axis=0)
    edge = ends - starts
    length = numpy.maximum((edge ** 2).sum(axis=1), 1e-18)
    offset = points[:, None, :] - starts[None, :, :]
    along = numpy.clip((offset * edge[None]).sum(axis=2) / length[None], 0, 1)
    nearest = starts[None] + along[..., None] * edge[None]
    distance = numpy.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)
    inside = _inside(points, polygon)
    return numpy.where(inside, 0.0, distance)


def _space(one, other):
    """Smallest distance between the outlines of two polygons that do not touch."""
    return float(min(_point_distance(one.points, other).min(), _point_distance(other.points, one).min()))


def _near(one, other, reach):
    (ax0, ay0), (ax1, ay1) = one.bounding_box()
    (bx0, by0), (bx1, by1) = other.bounding_box()
    return ax0 - reach < bx1 and bx0 - reach < ax1 and ay0 - reach < by1 and by0 - reach < ay1


def tie_distance(cell, step=0.5):
    """Largest distance from N+ Activ outside an NWell to the nearest substrate tie, taken at the
    corners of each N+ area and on a grid of step um inside it."""
    activ = _merged(_polygons(cell, "Activ"))
    implant = _polygons(cell, "pSD")
    wells = _polygons(cell, "NWell")
    ties = gdstk.boolean(gdstk.boolean(activ, implant, "and"), wells, "not")
    diffusion = gdstk.boolean(gdstk.boolean(activ, implant, "not"), wells, "not")
    if not diffusion:
        return None
    if not ties:
        return math.inf
    worst = 0.0
    for polygon in diffusion:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        grid = numpy.array([(x, y) for x in numpy.append(numpy.arange(x0, x1, step), x1)
                            for y in numpy.append(numpy.arange(y0, y1, step), y1)])
        points = numpy.vstack([polygon.points, grid[_inside(grid, polygon)]])
        nearest = numpy.min([_point_distance(points, tie) for tie in ties], axis=0)
        worst = max(worst, float(nearest.max()))
    return worst


def wide_space(cell, layer, width, reach=5.0):
    """Whether layer has a part wider than width, and the smallest space between such a part and another shape.

    The parallel-run condition of the rules is not applied, so the figure can only be smaller than the
    space the deck measures."""
    merged = _merged(_polygons(cell, layer))
    half = width / 2 + 0.001
    found, smallest = False, None
    for index, polygon in enumerate(merged):
        wide = gdstk.offset(gdstk.offset(polygon, -half, join="miter"), half, join="miter")
        if not wide:
            continue
        found = True
        for other_index, other in enumerate(merged):
            if other_index == index or not _near(polygon, other, reach):
                continue
            for part in wide:
                if _near(part, other, reach):
                    space = _space(part, other)
                    smallest = space if smallest is None else min(smallest, space)
    return found, smallest


# CURRENT DENSITY

# Average DC limits of the kit's tech LEF, in mA per um of width or mA per cut, and the sheet
# resistances in ohm per square that share a current between metals joined along their length.
DC_LIMIT = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0,
            "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103, "TopMetal1": 0.021}


def _overlaps(box, other):
    (ax0, ay0), (ax1, ay1) = box
    bx0, by0, bx1, by1 = other
    return ax0 <= bx1 and bx0 <= ax1 and ay0 <= by1 and by0 <= ay1


def cut_width(polygons, start, end):
    """Width of the shape that a horizontal or vertical cut crosses at its middle.

    The cut must leave the shape at both ends, so that the whole width is measured."""
    (x0, y0), (x1, y1) = start, end
    if (x0 == x1) == (y0 == y1):
        raise ValueError(f"cut {start} to {end} is neither horizontal nor vertical")
    along = 0 if y0 == y1 else 1
    low, high = sorted((start[along], end[along]))
    middle = (low + high) / 2
    thin = 0.002
    if along == 0:
        band = gdstk.rectangle((low, y0 - thin), (high, y0 + thin))
    else:
        band = gdstk.rectangle((x0 - thin, low), (x0 + thin, high))
    (bx0, by0), (bx1, by1) = band.bounding_box()
    near = [polygon for polygon in polygons if _overlaps(polygon.bounding_box(), (bx0, by0, bx1, by1))]
    for piece in gdstk.boolean(band, near, "and", precision=1e-4):
        (a, b) = piece.bounding_box()
        if a[along] - 1e-6 <= middle <= b[along] + 1e-6:
            if a[along] <= low + 1e-6 or b[along] >= high - 1e-6:
                raise ValueError(f"cut {start} to {end} ends inside the shape")
            return round(b[along] - a[along], 4)
    raise ValueError(f"cut {start} to {end} crosses no shape at its middle")


def cut_count(polygons, box):
    """Number of via cuts whose centres lie in box."""
    x0, y0, x1, y1 = box
    count = 0
    for polygon in polygons:
        (a, b) = polygon.bounding_box()
        x, y = (a[0] + b[0]) / 2, (a[1] + b[1]) / 2
        count += x0 <= x <= x1 and y0 <= y <= y1
    if count == 0:
        raise ValueError(f"no via in {box}")
    return count


def current_rows(cell, wires):
    """One row (wire, layer, narrowest width or fewest cuts, current in mA, allowed current in mA) for
    every layer of every wire.

    A wire is (name, current in mA, parallel, layers), each layer (layer, probes) or (layer, probes, extra mA),
    where the probes are cuts ((x0, y0), (x1, y1)) across a metal or boxes (x0, y0, x1, y1) around vias.
    The metals of a parallel wire share its current by their width over sheet resistance; otherwise every
    layer carries the whole current. The extra current is added to its layer's part."""
    shapes = {}

    def polygons(layer):
        if layer not in shapes:
            number, datatype = LAYERS[layer]
            shapes[layer] = cell.get_polygons(layer=number, datatype=datatype)
        return shapes[layer]

    rows = []
    for name, current, parallel, layers in wires:
        sizes = []
        for layer, probes, *_ in layers:
            if layer not in DC_LIMIT:
                raise ValueError(f"{name}: no current limit for {layer}")
            if not probes:
                raise ValueError(f"{name}: no probe on {layer}")
            if layer in SHEET:
                sizes.append(min(cut_width(polygons(layer), *probe) for probe in probes))
            else:
                sizes.append(min(cut_count(polygons(layer), probe) for probe in probes))
        conductance = {layer: size / SHEET[layer] for (layer, *_), size in zip(layers, sizes) if layer in SHEET}
        for (layer, probes, *extra), size in zip(layers, sizes):
            share = conductance[layer] / sum(conductance.values()) if parallel and layer in SHEET else 1.0
            rows.append((name, layer, size, current * share + sum(extra), DC_LIMIT[layer] * size))
    return rows


def print_current(cell, core_current, wires):
    print(f"CURRENT DENSITY AT FF_HOT, {core_current:.3f} mA IN THE CORE")
    print(f"  {'wire':28} {'layer':10} {'narrowest':>11} {'current':>10} {'allowed':>10} {'of limit':>9}")
    for name, layer, size, current, allowed in current_rows(cell, wires):
        shown = f"{size:7.3f} um" if layer in SHEET else f"{size:5d} vias"
        print(f"  {name:28} {layer:10} {shown:>11} {current:7.3f} mA {allowed:7.3f} mA {100 * current / allowed:8.1f}%")


def print_figures(cell, core_current=None, wires=()):
    distance = tie_distance(cell)
    print("LATCH-UP")
    print(f"  N+ Activ outside a well to the nearest substrate tie, largest   "
          + ("no N+ Activ" if distance is None else f"{distance:7.3f} um   (LU.b 20 um)"))
    print("WIDE-LINE SPACE")
    classes = [("Metal1", 0.3, "M1.e 0.22 um"), ("Metal1", 10.0, "M1.f 0.6 um")]
    for n in range(2, 6):
        classes += [(f"Metal{n}", 0.39, f"M{n}.e 0.24 um"), (f"Metal{n}", 10.0, f"M{n}.f 0.6 um")]
    classes += [("TopMetal2", 5.0, "TM2.bR 5 um")]
    for layer, width, rule in classes:
        found, space = wide_space(cell, layer, width)
        shown = "no such line" if not found else "no neighbour within 5 um" if space is None else f"{space:7.3f} um"
        print(f"  {layer:9} wider than {width:5.2f} um, smallest space beside it   {shown}   ({rule})")
    if wires:
        print_current(cell, core_current, wires)


# CONNECTIVITY

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2"]


def _box(rectangle):
    x0, y0, x1, y1 = rectangle
    return gdstk.rectangle((x0, y0), (x1, y1))


class Wiring:
    """The metals and vias of a flat cell, joined where a via's centre lies on the metal below and above it.

    Cont is left out, so nothing is joined through GatPoly or diffusion."""

    def __init__(self, cell):
        self.cell = cell
        self.metals = {layer: gdstk.boolean(_polygons(cell, layer), [], "or") for layer in STACK[0::2]}
        self.boxes = {layer: numpy.array([numpy.ravel(polygon.bounding_box()) for polygon in polygons]).reshape(-1, 4)
                      for layer, polygons in self.metals.items()}
        self.parent = {}
        for lower, via, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            for cut in _polygons(cell, via):
                centre = numpy.mean(cut.bounding_box(), axis=0)
                ends = [(layer, index) for layer in (lower, upper) for index in self.under(layer, centre)]
                for end in ends[1:]:
                    self.parent[self.root(end)] = self.root(ends[0])

    def root(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def under(self, layer, point):
        """Indices of the merged shapes of layer that hold point."""
        x, y = point
        boxes = self.boxes[layer]
        near = numpy.flatnonzero((boxes[:, 0] <= x) & (x <= boxes[:, 2]) & (boxes[:, 1] <= y) & (y <= boxes[:, 3]))
        return [index for index in near if self.metals[layer][index].contain((x, y))]

    def net(self, name):
        """The root of the metal that carries the labels of name."""
        roots = set()
        for text in self.cell.labels:
            layer = next((layer for layer in self.metals if LAYERS[layer][0] == text.layer), None)
            if text.text != name or text.texttype != TEXT or layer is None:
                continue
            found = self.under(layer, text.origin)
            if not found:
                raise ValueError(f"label {name} at {tuple(text.origin)} lies on no {layer}")
            roots.add(self.root((layer, found[0])))
        if len(roots) != 1:
            raise ValueError(f"labels of {name} lie on {len(roots)} separate metal nets")
        return roots.pop()

    def joined_contacts(self, bar, name):
        """Contacts inside the box of a gate bar that reach name on metal, and all the contacts in it."""
        x0, y0, x1, y1 = bar
        contacts = []
        for cut in _polygons(self.cell, "Cont"):
            (a, b) = cut.bounding_box()
            if x0 <= a[0] and b[0] <= x1 and y0 <= a[1] and b[1] <= y1:
                contacts.append(numpy.mean((a, b), axis=0))
        if not contacts:
            raise ValueError(f"no contact on the bar {bar}")
        net = self.net(name)
        joined = sum(any(self.root(("Metal1", index)) == net for index in self.under("Metal1", centre))
                     for centre in contacts)
        return joined, len(contacts)

    def strapped(self, bands, name):
        """Whether Metal1 covers every band of a ring and all of it reaches name on metal."""
        net = self.net(name)
        activ = _polygons(self.cell, "Activ")
        for band in bands:
            box = _box(band)
            if not gdstk.boolean(box, activ, "and"):
                raise ValueError(f"no substrate tie in the band {band}")
            touching = [index for index, polygon in enumerate(self.metals["Metal1"])
                        if _near(polygon, box, 0.0) and gdstk.boolean(polygon, box, "and")]
            pieces = gdstk.boolean([self.metals["Metal1"][index] for index in touching], box, "and")
            if sum(piece.area() for piece in pieces) < box.area() - 1e-4:
                return False
            if any(self.root(("Metal1", index)) != net for index in touching):
                return False
        return True


def print_connections(cell, bars, rings):
    """The far gate contacts that reach their net on metal, and whether each ring is strapped to its net."""
    wiring = Wiring(cell)
    print("CONNECTIVITY ON METAL")
    for device, bar, name in bars:
        joined, total = wiring.joined_contacts(bar, name)
        print(f"  {device + ' far gate contacts joined to ' + name + ' on metal':48} {joined:4d} of {total}")
    for around, bands, name in rings:
        print(f"  {'ring around ' + around + ' on Metal1 to ' + name:48} {'yes' if wiring.strapped(bands, name) else 'no':>4}")
