"""Small spiral cells for the own layout rule, drawn with klayout.db at test time."""

import math
from dataclasses import dataclass

import klayout.db as db

from layout import spiral

DBU = 0.001
TAN = math.tan(math.pi / 8)

LAYERS = spiral.LAYERS

STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4",
         "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2"]


@dataclass
class Spiral:
    w: float = 10.0
    s: float = 2.1
    d: float = 60.0
    turns: int = 2
    margin: float = 5.0
    label: str | None = "params"
    shield: str = "slotted"
    strip: float = 8.0
    slot: float = 1.5
    spine: float = 8.0
    coverage: float | None = None
    shield_joined: bool = True
    spine_both_sides: bool = False
    ring_gap: float = 2.0
    ring_width: float = 3.0
    diffusion_gap: bool = False
    ring_metal_closed: bool = False
    psd: bool = True
    gnd: str = "ring"
    gnd_text: str = "gnd"
    skip_via: str | None = None
    extra_loop: str | None = None
    plates: tuple = ()

    @property
    def outer(self):
        return outer_diameter(self.w, self.s, self.d, self.turns)

    @property
    def params(self):
        return f"w={self.w:g}u s={self.s:g}u d={self.d:g}u nr_r={self.turns}"


def outer_diameter(w, s, d, turns):
    return d + 2 * turns * w + 2 * (turns - 1) * s


