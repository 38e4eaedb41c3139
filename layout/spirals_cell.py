"""Spirals test cell: three spirals of one, two and three turns, each with its shield, guard ring and pads."""

import argparse
import os

import klayout.db as kdb

from layout import spiral as gen
from sieve_sizer import spiral as model

SPIRALS = [
    {"w": 14.0, "s": 2.1, "turns": 1, "target": 150e-12},
    {"w": 10.0, "s": 2.1, "turns": 2, "target": 500e-12},
    {"w": 8.0, "s": 2.1, "turns": 3, "target": 900e-12},
]

# distances in nm
SPIRAL_PITCH = 300000
PAD_PITCH = 100000
PAD_SIZE = 50000
PAD_OPENING = 40000
PAD_ROW_GAP = 90000
STRAP_DROP = 12000
GROUND_STRAP = 10000
BUS_GAP = 15000
STACK = 8000

STACK_LAYERS = [
    ("metal1", "via1", 190, 360, 100),
    ("metal2", "via2", 190, 360, 100),
    ("metal3", "via3", 190, 360, 100),
    ("metal4", "via4", 190, 360, 100),
    ("metal5", "topvia1", 420, 500, 500),
    ("topmetal1", "topvia2", 900, 1060, 500),
]


def geometries():
    result = []
    for item in SPIRALS:
        d = model.solve_diameter(item["target"], item["w"] * 1e-6, item["s"] * 1e-6, item["turns"])
        result.append(gen.Geometry.from_um(item["w"], item["s"], round(d * 1e6, 3), item["turns"]))
    return result


def via_stack(layout, cell, centre, size):
    x, y = centre
    plate = gen.box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    for metal, via, cut, space, enclosure in STACK_LAYERS:
        cell.shapes(gen.layer(layout, metal)).insert(plate)
        pitch = cut + space
        count = (size - 2 * enclosure + space) // pitch
        start = x - (count * pitch - space) // 2
        for i in range(count):
            for j in range(count):
                left = start + i * pitch
                bottom = y - (count * pitch - space) // 2 + j * pitch
                cell.shapes(gen.layer(layout, via)).insert(kdb.Box(left, bottom, left + cut, bottom + cut))
    cell.shapes(gen.layer(layout, "topmetal2")).insert(plate)


