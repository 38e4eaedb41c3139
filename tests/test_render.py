import tomllib
from pathlib import Path

import pytest

from sieve_sizer import ngspice, render, spiral
from sieve_sizer.spec import SpecError, Variable, load_point, load_spec, parse_expression

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POINT = {"r1_ohm": 5000, "q1_nx": 2, "c1_ff": 300, "l1_ph": 250, "l1_w": 10}
IDEAL = {
    "R": "r9 c gnd 1k",
    "C": "c9 c gnd 1p",
    "L": "l9 c gnd 1n",
    "V": "v9 c gnd 1",
    "I": "i9 c gnd 1m",
    "E": "e9 c gnd out gnd 2",
    "G": "g9 c gnd out gnd 1m",
    "F": "f9 c gnd vsense 2",
    "H": "h9 c gnd vsense 100",
    "B": "b9 c gnd v=1",
}


@pytest.fixture(scope="module")
def spec():
    return load_spec(CASES / "spec_tiny.toml")


def edit(root, name, old, new):
    path = root / "tests" / "cases" / name
    text = path.read_text()
    assert old in text, f"{old!r} is not in {name}"
    path.write_text(text.replace(old, new, 1))


def tree_spec(root):
    return load_spec(root / "tests" / "cases" / "spec_tiny.toml")


# snapping


def test_snap_to_the_grid():
    variable = Variable("r", 500, 20000, 10)
    assert render.snap(variable, 5004) == 5000
    assert render.snap(variable, 5006) == 5010
    assert render.snap(variable, 20000) == 20000
    assert render.snap(Variable("w", 4, 14, 0.5), 7.3) == 7.5


def test_snap_stays_inside_the_range():
    variable = Variable("x", 0.3, 2.1, 0.25)
    assert render.snap(variable, 0.3) == 0.5
    assert render.snap(variable, 2.1) == 2.0


@pytest.mark.parametrize("value", [499.99, 20000.01, -1.0])
def test_snap_refuses_a_value_outside(value):
    with pytest.raises(ValueError, match="outside"):
        render.snap(Variable("r", 500, 20000, 10), value)


def test_snap_refuses_a_range_without_a_grid_point():
    with pytest.raises(ValueError, match="no point of the 1 grid"):
        render.snap(Variable("x", 0.1, 0.2, 1), 0.15)


def test_rendered_values_are_snapped(spec):
    snapped = render.render(spec, dict(POINT, r1_ohm=5004, l1_w=9.996))
    assert snapped == render.render(spec, POINT)


def test_point_outside_is_refused(spec):
    with pytest.raises(SpecError, match="outside") as caught:
        render.render(spec, dict(POINT, r1_ohm=25000))
    assert caught.value.key == "r1_ohm"


# kit device text


def test_rppd_text():
    assert render.rppd(3029.68, 1) == "w=1u l=11.52u"
    assert render.rppd_resistance(1, 11.52) == pytest.approx(3029.68, abs=0.01)
    assert render.rppd(render.rppd_resistance(4, 20.003), 4) == "w=4u l=20.005u"


def test_rppd_too_short_names_the_variable():
    with pytest.raises(render.Problem, match="below the kit's 0.5 um") as caught:
        render.rppd(render.Value(100, "re1_ohm"), 1)
    assert caught.value.key == "re1_ohm"


def test_rppd_width_below_the_kit():
    with pytest.raises(render.Problem, match="width 0.4 um"):
        render.rppd(1000, 0.4)


def test_cmim_text():
    assert render.cmim(300.5) == "w=14.1u l=14.1u"
    assert render.cmim_capacitance(14.1) == pytest.approx(300.47, abs=0.01)


@pytest.mark.parametrize("ff, side", [(30, 4.419), (34000, 150.5)])
def test_cmim_outside_its_sides_names_the_variable(ff, side):
    with pytest.raises(render.Problem, match=f"side of {side}") as caught:
        render.cmim(render.Value(ff, "c9_ff"))
    assert caught.value.key == "c9_ff"


def test_rppd_just_past_its_shortest_length():
    assert render.rppd(render.rppd_resistance(1, 0.5), 1) == "w=1u l=0.5u"
    with pytest.raises(render.Problem, match="below the kit's 0.5 um"):
        render.rppd(render.rppd_resistance(1, 0.495), 1)


@pytest.mark.parametrize("side", [4.995, 150.005])
def test_cmim_just_past_its_sides(side):
    with pytest.raises(render.Problem, match="outside 5 to 150 um"):
        render.cmim(render.cmim_capacitance(side))


def test_cmim_at_its_largest_side():
    assert render.cmim(render.cmim_capacitance(150)) == "w=74.975u l=74.975u m=4"
    assert render.cmim(render.cmim_capacitance(5)) == "w=5u l=5u"


