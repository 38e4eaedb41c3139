"""Octagonal TopMetal2 spiral drawn as the kit's inductor2, with its shield and guard ring."""

import math
from dataclasses import dataclass

import klayout.db as kdb

GRID = 5
ROOT2 = math.sqrt(2.0)

LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_text": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_text": (30, 25),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "topmetal2_pin": (134, 2),
    "topmetal2_text": (134, 25),
    "passiv": (9, 0),
    "dfpad": (41, 0),
    "ind": (27, 0),
    "ind_pin": (27, 2),
    "ind_text": (27, 25),
    "text": (63, 0),
    "norcx": (148, 0),
    "pwell_block": (46, 21),
    "activ_nofill": (1, 23),
    "gatpoly_nofill": (5, 23),
    "metal1_nofill": (8, 23),
    "metal2_nofill": (10, 23),
    "metal3_nofill": (30, 23),
    "metal4_nofill": (50, 23),
    "metal5_nofill": (67, 23),
    "topmetal1_nofill": (126, 23),
    "topmetal2_nofill": (134, 23),
}

NOFILL = [
    "pwell_block", "activ_nofill", "gatpoly_nofill", "metal1_nofill", "metal2_nofill",
    "metal3_nofill", "metal4_nofill", "metal5_nofill", "topmetal1_nofill", "topmetal2_nofill",
]

# distances in nm
IND_MARGIN = 20000
LEAD_STUB = 1000
PIN_DEPTH = 1000
VIA_SIZE = 900
VIA_SPACE = 1060
VIA_ENCLOSURE = 500
SHIELD_STRIP = 3600
SHIELD_SLOT = 400
SHIELD_BACK = 3000
SHIELD_MARGIN = 1000
RING_GAP = 5000
RING_WIDTH = 3000
RING_CUT = 4000
CONT_SIZE = 160
CONT_SPACE = 180
CONT_PITCH = 2000
DIFF_ENCLOSURE = 70
M1_ENCLOSURE = 60
PSD_ENCLOSURE = 300


def to_nm(value_um):
    nm = round(value_um * 1000.0)
    if abs(nm - value_um * 1000.0) > 1e-6:
        raise ValueError(f"{value_um} um is off the 1 nm database grid")
    return nm


def ceil_grid(nm):
    return int(math.ceil(nm / GRID - 1e-9)) * GRID


def round_grid(nm):
    return int(round(nm / GRID)) * GRID


def octagon(half, diagonal, dy=0):
    """Octagon |x| <= half, |y| <= half, |x| + |y| <= diagonal, all in nm."""
    corner = diagonal - half
    points = [
        (half, -corner), (half, corner), (corner, half), (-corner, half),
        (-half, corner), (-half, -corner), (-corner, -half), (corner, -half),
    ]
    return kdb.Polygon([kdb.Point(x, y + dy) for x, y in points])


def box(x1, y1, x2, y2):
    return kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def format_um(nm):
    text = f"{nm / 1000.0:.3f}".rstrip("0").rstrip(".")
    return text + "u"


