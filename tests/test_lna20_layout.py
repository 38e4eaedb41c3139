import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import lna20_cell as cell  # noqa: E402
from layout import rules  # noqa: E402
from layout import spiral as gen  # noqa: E402
from sieve_sizer import spiral as model  # noqa: E402

NETLIST = ROOT / "blocks" / "lna20" / "lna20.spice"
KINDS = {"npn13g2": "npn13G2", "cap_cmim": "cmim", "rppd": "rppd"}
GROUND = cell.GROUND


def netlist_text():
    return NETLIST.read_text()


def with_line(text, name, old, new):
    """The netlist with one instance line changed, which must change exactly once."""
    pattern = re.compile(rf"^({re.escape(name)} .*)$", re.M)
    line = pattern.search(text).group(1)
    assert old in line, f"{old} not on {line}"
    return text.replace(line, line.replace(old, new, 1), 1)


def pcells(layout, top_name):
    """(PCell name, parameters) of every kit PCell placed under the top cell."""
    found = []
    top = layout.cell(top_name)
    for index in top.each_child_cell():
        child = layout.cell(index)
        if child.is_pcell_variant():
            declaration = child.pcell_declaration()
            for _ in range(sum(1 for inst in top.each_inst() if inst.cell_index == index)):
                found.append((declaration.name(), child.pcell_parameters_by_name()))
    return found


def mim_areas(parameters):
    return [gen.to_nm(float(p["w"].rstrip("u"))) * gen.to_nm(float(p["l"].rstrip("u"))) for p in parameters]


@pytest.fixture(scope="module")
def drawn():
    text = netlist_text()
    layout, sites = cell.build(text)
    return text, layout, sites


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    layout, sites = cell.write(str(NETLIST), str(folder))
    return folder, layout, sites