def test_cmim_of_one_piece_up_to_the_largest_mim_of_one_device():
    assert render.cmim(render.cmim_capacitance(75)) == "w=75u l=75u"
    assert render.cmim(render.cmim_capacitance(75.01)) == "w=53.025u l=53.025u m=2"
    pieces = render.cmim(render.Value(9893, "cdec_ff"))
    side = float(pieces.split()[0][2:-1])
    assert pieces.endswith(" m=2") and side ** 2 <= 5625
    assert 2 * render.cmim_capacitance(side) == pytest.approx(9893, abs=2 * 3 * side * 0.005 + 0.01)


def test_spiral_text(spec):
    names = render.context(spec, POINT)
    coil = names["l1"]
    d = spiral.solve_diameter(250e-12, 10e-6, 2.1e-6, 2)
    assert coil.d_um == pytest.approx(d * 1e6, abs=1e-9)
    assert round(coil.d_um / 0.01) * 0.01 == pytest.approx(coil.d_um, abs=1e-9)
    assert render.spiral(coil) == f"w=10u s=2.1u d={ngspice.number(round(d * 1e6, 3))}u nr_r=2"
    assert render.SpiralValue("l1", 14, 2.1, 71.5, 1, 250).text == "w=14u s=2.1u d=71.5u nr_r=1"


def test_spiral_out_of_reach_names_the_derived(spec):
    with pytest.raises(SpecError, match="out of reach") as caught:
        render.derive(spec, dict(POINT, l1_ph=1e6))
    assert caught.value.key == "l1"
    assert "inductance" in spec.source.lines[caught.value.line - 1]


def test_spiral_of_a_plain_number():
    with pytest.raises(render.Problem, match="takes a derived spiral"):
        render.spiral(render.Value(3, "l1_ph"))


# expressions


def test_expression_values(spec):
    assert render.context(spec, POINT)["load_ohm"] == 500
    assert render.context(spec, dict(POINT, r1_ohm=600))["load_ohm"] == 100


@pytest.mark.parametrize("text, value", [
    ("-(a + b) * 2 ** 3 / 4 - min(a, b)", -7.0),
    ("max(a, b, 1.5) + +a", 3.0),
    ("a / b / 2", 0.25),
    ("2 ** -1", 0.5),
])
def test_evaluator(text, value):
    tree, _ = parse_expression(text)
    assert render.evaluate_expression(tree, {"a": 1.0, "b": 2.0}) == value


def test_evaluator_refuses_a_complex_result():
    tree, _ = parse_expression("(a - b) ** 0.5")
    with pytest.raises(ValueError):
        render.evaluate_expression(tree, {"a": 1.0, "b": 2.0})


def test_division_by_zero_names_the_derived(tree):
    edit(tree, "spec_tiny.toml", "max(100, r1_ohm / 10)", "r1_ohm / (q1_nx - q1_nx)")
    spec = tree_spec(tree)
    with pytest.raises(SpecError, match="cannot be evaluated") as caught:
        render.render(spec, POINT)
    assert caught.value.key == "load_ohm"
    assert "value" in spec.source.lines[caught.value.line - 1]


def test_overflow_names_the_derived(tree):
    edit(tree, "spec_tiny.toml", "max(100, r1_ohm / 10)", "r1_ohm ** r1_ohm")
    with pytest.raises(SpecError, match="cannot be evaluated") as caught:
        render.render(tree_spec(tree), POINT)
    assert caught.value.key == "load_ohm"


# template and netlist checks


def test_undefined_name_is_named_with_its_line(tree):
    edit(tree, "spec_tiny.spice.j2", "{{ cmim(c1_ff) }}", "{{ cmim(c9_ff) }}")
    with pytest.raises(SpecError, match="undefined") as caught:
        render.render(tree_spec(tree), POINT)
    assert caught.value.key == "c9_ff"
    assert caught.value.path.name == "spec_tiny.spice.j2"
    lines = (tree / "tests" / "cases" / "spec_tiny.spice.j2").read_text().splitlines()
    assert "c9_ff" in lines[caught.value.line - 1]


def test_device_out_of_range_names_the_variable(tree):
    edit(tree, "spec_tiny.spice.j2", "{{ rppd(r1_ohm, 1) }}", "{{ rppd(q1_nx, 1) }}")
    with pytest.raises(SpecError, match="below the kit's") as caught:
        render.render(tree_spec(tree), POINT)
    assert caught.value.key == "q1_nx"
    assert caught.value.line == 4


@pytest.mark.parametrize("letter", list(IDEAL))
def test_ideal_element_is_refused(tree, letter):
    edit(tree, "spec_tiny.spice.j2", ".ends tiny", f"{IDEAL[letter]}\n.ends tiny")
    with pytest.raises(SpecError, match=f"ideal element .* \\({letter}\\) is not a kit device"):
        render.render(tree_spec(tree), POINT)


def test_ideal_element_on_a_continued_line_is_refused(tree):
    edit(tree, "spec_tiny.spice.j2", ".ends tiny", "r9 c\n+ gnd 1k\n.ends tiny")
    with pytest.raises(SpecError, match="ideal element r9"):
        render.render(tree_spec(tree), POINT)


