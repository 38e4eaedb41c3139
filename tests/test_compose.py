import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout.compose import ComposeError, bar_inductance, compose  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORE = CASES / "compose_core.spice"
SCHEMATIC = CASES / "compose_schematic.spice"
CORE_CONTINUED = CASES / "compose_core_continued.spice"
SCHEMATIC_CONTINUED = CASES / "compose_schematic_continued.spice"
PORTS = ["la1", "lb1", "la2", "lb2", "la3", "lb3", "gnd"]


def read_subcircuits(text):
    """Subcircuits of a netlist as {name: (ports, body)}, read independently of the composer."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    result = {}
    name = None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            name, ports, body = words[1], words[2:], []
        elif words[0].lower() == ".ends":
            result[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    return result


def raw_body(path, name):
    """Lines between .subckt NAME and .ends exactly as the file holds them."""
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start + 1:end]


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# normal composition

def test_top_holds_the_core_flat_and_the_spirals():
    text = compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals")
    cells = read_subcircuits(text)
    assert sorted(cells) == ["spirals"]

    ports, body = cells["spirals"]
    assert ports == PORTS
    expected = [line for line in raw_body(SCHEMATIC, "spirals") if "inductor2" in line]
    assert len(expected) == 3
    assert body[-3:] == expected


def test_core_elements_on_ports_are_unchanged():
    text = compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals")
    _, body = read_subcircuits(text)["spirals"]
    assert body[:-3] == raw_body(CORE, "spirals_core")
    assert len(body[:-3]) == 9


def test_inner_nets_are_named_as_a_flat_extraction_names_them(tmp_path):
    # xcore/n1 becomes xcore_n1; node 0 is global and keeps its name
    core = variant(tmp_path, CORE, "Cw8 la3 lb3 1.4e-15",
                   "Cw8 la3 lb3 1.4e-15\nRw0 la1 n1 0.5\nX1 n1 gnd 0 cap_cmim l=5u w=5u")
    text = compose(str(core), "spirals_core", str(SCHEMATIC), "spirals")
    _, body = read_subcircuits(text)["spirals"]
    assert "Rw0 la1 xcore_n1 0.5" in body
    assert "X1 xcore_n1 gnd 0 cap_cmim l=5u w=5u" in body


def test_inner_nets_take_the_name_of_the_cores_instance(tmp_path):
    core = variant(tmp_path, CORE, "Cw8 la3 lb3 1.4e-15", "Cw8 la3 lb3 1.4e-15\nRw0 la1 n1 0.5\nCw9 n1 gnd 1f")
    schematic = variant(tmp_path, SCHEMATIC, "XL1 ", "xbody la1 lb1 la2 lb2 la3 lb3 gnd spirals_core\nXL1 ")
    text = compose(str(core), "spirals_core", str(schematic), "spirals")
    _, body = read_subcircuits(text)["spirals"]
    assert "Rw0 la1 xbody_n1 0.5" in body
    assert "Cw9 xbody_n1 gnd 1f" in body
    assert not any(line.startswith("xbody") for line in body)


def test_top_holds_no_other_schematic_device(tmp_path):
    schematic = variant(tmp_path, SCHEMATIC, ".ends spirals", "C1 la1 gnd 1p\n.ends spirals")
    text = compose(str(CORE), "spirals_core", str(schematic), "spirals")
    _, body = read_subcircuits(text)["spirals"]
    assert len(body) == 12
    assert not any(line.startswith("C1") for line in body)


def test_continuation_lines_are_joined():
    text = compose(str(CORE_CONTINUED), "spirals_core", str(SCHEMATIC_CONTINUED), "spirals")
    lines = text.splitlines()
    assert not any(line.startswith("+") for line in lines)
    assert ".subckt spirals " + " ".join(PORTS) in lines
    assert "XL1 la1 lb1 gnd inductor2 w=14u s=2.1u d=70.71u nr_r=1" in lines
    assert "XL3 la3 lb3 gnd inductor2 w=8u s=2.1u d=50.8u nr_r=3" in lines
    assert "Cw0 gnd la1 2.6e-14" in lines


def test_composed_netlist_runs_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    composed = tmp_path / "spirals.spice"
    composed.write_text(compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals"))
    deck = tmp_path / "load.sp"
    deck.write_text(
        "* composed spirals at 20 GHz\n"
        ".param rsh_tm2=0.011 rsh_tm1=0.018\n"
        f".include {ROOT / 'models' / 'spiral.lib'}\n"
        f".include {composed}\n"
        "xdut a1 0 a2 0 a3 0 0 spirals\n"
        "i1 0 a1 dc 0 ac 1\n"
        "r1 a1 0 1g\n"
        ".control\n"
        "set num_threads=1\n"
        "ac lin 1 20e9 20e9\n"
        "let zim = imag(v(a1))\n"
        'echo "zim = $&zim"\n'
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(
        [ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
        env=dict(os.environ, HOME=str(tmp_path)),
    )
    assert result.returncode == 0, result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
    found = re.findall(r"^zim = (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    assert math.isfinite(float(found[0])) and float(found[0]) > 0


# refused inputs

def test_missing_core_netlist(tmp_path):
    with pytest.raises(ComposeError, match="absent.spice"):
        compose(str(tmp_path / "absent.spice"), "spirals_core", str(SCHEMATIC), "spirals")


def test_missing_schematic(tmp_path):
    with pytest.raises(ComposeError, match="absent.spice"):
        compose(str(CORE), "spirals_core", str(tmp_path / "absent.spice"), "spirals")


def test_core_netlist_without_the_named_core():
    with pytest.raises(ComposeError, match="no subcircuit lna20_core"):
        compose(str(CORE), "lna20_core", str(SCHEMATIC), "spirals")


def test_schematic_without_the_named_top():
    with pytest.raises(ComposeError, match="no subcircuit lna20"):
        compose(str(CORE), "spirals_core", str(SCHEMATIC), "lna20")


def test_schematic_without_inductor2(tmp_path):
    text = SCHEMATIC.read_text()
    stripped = "\n".join(line for line in text.splitlines() if "inductor2" not in line)
    schematic = tmp_path / "plain.spice"
    schematic.write_text(stripped.replace(".ends", "R1 la1 lb1 1\n.ends"))
    with pytest.raises(ComposeError, match="holds no inductor2"):
        compose(str(CORE), "spirals_core", str(schematic), "spirals")


@pytest.mark.parametrize("token", ["w=10u", "s=2.1u", "d=62.87u", "nr_r=2"])
def test_inductor2_lacking_a_parameter(tmp_path, token):
    line = "XL2 la2 lb2 gnd inductor2 w=10u s=2.1u d=62.87u nr_r=2"
    schematic = variant(tmp_path, SCHEMATIC, line, line.replace(" " + token, ""))
    key = token.split("=")[0]
    with pytest.raises(ComposeError, match=rf"XL2 lacks {key}$"):
        compose(str(CORE), "spirals_core", str(schematic), "spirals")


@pytest.mark.parametrize("damaged, old, new, match", [
    ("schematic", "XL2 la2 lb2 gnd", "XL2 la2 gnd", "XL2 needs three nodes"),
    ("core", ".ends spirals_core\n", "", "never closed"),
    ("schematic", ".ends spirals\n", "", "never closed"),
    ("core", ".subckt", "Rstray la1 gnd 1k\n.subckt", "line outside any subcircuit: Rstray"),
    ("core", "la3 lb3 gnd", "la3 lb3 gnd vcc", "ports vcc of spirals_core are no nets of spirals"),
])
def test_damaged_input(tmp_path, damaged, old, new, match):
    core, schematic = CORE, SCHEMATIC
    if damaged == "core":
        core = variant(tmp_path, CORE, old, new)
    else:
        schematic = variant(tmp_path, SCHEMATIC, old, new)
    with pytest.raises(ComposeError, match=match):
        compose(str(core), "spirals_core", str(schematic), "spirals")


@pytest.mark.parametrize("old, new, match", [
    ("Cw8 la3 lb3 1.4e-15", "D1 la3 lb3 dantenna", "cannot flatten D1, only R, C and X elements"),
    ("Cw8 la3 lb3 1.4e-15", "Cw8 la3 lb3", "Cw8 needs two nodes and a value"),
    ("Cw8 la3 lb3 1.4e-15", "X1 cap_cmim", "X1 has no nodes"),
    ("Cw8 la3 lb3 1.4e-15", "xl2 la3 lb3 gnd cap_cmim l=5u w=5u", "XL2 is also an element of spirals_core"),
])
def test_core_that_cannot_be_flattened(tmp_path, old, new, match):
    with pytest.raises(ComposeError, match=match):
        compose(str(variant(tmp_path, CORE, old, new)), "spirals_core", str(SCHEMATIC), "spirals")


def test_empty_core(tmp_path):
    core = tmp_path / "empty.spice"
    core.write_text(".subckt spirals_core " + " ".join(PORTS) + "\n.ends spirals_core\n")
    with pytest.raises(ComposeError, match="spirals_core is empty"):
        compose(str(core), "spirals_core", str(SCHEMATIC), "spirals")


def test_continuation_with_nothing_to_continue(tmp_path):
    core = tmp_path / "wrapped.spice"
    core.write_text("+ la1 gnd\n" + CORE.read_text())
    with pytest.raises(ComposeError, match="nothing to continue"):
        compose(str(core), "spirals_core", str(SCHEMATIC), "spirals")


# command line

def run_cli(core, schematic, output):
    return subprocess.run(
        [sys.executable, "-m", "layout.compose", "--core-netlist", str(core), "--core", "spirals_core",
         "--schematic", str(schematic), "--top", "spirals", "-o", str(output)],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_cli_writes_the_composed_netlist(tmp_path):
    output = tmp_path / "pex" / "spirals.spice"
    result = run_cli(CORE, SCHEMATIC, output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals")


def test_cli_exits_1_and_writes_nothing_on_error(tmp_path):
    output = tmp_path / "pex" / "spirals.spice"
    result = run_cli(CORE, tmp_path / "absent.spice", output)
    assert result.returncode == 1
    assert result.stderr.startswith("compose: ")
    assert "absent.spice" in result.stderr
    assert not output.exists()


# strap inductance

STRAPS = CASES / "compose_straps.txt"


def rosa(length_um, width_um, thickness_um):
    """Rosa's formula for a rectangular bar, in pH: 0.2 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l), l in um."""
    size = width_um + thickness_um
    return 0.2 * length_um * (math.log(2 * length_um / size) + 0.5 + 0.2235 * size / length_um)


