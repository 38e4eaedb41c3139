import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import rules  # noqa: E402
from layout import spiral as gen  # noqa: E402
from layout import spirals_cell  # noqa: E402
from sieve_sizer import spiral as model  # noqa: E402

SCHEMATICS = ROOT / "blocks" / "spirals"
DRAWN_LAYERS = ("topmetal2", "topmetal1", "topvia2", "ind")
LENGTH = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)u$")

# the committed spirals, and the least d that leaves room for the crossings
GEOMETRIES = [
    (14.0, 2.1, 71.5, 1),
    (10.0, 2.1, 61.97, 2),
    (8.0, 2.1, 49.05, 3),
    (10.0, 2.1, 57.62, 2),
    (8.0, 2.1, 47.96, 3),
]


def drawn(geometry, name="spiral"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = gen.draw_spiral(layout, name, geometry)
    return layout, cell


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(gen.layer(layout, name)))


def measured(layout, cell):
    """TopMetal2 inside IND and the longest IND edge, as the kit's LVS deck takes them."""
    ind = region(layout, cell, "ind").merged()
    metal = (region(layout, cell, "topmetal2") & ind).merged()
    longest = max(edge.length() for edge in ind.edges().each())
    return metal, longest


# geometry limits

@pytest.mark.parametrize("w, s, d, turns, message", [
    (10.005, 2.1, 60.0, 2, "multiple of 10 nm"),
    (10.0004, 2.1, 60.0, 2, "off the 1 nm database grid"),
    (10.0, 2.1, 60.0, 0, "turns must be a whole number"),
    (1.99, 2.1, 60.0, 1, "at least 2 um"),
    (10.0, 1.99, 60.0, 2, "at least 2 um"),
    (10.0, 2.1, 14.99, 1, "d must be at least 15 um"),
    (10.0, 2.1, 40.0, 2, "crossing"),
    (10.0, 2.1, 57.61, 2, "crossing"),
    (8.0, 2.1, 47.95, 3, "crossing"),
])
def test_geometry_refused(w, s, d, turns, message):
    with pytest.raises(ValueError, match=message):
        gen.Geometry.from_um(w, s, d, turns)


@pytest.mark.parametrize("w, s, d, turns", [
    (2.0, 2.1, 60.0, 1),
    (10.0, 2.0, 60.0, 2),
    (10.0, 2.1, 15.0, 1),
    (10.0, 2.1, 57.62, 2),
    (8.0, 2.1, 47.96, 3),
])
def test_geometry_accepted_at_the_limit(w, s, d, turns):
    geometry = gen.Geometry.from_um(w, s, d, turns)
    assert (geometry.w, geometry.s, geometry.d, geometry.turns) == (
        round(w * 1000), round(s * 1000), round(d * 1000), turns)


def test_geometry_refuses_fractional_turns():
    with pytest.raises(ValueError):
        gen.Geometry.from_um(10.0, 2.1, 60.0, 1.5)


# drawn spiral

@pytest.mark.parametrize("w, s, d, turns", GEOMETRIES)
def test_vertices_on_grid_and_edges_at_45_degrees(w, s, d, turns):
    layout, cell = drawn(gen.Geometry.from_um(w, s, d, turns))
    for name in DRAWN_LAYERS:
        shapes = region(layout, cell, name)
        # a single turn has no underpass
        assert shapes.is_empty() == (turns == 1 and name in ("topmetal1", "topvia2")), name
        for polygon in shapes.each():
            for edge in polygon.each_edge():
                assert edge.p1.x % gen.GRID == 0 and edge.p1.y % gen.GRID == 0, f"{name}: {edge.p1}"
                dx, dy = abs(edge.dx()), abs(edge.dy())
                assert dx == 0 or dy == 0 or dx == dy, f"{name}: {edge}"


