"""Checks around every spiral (IND region) that extraction cannot see."""

import argparse
import importlib
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

COVERAGE_MIN = 0.80
STRIP_MAX_UM = 10.0
COUPLING_MAX = 0.01

IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TOPVIA2 = (133, 0)
TEXT = (63, 0)
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)

# conductors from Metal1 up, with the cut above each and the label layers
METALS = [
    ("Metal1", (8, 0), (19, 0), [(8, 25), (8, 2)]),
    ("Metal2", (10, 0), (29, 0), [(10, 25), (10, 2)]),
    ("Metal3", (30, 0), (49, 0), [(30, 25), (30, 2)]),
    ("Metal4", (50, 0), (66, 0), [(50, 25), (50, 2)]),
    ("Metal5", (67, 0), (125, 0), [(67, 25), (67, 2)]),
    ("TopMetal1", (126, 0), (133, 0), [(126, 25), (126, 2)]),
    ("TopMetal2", (134, 0), None, [(134, 25), (134, 2)]),
]

GND = "gnd"
PORTS = ("LA", "LB")
LENGTH_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


class RuleError(Exception):
    """The file cannot be judged at all."""


@dataclass
class Params:
    w: float
    s: float
    d: float
    turns: int


@dataclass
class Site:
    name: str
    params: Params | None
    spiral: db.Region
    nets: int


def parse_params(label):
    """Return Params from a label such as 'w=10u s=2.1u d=60u nr_r=2' (SI metres)."""
    values = {}
    for token in label.split():
        key, sep, value = token.partition("=")
        if not sep or not key or not value:
            raise ValueError(f"token {token!r} is not key=value")
        values[key.lower()] = value

    missing = [key for key in ("w", "s", "d", "nr_r") if key not in values]
    if missing:
        raise ValueError("no " + ", ".join(missing))

    lengths = {}
    for key in ("w", "s", "d"):
        match = NUMBER.match(values[key])
        if not match or match.group(2).lower() not in LENGTH_SCALE:
            raise ValueError(f"{key}={values[key]} is not a length")
        lengths[key] = float(match.group(1)) * LENGTH_SCALE[match.group(2).lower()]
        if not lengths[key] > 0:
            raise ValueError(f"{key}={values[key]} is not positive")

    if not re.fullmatch(r"[0-9]+", values["nr_r"]) or int(values["nr_r"]) < 1:
        raise ValueError(f"nr_r={values['nr_r']} is not a whole number of turns")

    return Params(lengths["w"], lengths["s"], lengths["d"], int(values["nr_r"]))


def _load(path, top):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as exc:
        raise RuleError(f"{path}: cannot read layout ({exc})") from exc

    if top is not None:
        if not layout.has_cell(top):
            raise RuleError(f"{path}: no cell named {top}")
        cell = layout.cell(top)
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{path}: no cell in the layout")
        if len(tops) > 1:
            names = ", ".join(sorted(c.name for c in tops))
            raise RuleError(f"{path}: several top cells ({names}), choose one with --top")
        cell = tops[0]

    cell.flatten(True)
    return layout, cell


class _Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def region(self, key):
        index = self.layout.find_layer(*key)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, key):
        index = self.layout.find_layer(*key)
        if index is None:
            return []
        return list(db.Texts(self.cell.begin_shapes_rec(index)).each())