def test_the_kit_library_loads_in_a_temporary_folder_of_its_own(tmp_path):
    # a folder in the way of every preprocessed module stands for another build's load of the same files
    kit = Path(cell.os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    modules = sorted(path.stem for path in (kit / "sg13g2_pycell_lib" / "ihp").glob("*_code.py"))
    assert "via_stack_code" in modules
    for module in modules:
        (tmp_path / f"{module}_pre.py").mkdir()
    script = (
        "import sys, tempfile\n"
        f"sys.path.insert(0, {str(ROOT)!r})\n"
        f"tempfile.tempdir = {str(tmp_path)!r}\n"
        "from layout import lna20_cell\n"
        "lna20_cell.kit_library()\n"
        f"assert tempfile.tempdir == {str(tmp_path)!r}\n"
    )
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{module}_pre.py" for module in modules)


# the netlist reader

def test_reads_the_committed_netlist():
    cells = cell.read_netlist(netlist_text())
    ports, instances = cells["lna20_core"]
    assert ports[:4] == ["rfin", "rfout", "vcc", "gnd"]
    assert {instance.cell.lower() for instance in instances} == set(KINDS)
    assert sum(instance.cell == "inductor2" for instance in cells["lna20"][1]) == 6


@pytest.mark.parametrize("text, message", [
    (".subckt a x y\nxr1 x y gnd rppd w=1u l=2u\n", "has no .ends"),
    ("xr1 x y gnd rppd w=1u l=2u\n", "not an instance inside a subcircuit"),
    (".subckt a x y\nr1 x y 1k\n.ends a\n", "not an instance inside a subcircuit"),
    (".ends a\n", ".ends with no .subckt"),
    (".subckt a x y\nxr1\n.ends a\n", "names no cell"),
    ("+ w=1u\n", "continuation"),
])
def test_garbled_netlist_is_refused(text, message):
    with pytest.raises(cell.LayoutError, match=re.escape(message)):
        cell.read_netlist(text)


@pytest.mark.parametrize("text", ["1.5x", "u", "", "1..2u"])
def test_garbled_number_is_refused(text):
    with pytest.raises(cell.LayoutError, match="is not a number"):
        cell.value(text, "xr1 w")


def test_numbers_take_their_scale():
    assert cell.value("25.65u", "w") == pytest.approx(25.65e-6)
    assert cell.value("3", "nx") == 3.0


# the drawn cells

def test_every_device_of_the_core_is_placed(drawn):
    text, layout, _ = drawn
    instances = cell.read_netlist(text)["lna20_core"][1]
    placed = pcells(layout, "lna20_core")

    npn = [int(p["Nx"]) for name, p in placed if name == "npn13G2"]
    wanted = []
    for instance in instances:
        if instance.cell == "npn13G2":
            wanted += [int(instance.params["nx"])] * int(instance.params.get("m", "1"))
    assert sorted(npn) == sorted(wanted)

    resistors = sorted((p["w"], p["l"]) for name, p in placed if name == "rppd")
    assert resistors == sorted((i.params["w"], i.params["l"]) for i in instances if i.cell == "rppd")

    # each MIM is drawn as its m pieces of w and l
    mims = [p for name, p in placed if name == "cmim"]
    wanted_area = sum(gen.to_nm(cell.value(i.params["w"], "w") * 1e6) * gen.to_nm(cell.value(i.params["l"], "l") * 1e6)
                      * int(i.params.get("m", "1")) for i in instances if i.cell == "cap_cmim")
    assert sum(mim_areas(mims)) == pytest.approx(wanted_area, rel=1e-4)
    assert max(mim_areas(mims)) <= cell.MIM_AREA_MAX


def test_each_npn13g2_has_a_substrate_tie_on_gnd(drawn):
    text, layout, _ = drawn
    instances = cell.read_netlist(text)["lna20_core"][1]
    ties = [p for name, p in pcells(layout, "lna20_core") if name == "ptap1"]
    assert len(ties) == sum(instance.cell == "npn13G2" for instance in instances)
    side = cell.um(cell.TAP_SIDE)
    assert all((p["w"], p["l"]) == (side, side) for p in ties)


def test_a_tie_rises_to_the_gnd_track():
    layout = kdb.Layout()
    layout.dbu = 0.001
    tile = cell.ptap_tile(layout, cell.Instance("xq1", ["c1", "b1", "e1", GROUND], "npn13G2", {}))
    assert [stub.net for stub in tile.stubs] == [GROUND]
    metal = cell.pcell_region(layout, tile.cells[0][0], "metal1").bbox()
    cuts = [shape for name, shape in tile.shapes if name == "via1"]
    assert cuts and all(metal.contains(cut.p1) and metal.contains(cut.p2) for cut in cuts)
    assert tile.stubs[0].bottom <= min(cut.bottom for cut in cuts)


def test_top_cell_holds_the_core_and_six_spirals(drawn):
    _, layout, sites = drawn
    top = layout.cell("lna20")
    children = sorted(layout.cell(inst.cell_index).name for inst in top.each_inst())
    assert children == sorted(["lna20_core"] + [f"lna20_{site.name.lower()}" for site in sites])
    assert [site.name for site in sites] == ["xl1", "xl2", "xl3", "xl4", "xl5", "xl6"]


def test_ports_are_labelled_on_metal_in_the_top_cell(drawn):
    _, layout, _ = drawn
    top = layout.cell("lna20")
    texts = {shape.text.string for shape in top.shapes(gen.layer(layout, "metal3_text")).each() if shape.is_text()}
    assert texts == {"rfin", "rfout", "vcc", "gnd"}


def test_top_cell_passes_the_own_layout_rule(written):
    folder, _, sites = written
    failures, found = rules._run(str(folder / "lna20.gds"), None)
    assert failures == []
    assert [site.nets for site in found] == [1] * len(sites)


def test_spirals_keep_the_coupling_spacing_to_every_other(drawn):
    _, _, sites = drawn
    for index, first in enumerate(sites):
        for second in sites[index + 1:]:
            bound = model.coupling_spacing(first.model(), second.model(), k=0.01) * 1e9
            gap = abs(second.x - first.x) - first.geometry.half - second.geometry.half
            assert gap >= bound


def test_spiral_sizes_are_the_netlists(drawn):
    text, _, sites = drawn
    lines = {instance.name: instance for instance in cell.read_netlist(text)["lna20"][1]}
    for site in sites:
        assert site.geometry.label() == " ".join(f"{key}={lines[site.name].params[key]}" for key in ("w", "s", "d", "nr_r"))


# the layout follows the netlist

def test_a_changed_device_size_changes_the_layout():
    text = netlist_text()
    emitters = re.search(r"^xq1 .*\bNx=([0-9]+)", text, re.M).group(1)
    length = re.search(r"^xrfb .*\bl=([0-9.]+)u", text, re.M).group(1)
    assert emitters != "1" and length != "9.005"
    before = [int(p["Nx"]) for name, p in pcells(cell.build(text)[0], "lna20_core") if name == "npn13G2"].count(1)
    text = with_line(text, "xq1", f"Nx={emitters}", "Nx=1")
    text = with_line(text, "xrfb", f"l={length}u", "l=9.005u")
    layout, _ = cell.build(text)
    placed = pcells(layout, "lna20_core")
    assert [int(p["Nx"]) for name, p in placed if name == "npn13G2"].count(1) == before + 1
    assert ("2u", "9.005u") in [(p["w"], p["l"]) for name, p in placed if name == "rppd"]


def drawn_d(text, name):
    """The d of a spiral line of the netlist, as written."""
    return re.search(rf"^{re.escape(name)} .*\bd=([0-9.]+)u", text, re.M).group(1)


def test_a_changed_spiral_changes_the_layout():
    text = netlist_text()
    d = drawn_d(text, "xl2")
    moved = f"{float(d) + 10:.2f}"
    _, sites = cell.build(with_line(text, "xl2", f"d={d}u", f"d={moved}u"))
    assert sites[1].geometry.d == round(float(moved) * 1000)


def test_a_changed_net_moves_the_stub_to_its_track(monkeypatch):
    # the cascode_base_grounded fault: xq2's base leaves vb for gnd
    made = []

    @dataclass
    class Recorded(cell.Stub):
        def __post_init__(self):
            made.append(self.net)

    monkeypatch.setattr(cell, "Stub", Recorded)
    cell.build(netlist_text())
    before = made.copy()
    made.clear()
    cell.build(with_line(netlist_text(), "xq2", "c2 vb c1", "c2 gnd c1"))
    assert made.count("vb") == before.count("vb") - 2
    assert made.count(GROUND) == before.count(GROUND) + 2


# the device row

GAP = cell.TILE_GAP


def test_a_led_device_is_centred_under_its_lead():
    lefts = cell.row_lefts({"a": 20000}, {"a": 100000}, {"a"})
    assert lefts == {"a": 90000}


@pytest.mark.parametrize("names", [("feed", "cap", "load"), ("load", "feed", "cap")])
def test_devices_placed_through_a_led_device_stand_to_its_left(names):
    widths = {name: {"feed": 20000, "cap": 45000, "load": 20000}[name] for name in names}
    places = dict.fromkeys(names, 300000)
    lefts = cell.row_lefts(widths, places, {"load"})
    assert lefts["load"] == 290000
    assert lefts["cap"] == 290000 - GAP - 45000
    assert lefts["feed"] == lefts["cap"] - GAP - 20000


def test_devices_placed_through_a_led_device_never_overlap_the_one_before():
    widths = {"before": 100000, "feed": 20000, "load": 20000}
    places = {"before": 200000, "feed": 260000, "load": 260000}
    lefts = cell.row_lefts(widths, places, {"before", "load"})
    assert lefts["before"] == 150000
    assert lefts["feed"] == 250000 + GAP
    assert lefts["load"] == lefts["feed"] + 20000 + GAP


def test_a_run_with_no_led_device_starts_at_its_first():
    widths = {"first": 10000, "second": 30000}
    lefts = cell.row_lefts(widths, dict.fromkeys(widths, 100000), set())
    assert lefts == {"first": 95000, "second": 105000 + GAP}


def test_a_device_that_nothing_places_goes_last():
    widths = {"bypass": 30000, "a": 20000}
    lefts = cell.row_lefts(widths, {"bypass": float("inf"), "a": 50000}, {"a"})
    assert lefts == {"a": 40000, "bypass": 60000 + GAP}


def test_the_first_stage_feed_leaves_every_led_device_where_it_stood(monkeypatch):
    seen = []
    real = cell.row_lefts

    def recording(widths, places, led):
        lefts = real(widths, places, led)
        seen.append((lefts, led))
        return lefts

    monkeypatch.setattr(cell, "row_lefts", recording)
    text = netlist_text()
    cell.build(text)
    without = re.sub(r"^xrs1 .*\n|^xcs1 .*\n", "", with_line(text, "xrl1", "vc1 ld1", "vcc ld1"), flags=re.M)
    assert not re.search(r"^x[rc]s1 ", without, re.M)
    cell.build(without)
    (fed, led), (plain, _) = seen
    assert {"xrl1", "xq2"} <= led
    assert {name: fed[name] for name in led} == {name: plain[name] for name in led}
    assert fed["xrs1"] < fed["xcs1"] < fed["xrl1"]


# space beside wide metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR). signoff's drc, which runs the kit's KLayout
# deck, passed two Metal2 lines that were both wider than 0.39 um and stood 0.22 um apart, so this check
# stands in for it on lna20.

KIT_RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / \
    "rule_decks" / "sg13g2_tech_default.json"
METAL_KEYS = {name.lower(): key for name, key, _, _ in rules.METALS}
# TM2.bR leaves out TopMetal2 under the inductor marker (IND), as the kit's deck does
IND = rules.IND
WIDE_RULES = [("metal1", "M1_e", None), ("metal1", "M1_f", None)] + \
    [(f"metal{n}", f"Mn_{r}", None) for n in range(2, 6) for r in "ef"] + [("topmetal2", "TM2_bR", IND)]


def kit_rule(name):
    """(space, width, run) of a wide-metal space rule, in nm, from the kit's rule values."""
    values = json.loads(KIT_RULES.read_text())["drc_rules"]
    return tuple(int(round(float(values[key]) * 1000)) for key in (name, f"{name}_w", f"{name}_cr"))


def wide_space_faults(layout, cell_name, key, space, width, run, exempt=None):
    """Pairs of separate shapes on the layer, one wider than width outside the exempt layer, closer than
    space over more than run."""
    if min(space, width, run) <= 0:
        raise ValueError(f"space {space}, width {width} and run {run} must be positive")
    index = layout.find_layer(*key)
    if index is None:
        raise ValueError(f"no layer {key[0]}/{key[1]} in the layout")
    metal = kdb.Region(layout.cell(cell_name).begin_shapes_rec(index)).merged()
    if metal.is_empty():
        raise ValueError(f"nothing on layer {key[0]}/{key[1]}")
    marker = kdb.Region()
    if exempt is not None and layout.find_layer(*exempt) is not None:
        marker = kdb.Region(layout.cell(cell_name).begin_shapes_rec(layout.find_layer(*exempt))).merged()
    faults = {}
    for polygon in metal.each():
        wide = (kdb.Region(polygon) - marker).sized(-(width // 2)).sized(width // 2)
        if wide.is_empty():
            continue
        others = metal - kdb.Region(polygon)
        for pair in wide.separation_check(others, space, False, kdb.Metrics.Projection, None, run + 1, None).each():
            # two wide lines report their pair once from each side
            ends = tuple(sorted(tuple(sorted(((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)))) for e in (pair.first, pair.second)))
            faults.setdefault(ends, pair)
    return list(faults.values())


def two_lines(first, second, gap, run):
    """Two lines side by side (nm): widths first and second, gap apart, run long."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    shapes = top.shapes(layout.layer(10, 0))
    shapes.insert(kdb.Box(0, 0, first, run))
    shapes.insert(kdb.Box(first + gap, 0, first + gap + second, run))
    return layout


@pytest.mark.parametrize("gap, expected", [(239, 1), (240, 0)])
def test_wide_space_is_held_to_its_value(gap, expected):
    assert len(wide_space_faults(two_lines(1000, 1000, gap, 2000), "t", (10, 0), 240, 390, 1000)) == expected


@pytest.mark.parametrize("first, second, expected", [
    (390, 390, 0), (395, 390, 1), (390, 395, 1), (395, 200, 1), (200, 395, 1)])
def test_wide_space_asks_for_one_line_wider_than_its_width(first, second, expected):
    assert len(wide_space_faults(two_lines(first, second, 230, 2000), "t", (10, 0), 240, 390, 1000)) == expected


@pytest.mark.parametrize("run, expected", [(1000, 0), (1001, 1)])
def test_wide_space_asks_for_a_run_longer_than_its_value(run, expected):
    assert len(wide_space_faults(two_lines(1000, 1000, 230, run), "t", (10, 0), 240, 390, 1000)) == expected


def test_wide_space_without_its_layer_or_values_fails():
    layout = two_lines(1000, 1000, 230, 2000)
    with pytest.raises(ValueError, match="no layer 30/0"):
        wide_space_faults(layout, "t", (30, 0), 240, 390, 1000)
    layout.layer(30, 0)
    with pytest.raises(ValueError, match="nothing on layer 30/0"):
        wide_space_faults(layout, "t", (30, 0), 240, 390, 1000)
    with pytest.raises(ValueError, match="must be positive"):
        wide_space_faults(layout, "t", (10, 0), 240, 0, 1000)


def test_kit_rule_values_are_read_in_nm():
    assert kit_rule("Mn_e") == (240, 390, 1000)
    assert kit_rule("M1_e") == (220, 300, 1000)


@pytest.mark.parametrize("inside, expected", [(True, 0), (False, 1)])
def test_wide_space_leaves_out_a_wide_line_under_the_exempt_layer(inside, expected):
    layout = two_lines(1000, 1000, 230, 2000)
    marker = kdb.Box(-100, -100, 2300, 2100) if inside else kdb.Box(5000, 0, 6000, 2000)
    layout.cell("t").shapes(layout.layer(*IND)).insert(marker)
    assert len(wide_space_faults(layout, "t", (10, 0), 240, 390, 1000, exempt=IND)) == expected


@pytest.mark.parametrize("metal, rule, exempt", WIDE_RULES)
@pytest.mark.parametrize("top", ["lna20", "lna20_core"])
def test_no_line_stands_too_close_beside_wide_metal(written, top, metal, rule, exempt):
    folder, _, _ = written
    layout = kdb.Layout()
    layout.read(str(folder / f"{top}.gds"))
    faults = wide_space_faults(layout, top, METAL_KEYS[metal], *kit_rule(rule), exempt=exempt)
    assert [(round(pair.bbox().center().x / 1000, 2), round(pair.bbox().center().y / 1000, 3))
            for pair in faults] == []


def test_the_rppd_stubs_stand_wide_space_apart():
    layout = kdb.Layout()
    layout.dbu = 0.001
    tile = cell.rppd_tile(layout, cell.Instance("xr", ["a", "b", GROUND], "rppd", {"w": "20u", "l": "1.73u"}))
    first, second = sorted(tile.stubs, key=lambda stub: stub.left)
    assert second.left - first.right == kit_rule("Mn_e")[0]


@pytest.mark.parametrize("space, refused", [(255, False), (256, True)])
def test_a_collector_stub_closer_than_wide_space_to_the_emitter_strip_is_refused(monkeypatch, space, refused):
    # npn13G2 with Nx = 1 leaves 255 nm between its collector stub and emitter strip
    monkeypatch.setattr(cell, "METAL2_WIDE_SPACE", space)
    layout = kdb.Layout()
    layout.dbu = 0.001
    instance = cell.Instance("xq", ["c", "b", "e", GROUND], "npn13G2", {"Nx": "1"})
    if refused:
        with pytest.raises(cell.LayoutError, match="xq: collector stub too close to the emitter strip"):
            cell.npn_tile(layout, instance)
    else:
        cell.npn_tile(layout, instance)


# the largest MIM

@pytest.mark.parametrize("side, pieces", [(75.0, 1), (53.025, 2), (74.975, 4)])
def test_mim_is_drawn_as_its_pieces(side, pieces):
    layout = kdb.Layout()
    layout.dbu = 0.001
    params = {"w": f"{side}u", "l": f"{side}u"} | ({"m": str(pieces)} if pieces > 1 else {})
    tiles = cell.cmim_tile(layout, cell.Instance("xc", ["a", "b"], "cap_cmim", params))
    assert len(tiles) == pieces
    areas = [tile.cells[0][0].pcell_parameters_by_name() for tile in tiles]
    assert mim_areas(areas) == [gen.to_nm(side) ** 2] * pieces


def test_mim_above_the_largest_of_one_device_is_refused():
    layout = kdb.Layout()
    layout.dbu = 0.001
    instance = cell.Instance("xc", ["a", "b"], "cap_cmim", {"w": "75.01u", "l": "75u"})
    with pytest.raises(cell.LayoutError, match="xc: a MIM of 75.01u by 75u is above the kit's largest"):
        cell.cmim_tile(layout, instance)


# refusals

def test_unknown_device_is_refused():
    text = netlist_text().replace(".ends lna20_core", "xd1 vcc gnd diodevdd_2kv\n.ends lna20_core")
    with pytest.raises(cell.LayoutError, match="xd1: no layout for diodevdd_2kv"):
        cell.build(text)


def test_net_with_one_terminal_is_refused():
    text = with_line(netlist_text(), "xrp", "pe gnd gnd", "px gnd gnd")
    with pytest.raises(cell.LayoutError, match="nets with a single terminal: pe, px"):
        cell.build(text)


def test_missing_subcircuit_is_refused():
    text = netlist_text().replace(".subckt lna20 ", ".subckt lna21 ").replace(".ends lna20\n", ".ends lna21\n")
    with pytest.raises(cell.LayoutError, match="no subcircuit lna20$"):
        cell.build(text)


def test_missing_port_is_refused():
    text = netlist_text().replace(".subckt lna20 rfin rfout vcc gnd", ".subckt lna20 rfin rfout vdd gnd")
    with pytest.raises(cell.LayoutError, match="lna20 has no port vcc"):
        cell.build(text)


@pytest.mark.parametrize("old, new, message", [
    ("nr_r=1", "nr_r=x", "invalid literal"),
    ("d={d}u", "d={off_grid}u", "multiple of 10 nm"),
    ("s=2.1u d={d}u", "d={d}u", "no s"),
])
def test_unusable_spiral_is_refused(old, new, message):
    d = drawn_d(netlist_text(), "xl2")
    # 5 nm off the drawing grid
    off_grid = f"{float(d) + 0.005:.3f}"
    text = with_line(netlist_text(), "xl2", old.format(d=d), new.format(d=d, off_grid=off_grid))
    with pytest.raises(cell.LayoutError, match=f"xl2: .*{message}"):
        cell.build(text)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(cell.LayoutError, match="No such file"):
        cell.write(str(tmp_path / "none.spice"), str(tmp_path))


# the channel

def test_overlapping_spans_take_separate_rows_and_gnd_the_top_one():
    spans = {"a": (0, 100000), "b": (50000, 150000), "c": (104000, 200000), GROUND: (0, 200000)}
    widths = {"a": 2000, "b": 4000, "c": 2000, GROUND: 10000}
    segments, top = cell.assign_tracks(spans, widths, 0)
    assert segments["a"].bottom == segments["c"].bottom
    assert segments["b"].bottom > segments["a"].top
    assert segments[GROUND].bottom > segments["b"].top
    assert top == segments[GROUND].top + cell.TRACK_GAP


def test_spans_just_closer_than_the_segment_gap_take_separate_rows():
    spans = {"a": (0, 100000), "c": (100000 + cell.SEGMENT_GAP - 5, 200000)}
    segments, _ = cell.assign_tracks(spans, {"a": 2000, "c": 2000}, 0)
    assert segments["a"].bottom != segments["c"].bottom
    spans = {"a": (0, 100000), "c": (100000 + cell.SEGMENT_GAP, 200000)}
    segments, _ = cell.assign_tracks(spans, {"a": 2000, "c": 2000}, 0)
    assert segments["a"].bottom == segments["c"].bottom



@pytest.mark.parametrize("first", ["rf", "bias"])
def test_nets_named_first_take_the_lowest_row_whichever_starts_first(first):
    # the bias span starts first and would take the lowest row by left edge alone
    spans = {"bias": (0, 100000), "rf": (90000, 200000)}
    widths = {"bias": 2000, "rf": 4000}
    segments, _ = cell.assign_tracks(spans, widths, 0, {first})
    other = "bias" if first == "rf" else "rf"
    assert segments[first].bottom < segments[other].bottom


def test_a_net_not_named_first_fills_a_gap_between_first_ones():
    spans = {"a": (0, 100000), "b": (200000, 300000), "gap": (100000 + cell.SEGMENT_GAP, 200000 - cell.SEGMENT_GAP),
             "over": (100000, 200000 - cell.SEGMENT_GAP)}
    widths = dict.fromkeys(spans, 2000)
    segments, _ = cell.assign_tracks(spans, widths, 0, {"a", "b"})
    assert segments["gap"].bottom == segments["a"].bottom == segments["b"].bottom
    assert segments["over"].bottom > segments["a"].bottom


def test_the_first_stage_feed_leaves_the_spiral_tracks_in_their_rows(monkeypatch):
    seen = []
    real = cell.assign_tracks

    def recording(spans, widths, base, first=()):
        segments, top = real(spans, widths, base, first)
        seen.append(segments)
        return segments, top

    monkeypatch.setattr(cell, "assign_tracks", recording)
    text = netlist_text()
    cell.build(text)
    without = re.sub(r"^xrs1 .*\n|^xcs1 .*\n", "", with_line(text, "xrl1", "vc1 ld1", "vcc ld1"), flags=re.M)
    cell.build(without)
    fed, plain = seen
    assert "vc1" in fed and "vc1" not in plain
    for net in ("in", "b1", "e1", "e3", "ld1", "c2", "vc2", "c4", "o1", "rfin", "rfout"):
        assert fed[net].bottom == plain[net].bottom, net

# straps from the spiral ports

def stub_at(net, middle, width=1000, bottom=-3000):
    return cell.Stub(net, middle - width // 2, middle + width // 2, bottom)


@pytest.mark.parametrize("left, right, far", [(100000, 130000, 130000), (60000, 110000, 60000)])
def test_a_signal_strap_runs_to_the_farthest_stub(left, right, far):
    track = cell.Segment("b1", 50000, 150000, 4000, bottom=10000)
    stubs = [stub_at("b1", left), stub_at("b1", right)]
    pieces = cell.strap_pieces("b1", 90000, 70000, 8000, track, stubs)
    assert [piece.layer for piece in pieces] == ["topmetal2", "metal3", "metal2"]
    assert (pieces[0].length, pieces[0].width) == (70000, 8000)
    assert (pieces[1].length, pieces[1].width) == (abs(far - 90000), 4000)
    assert (pieces[2].length, pieces[2].width) == (12000 + 3000, 1000)


def test_a_stub_wider_than_the_metal2_limit_is_taken_at_the_limit():
    track = cell.Segment("e1", 0, 100000, 4000)
    pieces = cell.strap_pieces("e1", 0, 50000, 10000, track, [stub_at("e1", 60000, width=30000)])
    assert pieces[-1].width == cell.STUB_MAX


def test_a_ground_return_ends_at_the_gnd_track():
    track = cell.Segment(GROUND, 0, 900000, cell.WIDTH_GROUND, bottom=40000)
    pieces = cell.strap_pieces(GROUND, 300000, 20000, 10000, track, [stub_at(GROUND, 800000)])
    assert [(piece.layer, piece.length, piece.width) for piece in pieces] == [("topmetal2", 20000, 10000)]


def test_a_strap_that_reaches_no_device_is_refused():
    with pytest.raises(cell.LayoutError, match="strap of c4 reaches no device"):
        cell.strap_pieces("c4", 0, 50000, 10000, cell.Segment("c4", 0, 1000, 4000), [])


def test_every_spiral_port_has_its_strap(drawn):
    text, _, sites = drawn
    lines = {instance.name: instance for instance in cell.read_netlist(text)["lna20"][1]}
    for site in sites:
        assert [(strap.port, strap.net) for strap in site.straps] == list(zip(("la", "lb"), lines[site.name].nets[:2]))
        for strap in site.straps:
            assert strap.pieces[0].layer == "topmetal2"
            assert strap.pieces[0].width == site.geometry.w
            assert all(piece.length > 0 and piece.width > 0 for piece in strap.pieces)


def test_the_drop_is_drawn_from_the_ind_edge_to_its_track(drawn):
    # the drop jogs by LEAD_SHIFT below the lead, so its straight part is that much narrower than w
    _, layout, sites = drawn
    metal = kdb.Region(layout.cell("lna20_core").begin_shapes_rec(gen.layer(layout, "topmetal2"))).merged()
    for site in sites:
        for strap, lead in zip(site.straps, gen.port_boxes(site.geometry)):
            edge = site.y - site.geometry.ind_half
            left, right = lead.left + site.x, lead.right + site.x
            if strap.port == "la":
                right -= cell.LEAD_SHIFT
            else:
                left += cell.LEAD_SHIFT
            drop = kdb.Region(kdb.Box(left, edge - strap.pieces[0].length, right, edge))
            assert (drop - metal).is_empty(), f"{site.name} {strap.port}"
            longer = kdb.Region(kdb.Box(left, edge - strap.pieces[0].length - cell.WIDTH_GROUND, right, edge))
            assert not (longer - metal).is_empty()


def test_the_strap_table_is_what_the_composer_reads(written):
    from layout import compose
    folder, _, sites = written
    straps = compose.read_straps(str(folder / "lna20_straps.txt"))
    assert sorted(straps) == sorted((site.name, port) for site in sites for port in ("la", "lb"))
    for site in sites:
        for strap in site.straps:
            net, inductance = straps[(site.name, strap.port)]
            assert net == strap.net
            assert inductance > 0