@dataclass(frozen=True)
class Geometry:
    """Spiral in nm: width, spacing, inner diameter and turns."""

    w: int
    s: int
    d: int
    turns: int

    @classmethod
    def from_um(cls, w, s, d, turns):
        if isinstance(turns, bool) or not float(turns).is_integer():
            raise ValueError(f"turns must be a whole number of at least 1, not {turns}")
        geometry = cls(to_nm(w), to_nm(s), to_nm(d), int(turns))
        geometry.validate()
        return geometry

    def validate(self):
        if self.turns < 1 or self.turns != int(self.turns):
            raise ValueError(f"turns must be a whole number of at least 1, not {self.turns}")
        for name in ("w", "s", "d"):
            value = getattr(self, name)
            if value % (2 * GRID):
                raise ValueError(f"{name} = {value} nm must be a multiple of {2 * GRID} nm to keep the spiral symmetric on the grid")
        if self.w < 2000 or self.s < 2000:
            raise ValueError("TopMetal2 width and spacing must be at least 2 um")
        if self.d < 15000:
            raise ValueError("d must be at least 15 um")
        if not self.crossing_fits():
            raise ValueError(f"d = {self.d / 1000} um leaves the innermost turn no straight side long enough for a crossing")

    @property
    def pitch(self):
        return self.w + self.s

    @property
    def outer(self):
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    @property
    def half(self):
        return self.outer // 2

    @property
    def cut(self):
        # half-width of the opening in a turn at a crossing, from the 45 degree bridge geometry
        return ceil_grid(0.70711 * self.w + 0.91422 * self.s) + GRID

    @property
    def overlap(self):
        return 1000

    def flat_half(self, k, edge=1):
        """Half-length of the straight side of turn k, on its inner edge (1) or outer edge (0)."""
        return self.ring_diagonals(k)[edge] - (self.ring_half(k) - edge * self.w)

    def landing_length(self, k):
        """Length of the underpass landing on turn k+1 at a crossing, kept on the straight side."""
        return min(self.w, self.flat_half(k + 1) - self.cut)

    def crossing_fits(self):
        # the kit's deck measures w between a turn's cut end and its own 45 degree edge, so the
        # cut must end at least w / sqrt(2) before the corner; the landing needs room for one via
        clearance = ceil_grid(self.w / ROOT2)
        for k in range(self.turns - 1):
            if self.flat_half(k + 1, edge=0) < self.cut + clearance:
                return False
            if self.landing_length(k) < VIA_SIZE + 2 * VIA_ENCLOSURE + 2 * GRID:
                return False
        return True

    def ring_half(self, k):
        return self.half - k * self.pitch

    def ring_diagonals(self, k):
        outer = round_grid(self.half * ROOT2)
        step_w = ceil_grid(self.w * ROOT2)
        step_s = ceil_grid(self.s * ROOT2)
        outer -= k * (step_w + step_s)
        return outer, outer - step_w

    @property
    def ind_half(self):
        return self.half + IND_MARGIN

    @property
    def ind_diagonal(self):
        return round_grid(self.ind_half * ROOT2)

    def crossing_side(self, k):
        """+1 where turns k and k+1 cross at the top, -1 at the bottom."""
        return 1 if k % 2 == 0 else -1

    def label(self):
        return f"w={format_um(self.w)} s={format_um(self.s)} d={format_um(self.d)} nr_r={self.turns}"


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def turn_region(geometry, k):
    half = geometry.ring_half(k)
    outer_diagonal, inner_diagonal = geometry.ring_diagonals(k)
    region = kdb.Region(octagon(half, outer_diagonal))
    region -= kdb.Region(octagon(half - geometry.w, inner_diagonal))
    return region


def bridge(geometry, k, side, rising):
    """45 degree path between the straight sides of turns k and k+1.

    rising=False runs from turn k on the left to turn k+1 on the right.
    """
    w = geometry.w
    a = geometry.pitch // 2
    miter = ceil_grid(0.20711 * w)
    reach = geometry.cut + geometry.overlap
    top_k = geometry.ring_half(k)
    top_inner = top_k - geometry.pitch
    points = [
        (-reach, top_k), (-a + miter, top_k), (a + miter, top_inner), (reach, top_inner),
        (reach, top_inner - w), (a - miter, top_inner - w), (-a - miter, top_k - w), (-reach, top_k - w),
    ]
    if rising:
        points = [(-x, y) for x, y in points]
    return kdb.Polygon([kdb.Point(x, side * y) for x, y in points])


def landing_windows(geometry, k, side, rising):
    """Windows on the two turn ends that the path from bridge(geometry, k, side, rising) joins.

    A rising path reaches turn k on the right and turn k+1 on the left.
    """
    cut = geometry.cut
    reach = cut + geometry.landing_length(k)
    top_k = geometry.ring_half(k)
    top_inner = top_k - geometry.pitch
    sign = 1 if rising else -1
    outer_window = box(sign * cut, side * top_k, sign * reach, side * (top_k - geometry.w))
    inner_window = box(-sign * cut, side * top_inner, -sign * reach, side * (top_inner - geometry.w))
    return outer_window, inner_window