def _gnd_shapes(layout, cell):
    """Return Metal1 and p+ diffusion of every net labelled gnd."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(key, name):
        return l2n.make_layer(layout.layer(*key), name)

    activ = drawn(ACTIV, "activ")
    psd = drawn(PSD, "psd")
    pdiff = activ & psd
    l2n.register(pdiff, "pdiff")
    cont = drawn(CONT, "cont")

    l2n.connect(pdiff)
    l2n.connect(cont)
    l2n.connect(pdiff, cont)

    below = cont
    conductors = {}
    for name, metal_key, via_key, text_keys in METALS:
        metal = drawn(metal_key, name.lower())
        conductors[name] = metal
        l2n.connect(metal)
        l2n.connect(below, metal)
        for number, text_key in enumerate(text_keys):
            label = l2n.make_text_layer(layout.layer(*text_key), f"{name.lower()}_label{number}")
            l2n.connect(metal, label)
        if via_key is not None:
            via = drawn(via_key, f"{name.lower()}_via")
            l2n.connect(via)
            l2n.connect(metal, via)
            below = via

    l2n.extract_netlist()

    gnd_metal1 = db.Region()
    gnd_pdiff = db.Region()
    labelled = False
    circuit = l2n.netlist().circuit_by_name(cell.name)
    for net in circuit.each_net() if circuit else []:
        names = [part.strip().lower() for part in (net.name or "").split(",")]
        if GND in names:
            labelled = True
            gnd_metal1 += l2n.shapes_of_net(net, conductors["Metal1"], True)
            gnd_pdiff += l2n.shapes_of_net(net, pdiff, True)

    return gnd_metal1.merged(), gnd_pdiff.merged(), labelled


def _um(value, dbu):
    return value * dbu


def _point(point, dbu):
    return f"({point.x * dbu:.1f}, {point.y * dbu:.1f})"


def _hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def _edges(region):
    return np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in region.edges().each()], dtype=float)


def _point_to_segments(points, segments):
    start = segments[None, :, :2]
    direction = segments[None, :, 2:] - start
    length2 = np.maximum((direction ** 2).sum(axis=2), 1e-300)
    offset = points[:, None, :] - start
    t = np.clip((offset * direction).sum(axis=2) / length2, 0.0, 1.0)
    nearest = start + t[..., None] * direction
    return np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min()


def least_distance(first, second):
    """Least edge distance between two regions, in database units."""
    if not first.interacting(second).is_empty():
        return 0.0
    a = _edges(first)
    b = _edges(second)
    return min(
        _point_to_segments(a[:, :2], b),
        _point_to_segments(a[:, 2:], b),
        _point_to_segments(b[:, :2], a),
        _point_to_segments(b[:, 2:], a),
    )


def _coupling_spacing_um(first, second):
    try:
        spiral = importlib.import_module("sieve_sizer.spiral")
    except ImportError as exc:
        raise RuleError(f"spacing cannot be judged without sieve_sizer.spiral ({exc})") from exc

    try:
        a = spiral.Spiral(first.w, first.s, first.d, first.turns)
        b = spiral.Spiral(second.w, second.s, second.d, second.turns)
        bound = float(spiral.coupling_spacing(a, b, k=COUPLING_MAX))
    except Exception as exc:
        raise RuleError(f"coupling spacing of {first} and {second} cannot be computed ({exc})") from exc
    if not math.isfinite(bound) or bound < 0:
        raise RuleError(f"coupling spacing of {first} and {second} is {bound!r}")
    return bound * 1e6


def _label_params(name, polygon, labels, failures):
    inside = {text.string.strip() for text in labels if "=" in text.string and polygon.inside(text.position())}
    if not inside:
        failures.append(f"{name}: no parameter label (w=.. s=.. d=.. nr_r=..) on TEXT 63/0 in the region")
        return None
    if len(inside) > 1:
        listed = "; ".join(sorted(inside))
        failures.append(f"{name}: {len(inside)} different parameter labels in the region ({listed})")
        return None
    label = inside.pop()
    try:
        return parse_params(label)
    except ValueError as exc:
        failures.append(f"{name}: parameter label {label!r} is unreadable ({exc})")
        return None


def _check_shield(name, region, metal1, gnd_metal1, dbu, failures):
    area = region.area()
    shield = metal1 & region
    coverage = shield.area() / area

    if shield.is_empty():
        failures.append(f"{name}: no Metal1 shield under the region (0.0% covered, at least {COVERAGE_MIN:.0%} needed)")
        return
    if coverage < COVERAGE_MIN:
        failures.append(f"{name}: shield covers {100 * coverage:.2f}% of the region, below {COVERAGE_MIN:.0%}")

    floating = shield - gnd_metal1
    if not floating.is_empty():
        share = floating.area() / area
        failures.append(f"{name}: Metal1 over {100 * share:.2f}% of the region is not on the gnd net")

    # a strip exactly STRIP_MAX_UM wide shrinks to nothing, one grid step wider does not
    shrink = round(STRIP_MAX_UM / 2 / dbu) + 1
    solid = shield.sized(-shrink)
    if not solid.is_empty():
        box = max(solid.each(), key=lambda polygon: polygon.area()).bbox()
        width = _um(box.width() + 2 * shrink, dbu)
        height = _um(box.height() + 2 * shrink, dbu)
        failures.append(
            f"{name}: shield has a solid Metal1 piece of about {width:.3f} x {height:.3f} um "
            f"at {_point(box.center(), dbu)}, wider than {STRIP_MAX_UM:g} um in both directions"
        )


def _find_rings(region, pdiff):
    rings = []
    for polygon in pdiff.each():
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (region - opening).is_empty():
                rings.append(polygon)
                break
    return rings


def _check_ring(name, region, pdiff, gnd_pdiff, missing, failures):
    rings = _find_rings(region, pdiff)
    if not rings:
        why = f" (the layout has no {missing})" if missing else ""
        failures.append(f"{name}: no closed p+ guard ring (Activ AND pSD) around the region{why}")
        return region

    if all(db.Region(ring).interacting(gnd_pdiff).is_empty() for ring in rings):
        failures.append(f"{name}: p+ guard ring is not on the gnd net")

    hull = db.Region()
    for ring in rings:
        hull.insert(_hull(ring))
    return hull.merged()


def _holes(metal):
    """Every hole of the merged metal, each as a region."""
    holes = []
    for polygon in metal.merged().each():
        for index in range(polygon.holes()):
            holes.append(db.Region(db.Polygon(list(polygon.each_point_hole(index)))))
    return holes


def _check_loops(name, hull, holes, dbu, failures):
    # polygons are taken whole, because a loop clipped at the ring's edge no longer looks closed
    for metal_name, metal_holes in holes:
        found = [hole for hole in metal_holes if not (hole & hull).is_empty()]
        if found:
            where = found[0].bbox().center()
            loops = "a closed loop" if len(found) == 1 else f"{len(found)} closed loops"
            failures.append(
                f"{name}: {metal_name} forms {loops} around or inside the guard ring "
                f"(around {_point(where, dbu)}), none allowed"
            )


def _port_pins(polygon, pins, texts):
    """Pin shapes of LA and LB in the region, found under their IND texts."""
    found = {}
    for text in texts:
        port = text.string.strip().upper()
        if port in PORTS and polygon.inside(text.position()):
            shapes = [pin for pin in pins.each() if pin.inside(text.position())]
            found.setdefault(port, []).extend(shapes)
    return found


def _union_find(count, links):
    parent = list(range(count))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in links:
        parent[root(first)] = root(second)
    return [root(node) for node in range(count)]


def _path(count, links, start, end):
    """Nodes on the path from start to end through a tree of links."""
    neighbours = [[] for _ in range(count)]
    for first, second in links:
        neighbours[first].append(second)
        neighbours[second].append(first)
    before = {start: None}
    queue = [start]
    while queue:
        node = queue.pop(0)
        for other in neighbours[node]:
            if other not in before:
                before[other] = node
                queue.append(other)
    path = set()
    node = end
    while node is not None:
        path.add(node)
        node = before[node]
    return path


def _check_winding(name, polygon, shapes, failures):
    """Count the nets of TopMetal2, TopVia2 and TopMetal1 inside the region and follow them from LA to LB."""
    region = db.Region(polygon)
    upper_polygons = list((shapes["TopMetal2"] & region).merged().each())
    upper = [db.Region(piece) for piece in upper_polygons]
    lower = [db.Region(piece) for piece in (shapes["TopMetal1"] & region).merged().each()]
    cuts = shapes["TopVia2"] & region
    if not upper:
        return 0

    # one link per landing that holds a cut, so two landings between the same pieces close a loop
    links = []
    for top_index, top in enumerate(upper):
        for bottom_index, bottom in enumerate(lower):
            for landing in (top & bottom).each():
                if not (cuts & db.Region(landing)).is_empty():
                    links.append((top_index, len(upper) + bottom_index))

    pieces = upper + lower
    roots = _union_find(len(pieces), links)
    nets = len(set(roots))

    pins = _port_pins(polygon, shapes["pins"], shapes["port_texts"])
    reached = {}
    for port in PORTS:
        if port not in pins:
            failures.append(f"{name}: no {port} text on IND text 27/25 in the region")
            continue
        if not pins[port]:
            failures.append(f"{name}: the {port} text has no pin shape on IND pin 27/2 under it")
            continue
        pin = db.Region()
        for shape in pins[port]:
            pin.insert(shape)
        touching = [index for index, piece in enumerate(pieces) if not piece.interacting(pin).is_empty()]
        if not touching:
            failures.append(f"{name}: the winding does not reach the {port} pin")
            continue
        reached[port] = touching[0]

    if nets != 1:
        failures.append(
            f"{name}: TopMetal2, TopVia2 and TopMetal1 form {nets} nets in the region, "
            f"one from LA to LB needed (the winding is open)"
        )
        return nets

    loops = len(links) - (len(pieces) - 1) + sum(piece.holes() for piece in upper_polygons)
    if loops:
        failures.append(f"{name}: the winding closes {loops} loop{'s' if loops > 1 else ''} (turns shorted)")
        return nets

    if len(reached) == len(PORTS):
        path = _path(len(pieces), links, reached["LA"], reached["LB"])
        stubs = len(pieces) - len(path)
        if stubs:
            failures.append(
                f"{name}: {stubs} piece{'s' if stubs > 1 else ''} of the winding hang off the path from LA to LB"
            )
    return nets


def _run(path, top):
    layout, cell = _load(path, top)
    dbu = layout.dbu
    shapes = _Shapes(layout, cell)

    ind = shapes.region(IND)
    if ind.is_empty():
        raise RuleError(f"{path}: no IND 27/0 region in cell {cell.name}")

    metal = {name: shapes.region(key) for name, key, _, _ in METALS}
    winding = {
        "TopMetal2": metal["TopMetal2"],
        "TopMetal1": metal["TopMetal1"],
        "TopVia2": shapes.region(TOPVIA2),
        "pins": shapes.region(IND_PIN),
        "port_texts": shapes.texts(IND_TEXT),
    }
    # the spirals themselves are judged by the winding check
    holes = [
        (name, _holes(metal[name] - ind if name == "TopMetal2" else metal[name]))
        for name, _, _, _ in METALS
    ]
    pdiff = (shapes.region(ACTIV) & shapes.region(PSD)).merged()
    missing = " or ".join(
        f"{layer} {key[0]}/{key[1]}"
        for layer, key in (("Activ", ACTIV), ("pSD", PSD))
        if shapes.region(key).is_empty()
    )
    labels = shapes.texts(TEXT)
    gnd_metal1, gnd_pdiff, labelled = _gnd_shapes(layout, cell)

    failures = []
    if not labelled:
        failures.append(f"{cell.name}: no net labelled gnd on any metal text or pin layer")

    sites = []
    # left to right, so that reports come in a fixed order
    for polygon in sorted(ind.each(), key=lambda polygon: (polygon.bbox().center().x, polygon.bbox().center().y)):
        region = db.Region(polygon)
        name = f"IND at {_point(polygon.bbox().center(), dbu)}"

        _check_shield(name, region, metal["Metal1"], gnd_metal1, dbu, failures)
        hull = _check_ring(name, region, pdiff, gnd_pdiff, missing, failures)
        _check_loops(name, hull, holes, dbu, failures)

        spiral = metal["TopMetal2"] & region
        if spiral.is_empty():
            failures.append(f"{name}: no TopMetal2 spiral in the region")
        nets = _check_winding(name, polygon, winding, failures)
        params = _label_params(name, polygon, labels, failures)
        sites.append(Site(name, params, spiral, nets))

    # spacing
    usable = [site for site in sites if site.params and not site.spiral.is_empty()]
    for index, first in enumerate(usable):
        for second in usable[index + 1:]:
            bound = _coupling_spacing_um(first.params, second.params)
            spacing = _um(least_distance(first.spiral, second.spiral), dbu)
            if spacing < bound:
                failures.append(
                    f"{first.name} and {second.name}: spirals are {spacing:.3f} um apart, "
                    f"below the {COUPLING_MAX:.0%} coupling spacing of {bound:.3f} um"
                )

    return failures, sites


def check(path, top=None):
    """Return the rule failures of a layout, one line each, empty when all pass.

    RuleError is raised when the file cannot be judged at all (missing or
    unreadable file, no top cell, no IND region, no coupling model).
    """
    return _run(path, top)[0]


def winding_nets(path, top=None):
    """Net count of TopMetal2, TopVia2 and TopMetal1 in each IND region, left to right."""
    return [site.nets for site in _run(path, top)[1]]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m layout.rules",
        description="Check the shield, guard ring, winding, metal loops and spacing of every spiral (IND region).",
        epilog="Exit status: 0 when every region passes, 1 when a rule fails, "
        "2 when the file cannot be judged (missing or unreadable file, no top cell, "
        "no IND region, no usable coupling model, or the check stopped).",
    )
    parser.add_argument("layout", metavar="FILE.gds")
    parser.add_argument("--top", metavar="CELL", help="top cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        failures, sites = _run(args.layout, args.top)
    except RuleError as exc:
        print(f"rules: cannot judge: {exc}", file=sys.stderr)
        return 2
    except Exception as exc:
        print(f"rules: cannot judge {args.layout}: the check stopped ({exc!r})", file=sys.stderr)
        return 2

    for site in sites:
        print(f"{site.name}: winding of {site.nets} net{'' if site.nets == 1 else 's'}")
    if failures:
        for line in failures:
            print(line)
        return 1

    print(f"rules: {len(sites)} regions checked, all pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