@pytest.mark.parametrize("line, words", [
    (".model qx npn", ".model is not allowed"),
    (".include other.spice", ".include is not allowed"),
    (".lib other.lib tt", ".lib is not allowed"),
    ("x9 c gnd my_resistor r=1k", "subcircuit my_resistor is neither"),
])
def test_foreign_lines_are_refused(tree, line, words):
    edit(tree, "spec_tiny.spice.j2", ".ends tiny", f"{line}\n.ends tiny")
    with pytest.raises(SpecError, match=words):
        render.render(tree_spec(tree), POINT)


def test_missing_cell_is_refused(tree):
    edit(tree, "spec_tiny.toml", 'cells = ["tiny"]', 'cells = ["tiny_core", "tiny"]')
    with pytest.raises(SpecError, match="does not define this cell") as caught:
        render.render(tree_spec(tree), POINT)
    assert caught.value.key == "tiny_core"


def test_ports_must_match(tree):
    edit(tree, "spec_tiny.toml", '["in", "out", "vcc", "gnd"]', '["in", "out", "gnd", "vcc"]')
    with pytest.raises(SpecError, match="differ from the specification"):
        render.render(tree_spec(tree), POINT)


def test_inductor2_without_its_library_is_refused(tree):
    edit(tree, "spec_tiny.toml", 'libraries = ["models/spiral.lib"]', "libraries = []")
    spec = tree_spec(tree)
    with pytest.raises(render.TemplateError) as raised:
        render.render(spec, POINT)
    message = str(raised.value)
    assert raised.value.path == tree / "tests" / "cases" / "spec_tiny.spice.j2"
    assert "xl1: rendered line 7: subcircuit inductor2" in message
    assert "neither a kit device nor defined here or by a library of tests/cases/spec_tiny.toml" in message


def test_inductor2_of_another_library_is_taken(tree):
    library = tree / "models" / "other.lib"
    library.write_text("* one cell\n.subckt inductor2 la lb sub w=1u s=1u d=1u nr_r=1\nr1 la lb 1\n.ends\n")
    edit(tree, "spec_tiny.toml", 'libraries = ["models/spiral.lib"]', 'libraries = ["models/other.lib"]')
    assert "xl1 in c gnd inductor2" in render.render(tree_spec(tree), POINT)


def test_rendered_netlist_holds_kit_devices(spec):
    text = render.netlist_text(spec, POINT, "tests/cases/run_tiny_pass.toml")
    assert text.splitlines()[0] == ("* generated by sieve-sizer from tests/cases/spec_tiny.spice.j2 and "
                                    "tests/cases/run_tiny_pass.toml, do not edit")
    cells = [[word for word in line.split() if "=" not in word][-1]
             for _, line in render.statements(text) if line.lower().startswith("x")]
    assert cells == ["rppd", "npn13G2", "cap_cmim", "inductor2", "rppd"]
    assert {"rppd", "npn13g2", "cap_cmim"} <= render.kit_cells()
    assert "xq1 c c gnd gnd npn13G2 Nx=2" in text
    assert "xr1 vcc c gnd rppd " + render.rppd(5000, 1) in text


def test_lna20_start_point_renders():
    spec = load_spec(ROOT / "blocks" / "lna20" / "lna20.toml")
    point = load_point(spec, ROOT / "blocks" / "lna20" / "start.toml")
    text = render.render(spec, point)
    defined = [line.split()[1] for _, line in render.statements(text) if line.lower().startswith(".subckt")]
    assert defined == ["lna20_core", "lna20"]


# devices against ngspice


@pytest.mark.parametrize("ff", [500.0, 9893.0], ids=["one_mim", "two_pieces"])
def test_rppd_and_cmim_against_ngspice(tmp_path, ff):
    corner = next(item for item in tomllib.loads((CASES / "spec_tiny.limits.toml").read_text())["corner"]
                  if item["name"] == "tt")
    ohms, width = 1500.0, 2
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"xr a 0 0 rppd {render.rppd(ohms, width)}\nxc c 0 cap_cmim {render.cmim(ff)}\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* rppd and cmim\n"
                    "ir 0 a dc 1u\n"
                    "vc c 0 dc 0 ac 1\n"
                    ".control\n"
                    "op\n"
                    "let resistance = v(a) / 1u\n"
                    'echo "r_ohm = $&resistance"\n'
                    "ac lin 1 10meg 10meg\n"
                    "let capacitance = abs(imag(i(vc))) / (2 * pi * 10e6) * 1e15\n"
                    'echo "c_ff = $&capacitance"\n'
                    ".endc\n"
                    ".end\n")
    text = ngspice.compose(ngspice.header(corner, ["res", "cap"], [], ROOT), netlist, deck)
    result = ngspice.run_deck(text, tmp_path / "run", ["res", "cap"], expected=["r_ohm", "c_ff"])
    assert result.failure is None, result.log.read_text()
    assert result.figures["r_ohm"] == pytest.approx(ohms, rel=0.01)
    assert result.figures["c_ff"] == pytest.approx(ff, rel=0.01)