def dbu(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Region(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


def square(cx, cy, half):
    return box(cx - half, cy - half, cx + half, cy + half)


def octagon(cx, cy, across):
    half = across / 2
    cut = half * TAN
    corners = [(half, -cut), (half, cut), (cut, half), (-cut, half),
               (-half, cut), (-half, -cut), (-cut, -half), (cut, -half)]
    return db.Region(db.Polygon([db.Point(dbu(cx + x), dbu(cy + y)) for x, y in corners]))


def _shield(cx, cy, spec, slot_dbu):
    half = (spec.outer + 2 * spec.margin) / 2
    region = octagon(cx, cy, spec.outer + 2 * spec.margin)
    if spec.shield == "solid":
        return region

    pitch = dbu(spec.strip) + slot_dbu
    top = dbu(cy + half + 1)
    bottom = dbu(cy - half - 1)
    spine_top = dbu(cy + spec.spine / 2)
    spine_bottom = dbu(cy - spec.spine / 2)
    slots = db.Region()
    index = 0
    while index * pitch + pitch // 2 - slot_dbu // 2 < dbu(half):
        for sign in (1, -1):
            left = dbu(cx) + sign * (index * pitch + pitch // 2) - slot_dbu // 2
            slots.insert(db.Box(left, spine_top, left + slot_dbu, top))
            slots.insert(db.Box(left, bottom, left + slot_dbu, spine_bottom))
        index += 1
    return region - slots


def _slot_for(cx, cy, spec):
    region = octagon(cx, cy, spec.outer + 2 * spec.margin)
    area = region.area()

    def coverage(slot_dbu):
        return (_shield(cx, cy, spec, slot_dbu) & region).area() / area

    low, high = 0, dbu(spec.strip)
    while high - low > 1:
        middle = (low + high) // 2
        if coverage(middle) >= spec.coverage:
            low = middle
        else:
            high = middle
    return low


def draw_spiral(cell, cx, cy, spec):
    """Draw one spiral with its IND region, shield, guard ring and gnd label.

    Returns the Metal1 coverage of the IND region as drawn.
    """
    layout = cell.layout()

    def put(name, shapes):
        cell.shapes(layout.layer(*LAYERS[name])).insert(shapes)

    def label(name, text, x, y):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.Text(text, db.Trans(db.Point(dbu(x), dbu(y)))))

    outer = spec.outer
    half = (outer + 2 * spec.margin) / 2
    ind = octagon(cx, cy, outer + 2 * spec.margin)
    put("ind", ind)

    # the generator's winding, with its leads ending 1 um below the IND edge
    geometry = spiral.Geometry.from_um(spec.w, spec.s, spec.d, spec.turns)
    tm2, tm1, cuts = spiral.winding(geometry, -dbu(half + 1))
    centre = db.Trans(dbu(cx), dbu(cy))
    put("topmetal2", tm2.transformed(centre))
    put("topmetal1", tm1.transformed(centre))
    put("topvia2", cuts.transformed(centre))
    for name, x in (("LA", cx - spec.s / 2 - spec.w / 2), ("LB", cx + spec.s / 2 + spec.w / 2)):
        put("ind_pin", box(x - spec.w / 2, cy - half, x + spec.w / 2, cy - half + 1))
        label("ind_text", name, x, cy - half + 0.5)

    label("text", "inductor2", cx, cy + 5)
    if spec.label == "params":
        label("text", spec.params, cx, cy - 5)
    elif spec.label is not None:
        label("text", spec.label, cx, cy - 5)

    # guard ring
    inner = half + spec.ring_gap
    ring_outer = inner + spec.ring_width
    ring = square(cx, cy, ring_outer) - square(cx, cy, inner)
    diffusion_cut = box(cx + inner - 1, cy - 1, cx + ring_outer + 1, cy + 1)
    activ = ring - diffusion_cut if spec.diffusion_gap else ring
    put("activ", activ)
    if spec.psd:
        implant = square(cx, cy, ring_outer + 0.3) - square(cx, cy, inner - 0.3)
        if spec.diffusion_gap:
            implant -= diffusion_cut.sized(dbu(0.3))
        put("psd", implant)

    metal_ring = ring
    if not spec.ring_metal_closed:
        metal_ring -= box(cx - 1, cy + inner - 1, cx + 1, cy + ring_outer + 1)
    put("metal1", metal_ring)

    middle = inner + spec.ring_width / 2
    count = int(middle // 2)
    contacts = db.Region()
    for step in range(-count, count + 1):
        along = 2.0 * step
        for x, y in ((along, middle), (along, -middle), (middle, along), (-middle, along)):
            contacts += square(cx + x, cy + y, 0.08)
    put("cont", contacts.inside(activ & metal_ring))

    # shield
    coverage = 0.0
    if spec.shield != "none":
        slot = _slot_for(cx, cy, spec) if spec.coverage is not None else dbu(spec.slot)
        shield = _shield(cx, cy, spec, slot)
        coverage = (shield & ind).area() / ind.area()
        if spec.shield_joined:
            shield += box(cx - inner - 0.5, cy - spec.spine / 2, cx - half + 0.5, cy + spec.spine / 2)
        if spec.spine_both_sides:
            shield += box(cx + half - 0.5, cy - spec.spine / 2, cx + inner + 0.5, cy + spec.spine / 2)
        put("metal1", shield)

    # gnd label on the ring, or on a TopMetal2 pad above a via stack at its corner
    if spec.gnd == "ring":
        label("metal1_text", spec.gnd_text, cx - middle, cy + inner / 2)
    elif spec.gnd == "pad":
        corner_x, corner_y = cx - middle, cy + middle
        for name in STACK[1:]:
            if name == spec.skip_via:
                continue
            put(name, square(corner_x, corner_y, 0.3 if "via" in name else 1.2))
        label("topmetal2_text", spec.gnd_text, corner_x, corner_y)

    for x1, y1, x2, y2 in spec.plates:
        put("metal1", box(cx + x1, cy + y1, cx + x2, cy + y2))

    # closed loops around or inside the ring that must be caught
    if spec.extra_loop == "metal3":
        put("metal3", octagon(cx, cy, 40) - octagon(cx, cy, 36))
    elif spec.extra_loop == "topmetal2":
        put("topmetal2", square(cx, cy, half + 1.5) - square(cx, cy, half + 0.5))
    elif spec.extra_loop == "metal1_across_ring_edge":
        # its left side lies across the ring's outer edge, the rest well outside the ring
        put("metal1", box(cx - ring_outer - 1, cy - ring_outer - 8, cx + ring_outer + 8, cy + ring_outer + 8)
            - box(cx - ring_outer + 1, cy - ring_outer - 6, cx + ring_outer + 6, cy + ring_outer + 6))
    elif spec.extra_loop == "metal1_outside_ring":
        put("metal1", square(cx, cy, ring_outer + 4) - square(cx, cy, ring_outer + 2))
    elif spec.extra_loop == "metal1_metal2_outside_ring":
        # a Metal1 frame opened on the right and closed by a Metal2 bar through Via1 at each end
        frame = square(cx, cy, ring_outer + 4) - square(cx, cy, ring_outer + 2)
        put("metal1", frame - box(cx + ring_outer + 1, cy - 3, cx + ring_outer + 5, cy + 3))
        put("metal2", box(cx + ring_outer + 2, cy - ring_outer - 4, cx + ring_outer + 4, cy + ring_outer + 4))
        put("via1", square(cx + ring_outer + 3, cy + ring_outer + 3, 0.1) + square(cx + ring_outer + 3, cy - ring_outer - 3, 0.1))

    return coverage


def write_layout(path, placements, top="spirals"):
    """Write a top cell holding a spiral at each (x, y, Spiral) placement.

    Returns the drawn shield coverage of each spiral.
    """
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    coverages = [draw_spiral(cell, x, y, spec) for x, y, spec in placements]
    layout.write(str(path))
    return coverages


def write_pair(path, first, second, spacing):
    """Two spirals side by side with the given TopMetal2 edge spacing in um."""
    offset = spacing + (first.outer + second.outer) / 2
    write_layout(path, [(0.0, 0.0, first), (offset, 0.0, second)])