@pytest.mark.parametrize("length, width, thickness, hand", [
    # 2 l / (w + t) = 100 / 13, ln 2.0402, + 0.5 + 0.0581: 0.2 * 50 * 2.5983 = 25.98 pH
    (50, 10, 3.0, 25.98),
    # 2 l / (w + t) = 200 / 4.49, ln 3.7964, + 0.5 + 0.0100: 0.2 * 100 * 4.3064 = 86.13 pH
    (100, 4, 0.49, 86.13),
])
def test_bar_inductance_against_a_hand_calculation(length, width, thickness, hand):
    assert rosa(length, width, thickness) == pytest.approx(hand, abs=0.01)
    computed = bar_inductance(length * 1e-6, width * 1e-6, thickness * 1e-6) * 1e12
    assert computed == pytest.approx(hand, rel=0.01)


def test_bar_inductance_grows_with_length_and_falls_with_width():
    assert bar_inductance(60e-6, 10e-6, 3e-6) > bar_inductance(50e-6, 10e-6, 3e-6)
    assert bar_inductance(50e-6, 12e-6, 3e-6) < bar_inductance(50e-6, 10e-6, 3e-6)


@pytest.mark.parametrize("length, width, thickness", [(0, 10e-6, 3e-6), (50e-6, -1e-6, 3e-6), (50e-6, 10e-6, 0)])
def test_bar_without_size_is_refused(length, width, thickness):
    with pytest.raises(ComposeError, match="has no inductance"):
        bar_inductance(length, width, thickness)