@pytest.mark.parametrize("w, s, d, turns", GEOMETRIES)
def test_metal_inside_ind_has_one_piece_per_turn(w, s, d, turns):
    layout, cell = drawn(gen.Geometry.from_um(w, s, d, turns))
    metal, _ = measured(layout, cell)
    assert metal.count() == turns


@pytest.mark.parametrize("w, s, d, turns", GEOMETRIES)
def test_least_width_and_space_equal_the_drawn_ones(w, s, d, turns):
    geometry = gen.Geometry.from_um(w, s, d, turns)
    layout, cell = drawn(geometry)
    metal, longest = measured(layout, cell)

    widths = [pair.distance() for pair in
              metal.width_check(longest, metrics=kdb.Metrics.Projection, min_projection=10).each()]
    widths = [value for value in widths if value > 0]
    assert widths and min(widths) == geometry.w

    # the deck passes Projection where whole_edges goes, so its space is Euclidian over whole edges
    if turns > 1:
        spaces = [pair.distance() for pair in metal.space_check(longest, True).each()]
        assert spaces and min(spaces) == geometry.s


@pytest.mark.parametrize("w, s, d, turns", GEOMETRIES)
def test_outer_extent(w, s, d, turns):
    geometry = gen.Geometry.from_um(w, s, d, turns)
    layout, cell = drawn(geometry)
    metal, _ = measured(layout, cell)
    outer = geometry.d + 2 * turns * geometry.w + 2 * (turns - 1) * geometry.s
    assert geometry.outer == outer

    # the leads run on below the outer turn, so the bottom flat is found by its edges
    box = metal.bbox()
    assert (box.left, box.right, box.top) == (-outer // 2, outer // 2, outer // 2)
    bottom = [edge for edge in metal.edges().each() if edge.dy() == 0 and edge.p1.y == -outer // 2]
    assert bottom


def winding_nets(layout, cell):
    """Nets of TopMetal2, TopVia2 and TopMetal1 by klayout's own connectivity extraction."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    tm2, tv2, tm1 = (l2n.make_layer(gen.layer(layout, name), name) for name in ("topmetal2", "topvia2", "topmetal1"))
    for conductor in (tm2, tv2, tm1):
        l2n.connect(conductor)
    l2n.connect(tm2, tv2)
    l2n.connect(tv2, tm1)
    l2n.extract_netlist()
    return list(l2n.netlist().circuit_by_name(cell.name).each_net())


@pytest.mark.parametrize("w, s, d, turns", GEOMETRIES)
def test_winding_is_one_net(w, s, d, turns):
    layout, cell = drawn(gen.Geometry.from_um(w, s, d, turns))
    assert len(winding_nets(layout, cell)) == 1


@pytest.mark.parametrize("w, s, d, turns", GEOMETRIES)
def test_every_topvia2_joins_both_metals(w, s, d, turns):
    layout, cell = drawn(gen.Geometry.from_um(w, s, d, turns))
    cuts = region(layout, cell, "topvia2")
    assert cuts.count() >= 8 * (turns - 1)
    for name in ("topmetal2", "topmetal1"):
        assert (cuts - region(layout, cell, name)).is_empty(), name


@pytest.mark.parametrize("w, s, d, turns", GEOMETRIES[:3])
def test_port_boxes_are_the_lead_ends(w, s, d, turns):
    geometry = gen.Geometry.from_um(w, s, d, turns)
    layout, cell = drawn(geometry)
    metal = region(layout, cell, "topmetal2").merged()
    ind = region(layout, cell, "ind").merged()
    first, second = gen.port_boxes(geometry)
    assert first.right < second.left
    for port in (first, second):
        assert (kdb.Region(port) - metal).is_empty()
        assert (kdb.Region(port) & ind).is_empty()
        assert port.width() == geometry.w


# test cell

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spirals")
    geometries = spirals_cell.write(str(folder / "gds"), str(folder / "schematic"))
    return folder, geometries


@pytest.mark.parametrize("cell", ["spirals", "spirals_core"])
def test_committed_schematic_is_current(written, cell):
    folder, geometries = written
    committed = (SCHEMATICS / f"{cell}.spice").read_text()
    assert spirals_cell.schematic(geometries, cell) == committed
    assert (folder / "schematic" / f"{cell}.spice").read_text() == committed


def test_build_returns_the_written_geometries(written):
    _, geometries = written
    layout, built = spirals_cell.build()
    assert built == geometries
    assert layout.has_cell("spirals") and layout.has_cell("spirals_core")


def test_test_cell_passes_the_layout_rule(written, capsys):
    folder, _ = written
    assert rules.main([str(folder / "gds" / "spirals.gds")]) == 0
    assert capsys.readouterr().out.strip().splitlines() == [
        "IND at (150.0, 0.0): winding of 1 net",
        "IND at (450.0, 0.0): winding of 1 net",
        "IND at (750.0, 0.0): winding of 1 net",
        "rules: 3 regions checked, all pass",
    ]


@pytest.mark.parametrize("name", ["spiral1", "spiral2", "spiral3"])
def test_test_cell_spirals_are_one_net_each(written, name):
    folder, _ = written
    layout = kdb.Layout()
    layout.read(str(folder / "gds" / "spirals.gds"))
    assert len(winding_nets(layout, layout.cell(name))) == 1


def test_schematic_diameters_give_the_targets():
    lines = [line for line in (SCHEMATICS / "spirals.spice").read_text().splitlines() if "inductor2" in line]
    assert len(lines) == len(spirals_cell.SPIRALS)
    for line, item in zip(lines, spirals_cell.SPIRALS):
        values = dict(word.split("=") for word in line.split() if "=" in word)
        lengths = {key: float(LENGTH.match(values[key]).group(1)) * 1e-6 for key in ("w", "s", "d")}
        assert lengths["w"] == pytest.approx(item["w"] * 1e-6, rel=1e-12)
        assert lengths["s"] == pytest.approx(item["s"] * 1e-6, rel=1e-12)
        assert int(values["nr_r"]) == item["turns"]
        spiral = model.Spiral(lengths["w"], lengths["s"], lengths["d"], item["turns"])
        assert abs(model.inductance(spiral) / item["target"] - 1) <= 0.001


# kit LVS deck

@pytest.mark.parametrize("w, s, d, turns", [GEOMETRIES[2], GEOMETRIES[4]])
def test_kit_lvs_deck_reads_the_drawn_parameters(tmp_path, w, s, d, turns):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    deck = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs"
    assert deck.is_file(), f"no LVS deck at {deck}"

    geometry = gen.Geometry.from_um(w, s, d, turns)
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    spiral = gen.draw_spiral(layout, "spiral", geometry)
    top.insert(kdb.CellInstArray(spiral.cell_index(), kdb.Trans()))
    layout.write(str(tmp_path / "spiral.gds"))

    options = {
        "input": "spiral.gds", "topcell": "top", "target_netlist": "spiral.cir", "report": "spiral.lvsdb",
        "log": "spiral.log", "run_mode": "flat", "thr": "1", "net_only": "true", "no_simplify": "true",
        "top_lvl_pins": "true",
    }
    command = [klayout, "-b", "-r", str(deck)]
    for key, value in options.items():
        command += ["-rd", f"{key}={value}"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    netlist = (tmp_path / "spiral.cir").read_text()
    devices = [line for line in netlist.splitlines() if " inductor " in line]
    assert len(devices) == 1, netlist
    words = devices[0].split()
    assert words[1:3] == ["LA", "LB"]
    values = dict(word.split("=") for word in words if "=" in word)
    for key in ("w", "s", "d"):
        match = LENGTH.match(values[key])
        assert match, f"{key}={values[key]}"
        assert round(float(match.group(1)) * 1000) == getattr(geometry, key), devices[0]
    assert int(values["nr_r"]) == geometry.turns
