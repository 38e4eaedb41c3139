"""lna20 layout: lna20_core from the kit's PCells with a channel router, and lna20 with the six spirals."""

import argparse
import contextlib
import io
import itertools
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field

import klayout.db as kdb

from layout import spiral as gen
from layout.spirals_cell import STACK, via_stack
from sieve_sizer import spiral as model
from sieve_sizer.render import statements

CORE = "lna20_core"
TOP = "lna20"
PORTS = ("rfin", "rfout", "vcc", "gnd")
GROUND = "gnd"
SPIRAL_PORTS = ("la", "lb")

# distances in nm
TILE_GAP = 3000
STUB_GAP = 500
CHANNEL_GAP = 3000
TRACK_GAP = 1500
SEGMENT_GAP = 3000
SPIRAL_GAP = 1000
RING_SPACE = 5000
# spiral leads: parallel run below the IND edge, then the step that takes them 5 um apart (TM2.bR)
LEAD_RUN = 15000
LEAD_SHIFT = 1500
EDGE = 5000
WIDTH_GROUND = 20000
WIDTH_SUPPLY = 20000
WIDTH_RF = 4000
WIDTH_BIAS = 2000
JUNCTION = 4000
# Metal2 wider than 30 um would need slits (Slt.c.M2)
STUB_MAX = 20000

# npn13G2: base stub beside the emitter strip
BASE_STUB = 600
BASE_STUB_GAP = 300
# Metal2 space beside a line wider than 0.39 um over a run of more than 1 um (Mn.e)
METAL2_WIDE_SPACE = 240
# Metal2 below a Via1 cut, over the 5 nm of M2.c
CUT_OVERHANG = 10

# cmim: tabs above the plate, each ending in a stack down to Metal2
PLATE_MARGIN = 600
TOP_PLATE_INSET = 225
TAB_GAP = 400
ISLAND_GAP = 1000
STACK_HEIGHT = 2600
# MIM.g, the largest MIM of one device, in nm2
MIM_AREA_MAX = 5625 * 10 ** 6

# rppd: one stub on each half of the body, the two Mn.e apart
RESISTOR_STUB_GAP = METAL2_WIDE_SPACE // 2

# ptap1 beside each npn13G2
TAP_SIDE = 4000

# cut, space, enclosure
VIAS = {
    "via1": (190, 360, 100),
    "via2": (190, 360, 100),
    "via3": (190, 360, 100),
    "via4": (190, 360, 100),
    "topvia1": (420, 500, 500),
    "topvia2": (900, 1060, 500),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
CUT_ABOVE = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4", "metal5": "topvia1",
             "topmetal1": "topvia2"}
TEXT_LAYERS = {"metal3": "metal3_text", "topmetal2": "topmetal2_text"}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$")


class LayoutError(Exception):
    pass


# netlist

@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict


def value(text, what):
    match = NUMBER.match(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise LayoutError(f"{what}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_netlist(text):
    """{subcircuit: (ports, [Instance])} of a rendered netlist."""
    cells = {}
    current = None
    try:
        lines = statements(text)
    except ValueError as error:
        raise LayoutError(str(error)) from None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise LayoutError(f"line {number}: misplaced .subckt")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise LayoutError(f"line {number}: .ends with no .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None or not keyword.startswith("x"):
            raise LayoutError(f"line {number}: {words[0]} is not an instance inside a subcircuit")
        else:
            nodes = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text_value = word.partition("=")
                    params[key.lower()] = text_value
            if len(nodes) < 2:
                raise LayoutError(f"line {number}: {words[0]} names no cell")
            current[2].append(Instance(words[0], nodes[:-1], nodes[-1], params))
    if current is not None:
        raise LayoutError(f".subckt {current[0]} has no .ends")
    return cells


# kit PCells

def kit_library():
    library = kdb.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(python):
        raise LayoutError(f"no kit PCell library under {python}")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)
    # the kit's library prints a warning per module when psutil is missing. It also writes each
    # preprocessed module under a fixed name in the temporary folder and deletes it after loading,
    # so two builds that load it at once (signoff's fault copies) race on that file; each load
    # therefore gets a temporary folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as private:
        tempfile.tempdir = private
        try:
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
    library = kdb.Library.library_by_name("SG13_dev")
    if library is None:
        raise LayoutError("the kit's PCell library SG13_dev did not register")
    return library


def pcell(layout, name, params):
    kit_library()
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise LayoutError(f"the kit has no PCell {name}")
    return cell


def pcell_region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(gen.layer(layout, name))).merged()


# drawing helpers

def grid(nm):
    return int(round(nm / gen.GRID)) * gen.GRID


def um(nm):
    return f"{nm / 1000.0:.3f}".rstrip("0").rstrip(".") + "u"


def cuts(cell, layout, via, area, margin_x=None, margin_y=None):
    """Centred array of via cuts inside the box, at least margin from its edges."""
    size, space, enclosure = VIAS[via]
    margin_x = enclosure if margin_x is None else margin_x
    margin_y = enclosure if margin_y is None else margin_y
    pitch = size + space
    count_x = (area.width() - 2 * margin_x + space) // pitch
    count_y = (area.height() - 2 * margin_y + space) // pitch
    if count_x < 1 or count_y < 1:
        raise LayoutError(f"no {via} fits in {area}")
    left = grid(area.center().x - (count_x * pitch - space) / 2)
    bottom = grid(area.center().y - (count_y * pitch - space) / 2)
    shapes = cell.shapes(gen.layer(layout, via))
    for i in range(count_x):
        for j in range(count_y):
            x = left + i * pitch
            y = bottom + j * pitch
            shapes.insert(kdb.Box(x, y, x + size, y + size))
    return kdb.Box(left, bottom, left + count_x * pitch - space, bottom + count_y * pitch - space)


def stack(cell, layout, area, lower, upper):
    """Plates from lower to upper metal over the box, with cut arrays between them."""
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        cell.shapes(gen.layer(layout, metal)).insert(area)
    for metal in METALS[first:last]:
        cuts(cell, layout, CUT_ABOVE[metal], area)


# device tiles, each drawn with its own origin and returned with the stubs that leave it upwards

@dataclass
class Stub:
    net: str
    left: int
    right: int
    bottom: int


@dataclass
class Tile:
    name: str
    box: kdb.Box
    stubs: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    shapes: list = field(default_factory=list)

    def draw(self, layout, target, dx, dy):
        for cell in self.cells:
            target.insert(kdb.CellInstArray(cell[0].cell_index(), kdb.Trans(cell[1] + dx, cell[2] + dy)))
        for name, shape in self.shapes:
            target.shapes(gen.layer(layout, name)).insert(shape.moved(dx, dy))
        return [Stub(s.net, s.left + dx, s.right + dx, s.bottom + dy) for s in self.stubs]


class TileShapes:
    """Collects shapes in tile coordinates, in the same way that cuts() and stack() draw into a cell."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("tile")

    def take(self):
        shapes = []
        for name in gen.LAYERS:
            index = gen.layer(self.layout, name)
            for shape in self.cell.shapes(index).each():
                shapes.append((name, shape.box if shape.is_box() else shape.polygon))
        self.layout.delete_cell(self.cell.cell_index())
        return shapes


def npn_tile(layout, instance):
    nx = int(value(instance.params.get("nx", "1"), f"{instance.name} Nx"))
    copies = int(value(instance.params.get("m", "1"), f"{instance.name} m"))
    collector, base, emitter, _ = instance.nets
    device = pcell(layout, "npn13G2", {"Nx": nx})
    bbox = device.bbox()
    pins = sorted(pcell_region(layout, device, "metal1_pin").each(), key=lambda polygon: polygon.bbox().bottom)
    if len(pins) != 2:
        raise LayoutError(f"{instance.name}: npn13G2 PCell shows {len(pins)} Metal1 pins, two expected")
    base_box, collector_box = pins[0].bbox(), pins[1].bbox()
    emitter_box = pcell_region(layout, device, "metal2").bbox()

    drawing = TileShapes(layout)
    tile = Tile(instance.name, kdb.Box())
    pitch = bbox.width() + TILE_GAP
    for copy in range(copies):
        dx = copy * pitch - bbox.left
        middle = grid((emitter_box.left + emitter_box.right) / 2)
        tile.cells.append((device, dx, 0))

        # emitter
        tile.stubs.append(Stub(emitter, emitter_box.left + dx, middle - STUB_GAP // 2 + dx, emitter_box.bottom))

        # collector, clear of the emitter strip below it
        area = kdb.Box(middle + STUB_GAP // 2 + dx, collector_box.bottom, collector_box.right + dx, collector_box.top)
        placed = cuts(drawing.cell, layout, "via1", area, margin_y=(collector_box.height() - VIAS["via1"][0]) // 2)
        tile.stubs.append(Stub(collector, area.left, area.right, placed.bottom - CUT_OVERHANG))
        if placed.bottom - CUT_OVERHANG - emitter_box.top < METAL2_WIDE_SPACE:
            raise LayoutError(f"{instance.name}: collector stub too close to the emitter strip")

        # base, out to the left of the emitter strip
        right = emitter_box.left - BASE_STUB_GAP + dx
        left = right - BASE_STUB
        drawing.cell.shapes(gen.layer(layout, "metal1")).insert(
            kdb.Box(left - 100, base_box.bottom, base_box.left + dx, base_box.top))
        area = kdb.Box(left, base_box.bottom, right, base_box.top)
        placed = cuts(drawing.cell, layout, "via1", area, margin_x=(BASE_STUB - VIAS["via1"][0]) // 2,
                      margin_y=(base_box.height() - VIAS["via1"][0]) // 2)
        tile.stubs.append(Stub(base, left, right, placed.bottom - CUT_OVERHANG))
        tile.box += bbox.moved(dx, 0)
    tile.shapes = drawing.take()
    return tile


def cmim_tile(layout, instance):
    """The m pieces of a MIM side by side, each of w and l."""
    w = gen.to_nm(value(instance.params["w"], f"{instance.name} w") * 1e6)
    l = gen.to_nm(value(instance.params["l"], f"{instance.name} l") * 1e6)
    pieces = int(value(instance.params.get("m", "1"), f"{instance.name} m"))
    if w * l > MIM_AREA_MAX:
        raise LayoutError(f"{instance.name}: a MIM of {um(w)} by {um(l)} is above the kit's largest of one device "
                          f"({MIM_AREA_MAX / 1e6:g} um2), so the schematic must give it as m pieces")
    return [cmim_piece(layout, instance, w, l) for _ in range(pieces)]


def cmim_piece(layout, instance, w, l):
    top_net, bottom_net = instance.nets
    device = pcell(layout, "cmim", {"w": um(w), "l": um(l)})
    drawing = TileShapes(layout)
    cell = drawing.cell
    middle = grid(w / 2)
    plate_top = l + PLATE_MARGIN
    low = plate_top + ISLAND_GAP
    high = low + STACK_HEIGHT

    # bottom plate: a Metal5 tab up to a stack down to Metal2
    left_box = kdb.Box(-PLATE_MARGIN, low, middle - TAB_GAP, high)
    cell.shapes(gen.layer(layout, "metal5")).insert(kdb.Box(-PLATE_MARGIN, l, middle - TAB_GAP, high))
    stack(cell, layout, left_box, "metal2", "metal5")

    # top plate: a TopMetal1 tab to an island of Metal5, then down to Metal2
    tab = kdb.Box(middle + TAB_GAP, l - 2 * TOP_PLATE_INSET - 1000, w - TOP_PLATE_INSET, high)
    cell.shapes(gen.layer(layout, "topmetal1")).insert(tab)
    island = kdb.Box(middle + TAB_GAP, low, w + PLATE_MARGIN, high)
    cuts(cell, layout, "topvia1", kdb.Box(tab.left, low, tab.right, high))
    stack(cell, layout, island, "metal2", "metal5")

    tile = Tile(instance.name, kdb.Box(-PLATE_MARGIN, -PLATE_MARGIN, w + PLATE_MARGIN, high))
    tile.cells.append((device, 0, 0))
    tile.stubs = [Stub(bottom_net, left_box.left, left_box.right, low), Stub(top_net, island.left, island.right, low)]
    tile.shapes = drawing.take()
    return tile


def rppd_tile(layout, instance):
    first, second, _ = instance.nets
    w = gen.to_nm(value(instance.params["w"], f"{instance.name} w") * 1e6)
    l = gen.to_nm(value(instance.params["l"], f"{instance.name} l") * 1e6)
    device = pcell(layout, "rppd", {"w": um(w), "l": um(l)})
    strips = sorted(pcell_region(layout, device, "metal1").each(), key=lambda polygon: polygon.bbox().bottom)
    if len(strips) != 2:
        raise LayoutError(f"{instance.name}: rppd PCell shows {len(strips)} Metal1 strips, two expected")
    drawing = TileShapes(layout)
    middle = grid(w / 2)
    tile = Tile(instance.name, device.bbox())
    tile.cells.append((device, 0, 0))
    halves = ((first, strips[0].bbox(), strips[0].bbox().left, middle - RESISTOR_STUB_GAP),
              (second, strips[1].bbox(), middle + RESISTOR_STUB_GAP, strips[1].bbox().right))
    for net, strip, left, right in halves:
        area = kdb.Box(left, strip.bottom, right, strip.top)
        size = VIAS["via1"][0]
        placed = cuts(drawing.cell, layout, "via1", area, margin_x=min(100, (right - left - size) // 2),
                      margin_y=(strip.height() - size) // 2)
        tile.stubs.append(Stub(net, left, right, placed.bottom - CUT_OVERHANG))
    tile.shapes = drawing.take()
    return tile


def ptap_tile(layout, instance):
    """A ptap1 that ties the substrate beside a device to the gnd track."""
    device = pcell(layout, "ptap1", {"w": um(TAP_SIDE), "l": um(TAP_SIDE)})
    metal = pcell_region(layout, device, "metal1").bbox()
    drawing = TileShapes(layout)
    placed = cuts(drawing.cell, layout, "via1", metal)
    tile = Tile(f"{instance.name}_tap", device.bbox())
    tile.cells.append((device, 0, 0))
    tile.stubs.append(Stub(GROUND, metal.left, metal.right, placed.bottom - CUT_OVERHANG))
    tile.shapes = drawing.take()
    return tile


TILES = {"npn13g2": npn_tile, "cap_cmim": cmim_tile, "rppd": rppd_tile}
# devices that get a substrate tie of their own beside them
TIED = {"npn13g2"}


# spirals

@dataclass
class SpiralSite:
    name: str
    nets: tuple
    geometry: gen.Geometry
    x: int = 0
    y: int = 0
    straps: list = field(default_factory=list)

    @property
    def reach(self):
        return self.geometry.ind_half + gen.RING_GAP + gen.RING_WIDTH + gen.PSD_ENCLOSURE

    def model(self):
        g = self.geometry
        return model.Spiral(g.w * 1e-9, g.s * 1e-9, g.d * 1e-9, g.turns)


def spiral_sites(top_instances):
    sites = []
    for instance in top_instances:
        if instance.cell.lower() != "inductor2":
            continue
        try:
            geometry = gen.Geometry.from_um(*(value(instance.params[key], f"{instance.name} {key}") * 1e6
                                              for key in ("w", "s", "d")), int(instance.params["nr_r"]))
        except KeyError as error:
            raise LayoutError(f"{instance.name}: no {error.args[0]}") from None
        except ValueError as error:
            raise LayoutError(f"{instance.name}: {error}") from None
        sites.append(SpiralSite(instance.name, tuple(instance.nets[:2]), geometry))
    return sites


def place_spirals(sites, left, bottom):
    """Spirals in a row, each as close to those before it as the coupling bound and the rings allow."""
    for index, site in enumerate(sites):
        x = left + site.reach
        for before in sites[:index]:
            spacing = model.coupling_spacing(before.model(), site.model(), k=0.01) * 1e9
            reach = before.geometry.half + site.geometry.half + math.ceil(spacing) + SPIRAL_GAP
            x = max(x, before.x + reach, before.x + before.reach + site.reach + RING_SPACE)
        site.x = int(math.ceil(x / (2 * gen.GRID))) * 2 * gen.GRID
        site.y = bottom + site.reach
    return sites


def preferred_places(groups, straps):
    """x of each device, and the devices placed by a spiral lead of their own.

    A device stands under the spiral leads of its nets, or else among the devices that share its nets.
    Supply and ground reach everything, so they place nothing; a device that nothing places goes last.
    """
    anchors = {}
    for net, left, right, _, lead in straps:
        if lead and net not in (GROUND, "vcc"):
            anchors.setdefault(net, []).append((left + right) / 2)
    places = {}
    led = None
    while True:
        found = {}
        for instance, _ in groups:
            if instance.name not in places:
                near = [x for net in instance.nets if net not in (GROUND, "vcc") for x in anchors.get(net, [])]
                if near:
                    found[instance.name] = sum(near) / len(near)
        if not found:
            break
        if led is None:
            led = set(found)
        places.update(found)
        for instance, _ in groups:
            if instance.name in found:
                for net in instance.nets:
                    if net not in (GROUND, "vcc"):
                        anchors.setdefault(net, []).append(found[instance.name])
    return {instance.name: places.get(instance.name, math.inf) for instance, _ in groups}, led or set()


def row_lefts(widths, places, led):
    """Left edge of each device in the row, in the order of their places.

    Devices placed only through another device's nets stand to the left of a led device of the same
    place, so that they fill the row's gap there and leave the led device under its lead.
    """
    order = sorted(widths, key=lambda name: (places[name], name in led))
    lefts = {}
    x = 0
    for place, run in itertools.groupby(order, key=lambda name: places[name]):
        run = list(run)
        if math.isfinite(place):
            ahead = 0
            for name in run:
                if name in led:
                    x = max(x, grid(place - ahead - widths[name] / 2))
                    break
                ahead += widths[name] + TILE_GAP
            else:
                x = max(x, grid(place - widths[run[0]] / 2))
        for name in run:
            lefts[name] = x
            x += widths[name] + TILE_GAP
    return lefts


# channel

def track_width(net, spiral_nets):
    if net == GROUND:
        return WIDTH_GROUND
    if net == "vcc":
        return WIDTH_SUPPLY
    if net in spiral_nets or net in PORTS:
        return WIDTH_RF
    return WIDTH_BIAS


@dataclass
class Segment:
    net: str
    left: int
    right: int
    width: int
    bottom: int = 0

    @property
    def top(self):
        return self.bottom + self.width


def assign_tracks(spans, widths, base, first=()):
    """Left-edge assignment of net spans to rows, the nets of first ahead of the others; gnd takes the top row alone."""
    rows = []
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[0] not in first, item[1][0], item[0])):
        if net == GROUND:
            continue
        for row in rows:
            if all(other.right + SEGMENT_GAP <= left or right + SEGMENT_GAP <= other.left for other in row):
                row.append(Segment(net, left, right, widths[net]))
                break
        else:
            rows.append([Segment(net, left, right, widths[net])])
    if GROUND in spans:
        rows.append([Segment(GROUND, *spans[GROUND], widths[GROUND])])
    y = base
    segments = {}
    for row in rows:
        height = max(segment.width for segment in row)
        for segment in row:
            segment.bottom = y + (height - segment.width) // 2
            segments[segment.net] = segment
        y += height + TRACK_GAP
    return segments, y


def label(layout, cell, metal, name, x, y):
    cell.shapes(gen.layer(layout, TEXT_LAYERS[metal])).insert(kdb.Text(name, kdb.Trans(x, y)))


# straps from the spiral ports, for the partial inductance that the composer adds

@dataclass
class Piece:
    layer: str
    length: int
    width: int


@dataclass
class Strap:
    spiral: str
    port: str
    net: str
    pieces: list


def strap_pieces(net, x, drop, width, segment, stubs):
    """Straight pieces of the wire from a spiral port to the far terminal of its net.

    The TopMetal2 drop runs from the IND edge to the middle of the net's track. A signal strap goes on
    along the track to the stub that lies farthest from the drop and down that stub, which bounds the
    wire between the spiral and any device of the net. The gnd track is the block's ground, so a
    ground return ends at it.
    """
    pieces = [Piece("topmetal2", drop, width)]
    if net == GROUND:
        return pieces
    if not stubs:
        raise LayoutError(f"strap of {net} reaches no device")
    far = max(stubs, key=lambda stub: abs((stub.left + stub.right) // 2 - x))
    middle = (segment.bottom + segment.top) // 2
    run = abs((far.left + far.right) // 2 - x)
    if run > 0:
        pieces.append(Piece("metal3", run, segment.width))
    pieces.append(Piece("metal2", middle - far.bottom, min(far.right - far.left, STUB_MAX)))
    return pieces


def write_straps(path, sites, netlist):
    lines = [f"* generated by layout/lna20_cell.py from {netlist}, do not edit",
             "* spiral port net layer length_um width_um"]
    for site in sites:
        for strap in site.straps:
            for piece in strap.pieces:
                lines.append(f"{strap.spiral} {strap.port} {strap.net} {piece.layer} "
                             f"{piece.length / 1000:.3f} {piece.width / 1000:.3f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# cells

def build(netlist_text, layout=None):
    cells = read_netlist(netlist_text)
    for name in (CORE, TOP):
        if name not in cells:
            raise LayoutError(f"the netlist holds no subcircuit {name}")
    core_ports, core_instances = cells[CORE]
    top_ports, top_instances = cells[TOP]
    for port in PORTS:
        if port not in top_ports:
            raise LayoutError(f"{TOP} has no port {port}")

    layout = layout or kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    core = layout.create_cell(CORE)

    groups = []
    for instance in core_instances:
        make = TILES.get(instance.cell.lower())
        if make is None:
            raise LayoutError(f"{instance.name}: no layout for {instance.cell}")
        made = make(layout, instance)
        tiles = made if isinstance(made, list) else [made]
        if instance.cell.lower() in TIED:
            tiles.append(ptap_tile(layout, instance))
        groups.append((instance, tiles))

    sites = spiral_sites(top_instances)
    if len(sites) == 0:
        raise LayoutError(f"{TOP} holds no inductor2")
    spiral_nets = {net for site in sites for net in site.nets}
    stray = sorted(spiral_nets - set(core_ports))
    if stray:
        raise LayoutError(f"spiral nets {', '.join(stray)} are no ports of {CORE}")

    # straps from each spiral lead, and one from each guard ring's corner to gnd
    place_spirals(sites, 0, 0)
    straps = []
    for site in sites:
        g = site.geometry
        for net, lead, side, port in zip(site.nets, gen.port_boxes(g), (-1, 1), SPIRAL_PORTS):
            shift = side * LEAD_SHIFT
            straps.append((net, lead.left + site.x + shift, lead.right + site.x + shift, site, port))
        middle = g.ind_half + gen.RING_GAP + gen.RING_WIDTH // 2
        corner_x = site.x - middle
        straps.append((GROUND, corner_x - STACK // 2, corner_x + STACK // 2, site, None))

    # device row, top edge at y = 0, in the order of the places that the spirals ask for
    places, led = preferred_places(groups, straps)
    widths = {instance.name: sum(tile.box.width() + TILE_GAP for tile in tiles) - TILE_GAP for instance, tiles in groups}
    lefts = row_lefts(widths, places, led)
    stubs = []
    for instance, tiles in sorted(groups, key=lambda group: lefts[group[0].name]):
        x = lefts[instance.name]
        for tile in tiles:
            stubs += tile.draw(layout, core, x - tile.box.left, -tile.box.top)
            x += tile.box.width() + TILE_GAP
    row_right = x - TILE_GAP

    # spans of every net over the row
    left_edge = -EDGE
    right_edge = max(row_right, max(site.x + site.reach for site in sites)) + EDGE
    spans = {}

    def widen(net, left, right):
        low, high = spans.get(net, (left, right))
        spans[net] = (min(low, left), max(high, right))

    for stub in stubs:
        widen(stub.net, stub.left, stub.right)
    for net, left, right, _, _ in straps:
        widen(net, left, right)
    for net in PORTS:
        if net not in spans:
            raise LayoutError(f"port {net} reaches no device")
    widen("rfin", left_edge, left_edge)
    widen("vcc", left_edge, left_edge)
    widen(GROUND, left_edge, right_edge)
    widen("rfout", right_edge, right_edge)
    lonely = sorted(net for net in spans if net not in PORTS and
                    sum(s.net == net for s in stubs) + sum(s[0] == net for s in straps) < 2)
    if lonely:
        raise LayoutError(f"nets with a single terminal: {', '.join(lonely)}")

    widths = {net: track_width(net, spiral_nets) for net in spans}
    # the spiral nets and the RF ports take their rows first, nearest the devices, so that a bias or
    # supply net between the devices never pushes a spiral's track to a longer stub
    segments, channel_top = assign_tracks(spans, widths, CHANNEL_GAP, spiral_nets | {"rfin", "rfout"})

    # tracks and stubs
    metal2 = core.shapes(gen.layer(layout, "metal2"))
    metal3 = core.shapes(gen.layer(layout, "metal3"))
    for segment in segments.values():
        metal3.insert(kdb.Box(segment.left, segment.bottom, segment.right, segment.top))
    for stub in stubs:
        segment = segments[stub.net]
        right = min(stub.right, stub.left + STUB_MAX)
        metal2.insert(kdb.Box(stub.left, stub.bottom, right, segment.top))
        # the cuts fill no more than the top JUNCTION of a wide track, which keeps Magic's resistance extraction short
        cuts(core, layout, "via2", kdb.Box(stub.left, max(segment.bottom, segment.top - JUNCTION), right, segment.top),
             margin_x=min(100, (right - stub.left - VIAS["via2"][0]) // 2))

    # spirals above the channel, rings and shields in the core
    place_spirals(sites, 0, channel_top + CHANNEL_GAP)
    for site in sites:
        gen.draw_shield(layout, core, site.geometry, site.x, site.y)
        gen.draw_guard_ring(layout, core, site.geometry, site.x, site.y)
    topmetal2 = core.shapes(gen.layer(layout, "topmetal2"))
    for net, left, right, site, lead in straps:
        segment = segments[net]
        g = site.geometry
        if lead:
            end = site.y - g.ind_half
            pieces = strap_pieces(net, (left + right) // 2, end - (segment.bottom + segment.top) // 2, right - left,
                                  segment, [stub for stub in stubs if stub.net == net])
            site.straps.append(Strap(site.name, lead, net, pieces))
            # the pair runs 2.1 um apart for no more than TM2.bR's 50 um, then steps apart
            side = -1 if left < site.x else 1
            lead_box = kdb.Box(left - side * LEAD_SHIFT, end - LEAD_RUN, right - side * LEAD_SHIFT, end)
            topmetal2.insert(lead_box)
            label(layout, core, "topmetal2", net, lead_box.center().x, end - gen.LEAD_STUB // 2)
        else:
            middle = g.ind_half + gen.RING_GAP + gen.RING_WIDTH // 2
            end = site.y - middle
            via_stack(layout, core, ((left + right) // 2, end), STACK)
        topmetal2.insert(kdb.Box(left, segment.bottom, right, end - (LEAD_RUN - g.w if lead else 0)))
        stack(core, layout, kdb.Box(left, segment.bottom, right, segment.top), "metal3", "topmetal2")

    # ports at the channel's ends
    for net in PORTS:
        segment = segments[net]
        x = segment.left if net != "rfout" else segment.right
        label(layout, core, "metal3", net, x + (500 if net != "rfout" else -500), (segment.bottom + segment.top) // 2)

    top = layout.create_cell(TOP)
    top.insert(kdb.CellInstArray(core.cell_index(), kdb.Trans()))
    for index, site in enumerate(sites):
        cell = gen.draw_spiral(layout, f"{TOP}_{site.name.lower()}", site.geometry)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(site.x, site.y)))
    for net in PORTS:
        segment = segments[net]
        x = segment.left if net != "rfout" else segment.right
        label(layout, top, "metal3", net, x + (500 if net != "rfout" else -500), (segment.bottom + segment.top) // 2)
    return layout, sites


def write(netlist, gds_dir):
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise LayoutError(f"{netlist}: {error.strerror}") from None
    layout, sites = build(text)
    os.makedirs(gds_dir, exist_ok=True)
    for name in (CORE, TOP):
        options = kdb.SaveLayoutOptions()
        options.add_cell(layout.cell(name).cell_index())
        layout.write(os.path.join(gds_dir, f"{name}.gds"), options)
    write_straps(os.path.join(gds_dir, f"{TOP}_straps.txt"), sites, netlist)
    return layout, sites


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws lna20_core and lna20 from the rendered netlist.")
    parser.add_argument("--netlist", default="blocks/lna20/lna20.spice")
    parser.add_argument("--gds", default="build/gds")
    args = parser.parse_args(argv)
    try:
        layout, sites = write(args.netlist, args.gds)
    except LayoutError as error:
        print(f"lna20_cell: {error}", file=sys.stderr)
        return 1
    box = layout.cell(TOP).bbox()
    for site in sites:
        print(f"{site.name} {site.geometry.label()} at ({site.x / 1000:.2f}, {site.y / 1000:.2f}) um")
    print(f"{TOP}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