def strap_values(text):
    found = {}
    for line in text.splitlines():
        if " inductor2 " in line:
            words = line.split()
            params = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (params.get("strap_la"), params.get("strap_lb"))
    return found


def test_straps_are_summed_onto_their_ports():
    text = compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals", str(STRAPS))
    values = strap_values(text)
    first = bar_inductance(50e-6, 10e-6, 3e-6)
    second = first + bar_inductance(100e-6, 4e-6, 0.49e-6)
    assert values["XL1"] == (f"{first * 1e12:.3f}p", f"{second * 1e12:.3f}p")
    assert values["XL3"] == (f"{bar_inductance(12e-6, 2e-6, 0.49e-6) * 1e12:.3f}p",) * 2
    assert read_subcircuits(text)["spirals"][1][:9] == raw_body(CORE, "spirals_core")


def test_without_straps_the_spiral_lines_are_the_schematics():
    values = strap_values(compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals"))
    assert set(values.values()) == {(None, None)}


def impedance_at_1ghz(tmp_path, text, name):
    composed = tmp_path / f"{name}.spice"
    composed.write_text(text)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(
        f"* {name} at 1 GHz\n"
        ".param rsh_tm2=0.011 rsh_tm1=0.018\n"
        f".include {ROOT / 'models' / 'spiral.lib'}\n"
        f".include {composed}\n"
        "xdut a1 0 a2 0 a3 0 0 spirals\n"
        "i1 0 a1 dc 0 ac 1\n"
        ".control\n"
        "set num_threads=1\n"
        "ac lin 1 1e9 1e9\n"
        "let zim = imag(v(a1))\n"
        'echo "zim = $&zim"\n'
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, HOME=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^zim = (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return float(found[0])


def test_strap_inductance_is_in_series_with_the_spiral(tmp_path, ngspice_on_path):
    plain = impedance_at_1ghz(tmp_path, compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals"), "plain")
    strapped = impedance_at_1ghz(
        tmp_path, compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals", str(STRAPS)), "strapped")
    added = 2 * bar_inductance(50e-6, 10e-6, 3e-6) + bar_inductance(100e-6, 4e-6, 0.49e-6)
    assert strapped - plain == pytest.approx(2 * math.pi * 1e9 * added, rel=0.01)


def straps_variant(tmp_path, old, new):
    return variant(tmp_path, STRAPS, old, new)


@pytest.mark.parametrize("old, new, match", [
    ("XL2 la la2 topmetal2 20 10", "XL2 la la2 topmetal2 20", r"line 5: six fields expected, not 5"),
    ("XL2 la la2 topmetal2 20 10", "XL2 la la2 poly 20 10", "no thickness known for layer poly"),
    ("XL2 la la2 topmetal2 20 10", "XL2 la la2 topmetal2 2O 10", "must be numbers"),
    ("XL2 la la2 topmetal2 20 10", "XL2 la la2 topmetal2 -20 10", "must be positive"),
    ("XL2 la la2 topmetal2 20 10", "XL2 la la2 topmetal2 20 nan", "must be positive"),
    ("XL2 la la2 topmetal2 20 10", "XL2 lc la2 topmetal2 20 10", "port lc is neither la nor lb"),
    ("XL1 lb lb1 metal3 100 4", "XL1 lb la1 metal3 100 4", "port lb of xl1 is on lb1, not la1"),
])
def test_garbled_strap_table_is_refused(tmp_path, old, new, match):
    with pytest.raises(ComposeError, match=match):
        compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals", str(straps_variant(tmp_path, old, new)))


@pytest.mark.parametrize("old, new, match", [
    ("XL3 lb lb3 metal2 12 2\n", "", "no strap for port lb of XL3"),
    ("XL2 la la2", "XL2 la lb2", "port la of XL2 is on lb2, the schematic has la2"),
    ("XL3 lb lb3 metal2 12 2\n", "XL3 lb lb3 metal2 12 2\nXL4 la la4 metal2 12 2\n",
     "straps for no spiral of the schematic: la of xl4"),
])
def test_strap_table_that_misses_the_schematic_is_refused(tmp_path, old, new, match):
    with pytest.raises(ComposeError, match=match):
        compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals", str(straps_variant(tmp_path, old, new)))


def test_empty_or_missing_strap_table_is_refused(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("* nothing\n")
    with pytest.raises(ComposeError, match="no strap"):
        compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals", str(empty))
    with pytest.raises(ComposeError, match="absent.txt"):
        compose(str(CORE), "spirals_core", str(SCHEMATIC), "spirals", str(tmp_path / "absent.txt"))