def via_array(window_region):
    """TopVia2 cuts on the via pitch that fit inside the window with their enclosure."""
    bbox = window_region.bbox()
    pitch = VIA_SIZE + VIA_SPACE
    inside = window_region.sized(-VIA_ENCLOSURE)
    cuts = kdb.Region()
    y = bbox.bottom + VIA_ENCLOSURE
    while y + VIA_SIZE <= bbox.top - VIA_ENCLOSURE:
        x = bbox.left + VIA_ENCLOSURE
        while x + VIA_SIZE <= bbox.right - VIA_ENCLOSURE:
            cut = kdb.Region(kdb.Box(x, y, x + VIA_SIZE, y + VIA_SIZE))
            if (cut - inside).is_empty():
                cuts += cut
            x += pitch
        y += pitch
    return cuts


def winding(geometry, lead_bottom):
    """TopMetal2, TopMetal1 and TopVia2 of the spiral centred at the origin, leads ending at lead_bottom."""
    g = geometry
    tm2 = kdb.Region()
    tm1 = kdb.Region()
    vias = []

    for k in range(g.turns):
        tm2 += turn_region(g, k)

    # openings: ports at the bottom of the outer turn, crossings alternate top and bottom
    half_gap = g.s // 2
    openings = kdb.Region(box(-half_gap, -g.half - 1, half_gap, -g.half + g.w + 1))
    for k in range(g.turns - 1):
        side = g.crossing_side(k)
        y_outer = side * g.ring_half(k)
        y_inner = side * (g.ring_half(k + 1) - g.w)
        openings.insert(box(-g.cut, y_outer + side, g.cut, y_inner - side))
    tm2 -= openings

    for k in range(g.turns - 1):
        side = g.crossing_side(k)
        tm2.insert(bridge(g, k, side, rising=False))
        underpass = kdb.Region(bridge(g, k, side, rising=True))
        for window in landing_windows(g, k, side, rising=True):
            landing = kdb.Region(window) & tm2
            underpass += landing
            vias.append(landing)
        tm1 += underpass

    # leads from the outer turn down to lead_bottom
    lead_top = -g.half + g.w
    tm2.insert(box(-half_gap - g.w, lead_bottom, -half_gap, lead_top))
    tm2.insert(box(half_gap, lead_bottom, half_gap + g.w, lead_top))

    cuts = kdb.Region()
    for window in vias:
        cuts += via_array(window.merged())
    return tm2.merged(), tm1.merged(), cuts


