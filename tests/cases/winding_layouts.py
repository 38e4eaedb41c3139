"""Lone spirals of the generator, with its shield and guard ring, and faults in their windings."""

from unittest import mock

import klayout.db as db

from layout import spiral as gen

FAULTS = ("open", "shorted", "no_topvia2", "stub", "no_lb_text")


def landing_windows_before_fix(geometry, k, side, rising):
    # the generator's landings before the fix: both windows sit on the ends that the
    # TopMetal2 bridge already joins, so the underpass lands on nothing
    cut = geometry.cut
    reach = cut + geometry.landing_length(k)
    top_k = geometry.ring_half(k)
    top_inner = top_k - geometry.pitch
    sign = -1 if rising else 1
    outer_window = gen.box(sign * cut, side * top_k, sign * reach, side * (top_k - geometry.w))
    inner_window = gen.box(-sign * cut, side * top_inner, -sign * reach, side * (top_inner - geometry.w))
    return outer_window, inner_window


def across_turns(geometry, x_left, x_right):
    """TopMetal1 bar from x_left to x_right at mid height, with TopVia2 where it meets turns 0 and 1."""
    g = geometry
    bar = db.Region(gen.box(x_left, -g.w // 2, x_right, g.w // 2))
    cuts = db.Region()
    for k in (0, 1):
        cuts += gen.via_array(bar & gen.turn_region(g, k))
    return bar, cuts


def write_lone_spiral(path, geometry, fault=None):
    """One spiral at the origin with the generator's shield, guard ring and a gnd label on the ring."""
    if fault not in (None,) + FAULTS:
        raise ValueError(f"unknown fault {fault!r}")
    g = geometry
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lone")

    if fault == "open":
        with mock.patch.object(gen, "landing_windows", landing_windows_before_fix):
            cell = gen.draw_spiral(layout, "spiral", g)
    else:
        cell = gen.draw_spiral(layout, "spiral", g)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    tm1 = gen.layer(layout, "topmetal1")
    tv2 = gen.layer(layout, "topvia2")
    if fault == "shorted":
        bar, cuts = across_turns(g, g.half - g.pitch - g.w, g.half)
        top.shapes(tm1).insert(bar)
        top.shapes(tv2).insert(cuts)
    elif fault == "stub":
        pad = db.Region(gen.box(-g.half, -g.w // 2, -g.half + g.w, g.w // 2))
        top.shapes(tm1).insert(pad)
        top.shapes(tv2).insert(gen.via_array(pad))
    elif fault == "no_topvia2":
        cell.shapes(tv2).clear()
    elif fault == "no_lb_text":
        text_layer = gen.layer(layout, "ind_text")
        texts = [shape for shape in cell.shapes(text_layer).each() if shape.text_string == "LB"]
        for shape in texts:
            cell.shapes(text_layer).erase(shape)

    gen.draw_shield(layout, top, g, 0, 0)
    gen.draw_guard_ring(layout, top, g, 0, 0)
    middle = g.ind_half + gen.RING_GAP + gen.RING_WIDTH // 2
    top.shapes(gen.layer(layout, "metal1_text")).insert(db.Text("gnd", db.Trans(-middle, 0)))

    layout.write(str(path))
    return path