def strap(points, width):
    return kdb.Path([kdb.Point(x, y) for x, y in points], width, 0, width // 2).polygon()


def pad(layout, cell, centre):
    x, y = centre
    half = PAD_SIZE // 2
    opening = PAD_OPENING // 2
    cell.shapes(gen.layer(layout, "topmetal2")).insert(kdb.Box(x - half, y - half, x + half, y + half))
    cell.shapes(gen.layer(layout, "dfpad")).insert(kdb.Box(x - half, y - half, x + half, y + half))
    cell.shapes(gen.layer(layout, "passiv")).insert(kdb.Box(x - opening, y - opening, x + opening, y + opening))


def ports(geoms):
    names = []
    for index in range(len(geoms)):
        names += [f"la{index + 1}", f"lb{index + 1}"]
    return names + ["gnd"]


def pad_plan(geoms):
    """Pad centres and names: ground, la, lb for each spiral, and a last ground."""
    ring_outer = max(g.ind_half + gen.RING_GAP + gen.RING_WIDTH for g in geoms)
    y = -ring_outer - PAD_ROW_GAP
    plan = []
    for index in range(len(geoms)):
        centre = SPIRAL_PITCH // 2 + index * SPIRAL_PITCH
        plan.append(("gnd", (centre - 3 * PAD_PITCH // 2, y)))
        plan.append((f"la{index + 1}", (centre - PAD_PITCH // 2, y)))
        plan.append((f"lb{index + 1}", (centre + PAD_PITCH // 2, y)))
    plan.append(("gnd", (SPIRAL_PITCH // 2 + (len(geoms) - 1) * SPIRAL_PITCH + 3 * PAD_PITCH // 2, y)))
    return plan


def label(layout, cell, plan):
    for name, (x, y) in plan:
        cell.shapes(gen.layer(layout, "topmetal2_text")).insert(kdb.Text(name, kdb.Trans(x, y)))


def build_core(layout, geoms):
    core = layout.create_cell("spirals_core")
    plan = pad_plan(geoms)
    pads = dict()
    for name, centre in plan:
        pad(layout, core, centre)
        pads.setdefault(name, []).append(centre)
    y_pad = plan[0][1][1]

    for index, g in enumerate(geoms):
        cx = SPIRAL_PITCH // 2 + index * SPIRAL_PITCH
        gen.draw_shield(layout, core, g, cx, 0)
        gen.draw_guard_ring(layout, core, g, cx, 0)

        # signal straps from the lead ends to the pads
        ring_outer = g.ind_half + gen.RING_GAP + gen.RING_WIDTH
        turn_y = -ring_outer - STRAP_DROP
        for lead, pad_name in zip(gen.port_boxes(g), (f"la{index + 1}", f"lb{index + 1}")):
            x_lead = cx + lead.center().x
            x_pad, _ = pads[pad_name][0]
            path = strap([(x_lead, -g.ind_half), (x_lead, turn_y), (x_pad, turn_y), (x_pad, y_pad)], g.w)
            core.shapes(gen.layer(layout, "topmetal2")).insert(path)

        # ground: one via stack on the ring's lower left corner, strapped to the pad on the left
        middle = g.ind_half + gen.RING_GAP + gen.RING_WIDTH // 2
        corner = (cx - middle, -middle)
        via_stack(layout, core, corner, STACK)
        x_ground = cx - 3 * PAD_PITCH // 2
        path = strap([corner, (x_ground, corner[1]), (x_ground, y_pad)], GROUND_STRAP)
        core.shapes(gen.layer(layout, "topmetal2")).insert(path)

    # ground bus under the pad row
    grounds = sorted(pads["gnd"])
    bus_y = y_pad - PAD_SIZE // 2 - BUS_GAP - GROUND_STRAP // 2
    bus = strap([(grounds[0][0], bus_y), (grounds[-1][0], bus_y)], GROUND_STRAP)
    core.shapes(gen.layer(layout, "topmetal2")).insert(bus)
    for x, y in grounds:
        core.shapes(gen.layer(layout, "topmetal2")).insert(strap([(x, y), (x, bus_y)], GROUND_STRAP))

    label(layout, core, plan)
    return core, plan


def build(layout=None):
    layout = layout or kdb.Layout()
    layout.dbu = 0.001
    geoms = geometries()
    top = layout.create_cell("spirals")
    core, plan = build_core(layout, geoms)
    top.insert(kdb.CellInstArray(core.cell_index(), kdb.Trans()))
    for index, g in enumerate(geoms):
        cell = gen.draw_spiral(layout, f"spiral{index + 1}", g)
        cx = SPIRAL_PITCH // 2 + index * SPIRAL_PITCH
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(cx, 0)))
    label(layout, top, plan)
    return layout, geoms


def schematic(geoms, cell):
    lines = [f"* {cell}: generated by layout/spirals_cell.py, do not edit", f".subckt {cell} {' '.join(ports(geoms))}"]
    if cell == "spirals":
        for index, g in enumerate(geoms):
            n = index + 1
            lines.append(f"XL{n} la{n} lb{n} gnd inductor2 {g.label()}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def write(gds_dir, schematic_dir):
    layout, geoms = build()
    os.makedirs(gds_dir, exist_ok=True)
    os.makedirs(schematic_dir, exist_ok=True)
    for name in ("spirals", "spirals_core"):
        cell = layout.cell(name)
        options = kdb.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(os.path.join(gds_dir, f"{name}.gds"), options)
        with open(os.path.join(schematic_dir, f"{name}.spice"), "w") as handle:
            handle.write(schematic(geoms, name))
    return geoms


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the spirals test cell and writes its schematics.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--schematic", default="blocks/spirals")
    args = parser.parse_args(argv)
    for g in write(args.gds, args.schematic):
        print(f"spiral {g.label()}")


if __name__ == "__main__":
    main()