def draw_spiral(layout, name, geometry):
    """Draws the spiral cell with its origin at the centre; ports LA and LB at the bottom edge of IND."""
    cell = layout.create_cell(name)
    g = geometry
    tm2, tm1, cuts = winding(g, -g.ind_half - LEAD_STUB)
    cell.shapes(layer(layout, "topmetal2")).insert(tm2)
    cell.shapes(layer(layout, "topmetal1")).insert(tm1)
    cell.shapes(layer(layout, "topvia2")).insert(cuts)

    # markers
    marker = octagon(g.ind_half, g.ind_diagonal)
    cell.shapes(layer(layout, "ind")).insert(marker)
    cell.shapes(layer(layout, "norcx")).insert(marker)
    for name_ in NOFILL:
        cell.shapes(layer(layout, name_)).insert(marker)

    # ports
    for port, lead in zip(("LA", "LB"), port_boxes(g)):
        pin = box(lead.left, -g.ind_half - PIN_DEPTH, lead.right, -g.ind_half + PIN_DEPTH)
        cell.shapes(layer(layout, "ind_pin")).insert(pin)
        cell.shapes(layer(layout, "topmetal2_pin")).insert(pin)
        cell.shapes(layer(layout, "ind_text")).insert(kdb.Text(port, kdb.Trans(pin.center().x, -g.ind_half)))

    cell.shapes(layer(layout, "text")).insert(kdb.Text("inductor2", kdb.Trans(0, g.ind_half // 2)))
    cell.shapes(layer(layout, "text")).insert(kdb.Text(g.label(), kdb.Trans(0, -g.ind_half // 2)))
    return cell


def port_boxes(geometry):
    """Lead ends of LA and LB below the IND edge, in the spiral cell's coordinates."""
    g = geometry
    half_gap = g.s // 2
    bottom = -g.ind_half - LEAD_STUB
    return (
        box(-half_gap - g.w, bottom, -half_gap, -g.ind_half),
        box(half_gap, bottom, half_gap + g.w, -g.ind_half),
    )


def shield_combs(geometry):
    """Patterned Metal1 shield as four combs, one per side, strips across the spiral's side.

    Strips end square at a staircase along the diagonals, because a 45 degree cut would leave
    acute corners. The combs touch neither each other nor anything else, so no loop closes.
    """
    half = geometry.ind_half + SHIELD_MARGIN
    pitch = SHIELD_STRIP + SHIELD_SLOT
    combs = []
    for rotation in range(4):
        end = half - SHIELD_BACK - SHIELD_SLOT
        comb = kdb.Region(box(-end, half - SHIELD_BACK, end, half))
        index = -(half // pitch) - 1
        while index * pitch < half:
            low = index * pitch - SHIELD_STRIP // 2
            high = low + SHIELD_STRIP
            start = max(abs(low), abs(high)) + SHIELD_SLOT
            if max(abs(low), abs(high)) <= end and start < half - SHIELD_BACK:
                comb.insert(box(low, start, high, half))
            index += 1
        comb.merge()
        combs.append(comb.transformed(kdb.Trans(rotation, False, 0, 0)))
    return combs


def draw_shield(layout, cell, geometry, dx, dy):
    """Draws the shield of a spiral centred at (dx, dy) with a stub from each comb to the guard ring."""
    g = geometry
    half = g.ind_half + SHIELD_MARGIN
    reach = g.ind_half + RING_GAP + RING_WIDTH // 2
    shield = kdb.Region()
    for rotation, comb in enumerate(shield_combs(g)):
        stub = kdb.Region(box(-SHIELD_BACK // 2, half - SHIELD_BACK, SHIELD_BACK // 2, reach))
        shield += comb + stub.transformed(kdb.Trans(rotation, False, 0, 0))
    shield.merge()
    shield = shield.moved(dx, dy)
    cell.shapes(layer(layout, "metal1")).insert(shield)
    return shield


def draw_guard_ring(layout, cell, geometry, dx, dy):
    """Closed p+ ring around the IND region; its Metal1 is opened once so that no metal loop closes."""
    g = geometry
    inner = g.ind_half + RING_GAP
    outer = inner + RING_WIDTH
    frame = kdb.Region(box(-outer, -outer, outer, outer)) - kdb.Region(box(-inner, -inner, inner, inner))
    psd = kdb.Region(box(-outer - PSD_ENCLOSURE, -outer - PSD_ENCLOSURE, outer + PSD_ENCLOSURE, outer + PSD_ENCLOSURE))
    psd -= kdb.Region(box(-inner + PSD_ENCLOSURE, -inner + PSD_ENCLOSURE, inner - PSD_ENCLOSURE, inner - PSD_ENCLOSURE))

    # the Metal1 opening sits on the top side, clear of the shield's stubs at the middle of each side
    opening_x = round_grid(inner // 2)
    opening = box(opening_x - RING_CUT // 2, inner - 1, opening_x + RING_CUT // 2, outer + 1)
    metal = frame - kdb.Region(opening)

    contacts = kdb.Region()
    centre_line = (inner + outer) // 2
    count = 2 * centre_line // CONT_PITCH
    positions = [round_grid(-centre_line + i * 2 * centre_line / count) for i in range(count + 1)]
    centres = set()
    for p in positions:
        centres.update({(p, centre_line), (p, -centre_line), (centre_line, p), (-centre_line, p)})
    for x, y in sorted(centres):
        contact = kdb.Region(box(x - CONT_SIZE // 2, y - CONT_SIZE // 2, x + CONT_SIZE // 2, y + CONT_SIZE // 2))
        if (contact - metal.sized(-M1_ENCLOSURE)).is_empty():
            contacts += contact

    cell.shapes(layer(layout, "activ")).insert(frame.moved(dx, dy))
    cell.shapes(layer(layout, "psd")).insert(psd.moved(dx, dy))
    cell.shapes(layer(layout, "metal1")).insert(metal.moved(dx, dy))
    cell.shapes(layer(layout, "cont")).insert(contacts.moved(dx, dy))
    return metal.moved(dx, dy)
