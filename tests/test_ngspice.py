import re
import shutil
import tomllib
from pathlib import Path

import pytest

from sieve_sizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "lna20.limits.toml"
OP_BENCH = ROOT / "benches" / "op.sp"
LNA_DEVICES = ["hbt", "res", "cap"]

pytestmark = pytest.mark.usefixtures("ngspice_on_path")


def corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


def corner(name):
    return next(item for item in corners() if item["name"] == name)


def lines(text):
    return text.splitlines()


@pytest.fixture
def empty_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* no cells\n")
    return path


def run_case(tmp_path, deck, netlist, devices=(), expected=None, steps=ngspice.STEP_LIMIT, corner_name="tt"):
    text = ngspice.compose(ngspice.header(corner(corner_name), devices, [], ROOT), netlist, deck, steps=steps)
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    return ngspice.run_deck(text, folder, devices, expected=expected)


# header


@pytest.mark.parametrize("table", corners(), ids=lambda table: table["name"])
def test_header_of_each_corner(table):
    text = ngspice.header(table, LNA_DEVICES, ["models/spiral.lib"], ROOT, bench="op")
    models = ngspice.models_folder()
    hbt, res, cap = (table.get(family, "typ") for family in ("hbt", "res", "cap"))
    assert lines(text) == [
        f"* op at {table['name']}: hbt {hbt}, res {res}, cap {cap}, {ngspice.number(table['vdd'])} V, "
        f"{ngspice.number(table['temp'])} C",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {ngspice.number(table['temp'])}",
        f".param vdd={ngspice.number(table['vdd'])}",
        f".param rsh_tm2={ngspice.number(table['params']['rsh_tm2'])}",
        f".param rsh_tm1={ngspice.number(table['params']['rsh_tm1'])}",
        f'.include "{ROOT / "models" / "spiral.lib"}"',
    ]


def test_header_of_slow_hot_in_full():
    text = ngspice.header(corner("slow_hot"), LNA_DEVICES, ["models/spiral.lib"], ROOT, bench="op")
    assert "hbt_wcs" in text and "res_wcs" in text and "cap_wcs" in text
    assert ".temp 85\n" in text and ".param vdd=2.375\n" in text
    assert ".param rsh_tm2=0.0145\n" in text and ".param rsh_tm1=0.021\n" in text
    assert lines(text)[0] == "* op at slow_hot: hbt wcs, res wcs, cap wcs, 2.375 V, 85 C"


def test_mos_models_only_when_declared():
    without = ngspice.header(corner("tt"), LNA_DEVICES, [], ROOT)
    assert "cornerMOSlv" not in without
    assert "psp103" not in ngspice.spiceinit(LNA_DEVICES)

    with_mos = ngspice.header(corner("fast_cold"), LNA_DEVICES + ["mos"], [], ROOT)
    assert f".lib {ngspice.models_folder()}/cornerMOSlv.lib mos_tt" in lines(with_mos)
    assert "mos tt" in lines(with_mos)[0]
    init = ngspice.spiceinit(LNA_DEVICES + ["mos"])
    for model in ("psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi"):
        assert f"osdi {ngspice.osdi_folder() / model}" in lines(init)


def test_devices_not_declared_are_not_loaded():
    text = ngspice.header(corner("tt"), ["res"], [], ROOT)
    assert "cornerRES.lib res_typ" in text
    assert "cornerHBT" not in text and "cornerCAP" not in text


def test_spiceinit_sets_one_thread():
    assert lines(ngspice.spiceinit(LNA_DEVICES))[:3] == [
        "set num_threads=1", "set ng_nomodcheck", f"osdi {ngspice.osdi_folder() / 'r3_cmc.osdi'}"]


def test_condition_overrides_supply_and_temperature_only():
    text = ngspice.header(corner("fast_cold"), LNA_DEVICES, [], ROOT, vdd=2.625, temp=85)
    assert ".temp 85\n" in text and ".param vdd=2.625\n" in text
    assert "hbt_bcs" in text and ".param rsh_tm2=0.0075\n" in text
    assert "-40" not in text


@pytest.mark.parametrize("change, message", [
    ({"hbt": "slow"}, "hbt must be"),
    ({"process": "xx"}, "unknown process"),
])
def test_header_refuses_unknown_sections(change, message):
    with pytest.raises(ValueError, match=message):
        ngspice.header(dict(corner("tt"), **change), LNA_DEVICES, [], ROOT)


def test_header_refuses_unknown_family():
    with pytest.raises(ValueError, match="unknown device family"):
        ngspice.header(corner("tt"), ["hbt", "bjt"], [], ROOT)


def test_compose_drops_title_and_own_includes(tmp_path, empty_netlist):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title of the deck\n.include \"cells.spice\"\n.LIB models.lib tt\n.inc x.spice\nr1 a 0 1k\n"
                    ".end\n")
    text = ngspice.compose("* header\n.temp 27\n", empty_netlist, deck)
    assert lines(text) == ["* header", ".temp 27", f'.include "{empty_netlist}"', ".control",
                           f"stop after {ngspice.STEP_LIMIT}", ".endc", "r1 a 0 1k", ".end"]
    assert "stop after" not in ngspice.compose("* header\n", empty_netlist, deck, steps=None)


# op bench at every corner from an empty HOME


def stand_in(deck_text):
    """lna20 as a chain of rppd with one spiral, through every net that the bench reads."""
    probes = re.findall(r"v\(xdut\.(xcore\.)?(\w+)\)", deck_text, re.IGNORECASE)
    inner = list(dict.fromkeys(name.lower() for core, name in probes if core))
    outer = list(dict.fromkeys(name.lower() for core, name in probes if not core))
    assert not set(inner) & set(outer)
    nets = ["vcc", "spiral_end"] + inner + outer + ["gnd"]
    lines = [f".subckt lna20_core vcc gnd {' '.join(outer)}",
             "xl1 vcc spiral_end gnd inductor2 w=10u s=2.1u d=60u nr_r=1"]
    for index, (first, second) in enumerate(zip(nets[1:], nets[2:])):
        lines.append(f"xr{index} {first} {second} gnd rppd w=1u l=10u")
    lines += [".ends lna20_core", ".subckt lna20 rfin rfout vcc gnd",
              f"xcore vcc gnd {' '.join(outer)} lna20_core", ".ends lna20"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def op_runs(tmp_path_factory):
    if not OP_BENCH.is_file():
        pytest.fail("benches/op.sp is missing")
    netlist = tmp_path_factory.mktemp("netlist") / "lna20.spice"
    netlist.write_text(stand_in(OP_BENCH.read_text()))
    results = {}
    for table in corners():
        folder = tmp_path_factory.mktemp(table["name"])
        text = ngspice.compose(ngspice.header(table, LNA_DEVICES, ["models/spiral.lib"], ROOT, bench="op"),
                               netlist, OP_BENCH)
        results[table["name"]] = ngspice.run_deck(text, folder, LNA_DEVICES, expected=["vce_max_v", "idd_ma"])
    return results


@pytest.mark.parametrize("name", [table["name"] for table in corners()])
def test_op_bench_runs_with_rppd_and_spiral(op_runs, name):
    result = op_runs[name]
    assert result.failure is None, f"{result.failure}, see {result.log}"
    devices = {f"vce_{device}_v" for device in ("q1", "q2", "q3", "q4", "qr", "qp", "qg")}
    assert set(result.figures) == {"vce_max_v", "idd_ma"} | devices
    assert result.figures["idd_ma"] > 0
    assert result.cpu > 0
    home = result.log.parent / "home"
    assert home.is_dir() and not any(home.iterdir())
    assert (result.log.parent / ".spiceinit").read_text() == ngspice.spiceinit(LNA_DEVICES)


def test_op_bench_follows_the_resistor_corner(op_runs):
    # the stand-in is a chain of rppd, so its current is highest with bcs resistors
    current = {name: result.figures["idd_ma"] for name, result in op_runs.items()}
    assert current["hw_rb_cw"] > current["tt"] > current["hw_rw_cb"]


# failures


def test_non_zero_exit(tmp_path, empty_netlist):
    result = run_case(tmp_path, CASES / "run_fail_exit.sp", empty_netlist)
    assert result.failure == "crash (exit 3)"
    assert result.figures == {}


def test_crash_by_signal(tmp_path, empty_netlist):
    (tmp_path / "run").mkdir()
    shutil.copy(CASES / "run_crash.sh", tmp_path / "run" / "run_crash.sh")
    result = run_case(tmp_path, CASES / "run_fail_crash.sp", empty_netlist)
    assert result.failure == "crash (signal 11)"
    assert result.figures == {}


@pytest.mark.parametrize("deck, words", [
    ("run_fail_timestep.sp", "timestep too small"),
    ("run_fail_operating.sp", "stepping failed"),
    ("run_fail_singular.sp", "singular matrix"),
])
def test_no_convergence(tmp_path, empty_netlist, deck, words):
    result = run_case(tmp_path, CASES / deck, empty_netlist, expected=["value"])
    assert result.failure.startswith("no convergence: ")
    assert words in result.failure.lower()
    assert result.figures == {}


@pytest.mark.parametrize("deck, words", [
    ("run_fail_subckt.sp", "unknown subckt"),
    ("run_fail_modelname.sp", "no_such_model"),
    ("run_fail_vector.sp", "vector nowhere is not available"),
    ("run_fail_parameter.sp", "undefined parameter"),
    ("run_fail_measure.sp", "measure"),
])
def test_ngspice_error(tmp_path, empty_netlist, deck, words):
    result = run_case(tmp_path, CASES / deck, empty_netlist)
    assert result.failure.startswith("ngspice error: ")
    assert words in result.failure.lower()
    assert result.figures == {}


def test_modelname_and_osdi_messages_are_errors():
    assert ngspice.classify("could not find a valid modelname\n", 0).startswith("ngspice error")
    assert ngspice.classify("Unable to find definition of model x1:res_rppd\n", 0).startswith("ngspice error")
    assert ngspice.classify("Warning from checkvalid: no such vector v(x)\n", 0).startswith("ngspice error")
    assert ngspice.classify("doAnalyses: iteration limit reached\n", 0).startswith("no convergence")
    assert ngspice.classify("ac simulation(s) aborted\n", 0).startswith("no convergence")


@pytest.mark.parametrize("text, failure", [
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
     "Note: True gmin stepping completed\n", None),
    ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
     "Note: Starting source stepping\nNote: Source stepping completed\n", None),
    ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
     "Warning: source stepping failed\nNote: Transient op finished successfully\n",
     "no convergence: Warning: source stepping failed (first: Warning: Dynamic gmin stepping failed)"),
    ("Warning: Dynamic gmin stepping failed\nvalue = 1\n", "no convergence: Warning: Dynamic gmin stepping failed"),
    ("Note: True gmin stepping completed\nWarning: Dynamic gmin stepping failed\n",
     "no convergence: Warning: Dynamic gmin stepping failed"),
    ("Warning: singular matrix:  check node fb\nNote: Starting dynamic gmin stepping\n"
     "Note: Dynamic gmin stepping completed\nvalue = 1\n", None),
    ("Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node fb\nvalue = 1\n",
     "no convergence: Warning: singular matrix:  check node fb"),
    ("Warning: singular matrix:  check node fb\nvalue = 1\n", "no convergence: Warning: singular matrix:  check node fb"),
])
def test_gmin_stepping_that_a_later_method_completes(text, failure):
    assert ngspice.classify(text, 0) == failure


def test_mos_device_without_its_models(tmp_path, empty_netlist):
    text = ngspice.compose(ngspice.header(corner("tt"), ["mos"], [], ROOT), empty_netlist,
                           CASES / "run_fail_osdi.sp")
    result = ngspice.run_deck(text, tmp_path / "run", ["res"])
    assert result.failure.startswith("ngspice error: ")
    assert ngspice.classify(result.log.read_text(), 0) == result.failure
    assert "unable to find definition of model" in result.log.read_text().lower()


def test_hung_transient_ends_at_the_step_limit(tmp_path, empty_netlist):
    result = run_case(tmp_path, CASES / "run_fail_hung.sp", empty_netlist, steps=20000)
    assert result.failure == "step limit reached"
    assert result.figures == {}


def figures_case(tmp_path, empty_netlist, text, expected=None):
    deck = tmp_path / "figures.sp"
    deck.write_text((CASES / "run_figures.sp").read_text().replace("{text}", text))
    return run_case(tmp_path, deck, empty_netlist, expected=expected)


def test_figures_are_read(tmp_path, empty_netlist):
    result = figures_case(tmp_path, empty_netlist, "gain_db = 20.5", expected=["gain_db"])
    assert result.failure is None
    assert result.figures == {"gain_db": 20.5}


@pytest.mark.parametrize("text, reason", [
    ("other = 1", "missing figure gain_db"),
    ("gain_db = -NAN", "not finite gain_db"),
    ("gain_db = INF", "not finite gain_db"),
    ("gain_db = -inf", "not finite gain_db"),
    ("gain_db = 2x.5", "garbled figure line: gain_db = 2x.5"),
    ("gain_db = ", "garbled figure line: gain_db ="),
    ("gain_db = 20.5 dB", "garbled figure line: gain_db = 20.5 dB"),
])
def test_figure_failures(tmp_path, empty_netlist, text, reason):
    result = figures_case(tmp_path, empty_netlist, text, expected=["gain_db"])
    assert result.failure == reason
    assert result.figures == {}


def test_figure_printed_twice(tmp_path, empty_netlist):
    result = figures_case(tmp_path, empty_netlist, "gain_db = 20.5\necho gain_db = 20.4",
                          expected=["gain_db"])
    assert result.failure == "figure gain_db printed twice (20.5 and 20.4)"
    reversed_order = figures_case(tmp_path, empty_netlist, "gain_db = 20.4\necho gain_db = 20.5",
                                  expected=["gain_db"])
    assert reversed_order.failure == "figure gain_db printed twice (20.4 and 20.5)"
    same = figures_case(tmp_path, empty_netlist, "gain_db = 20.5\necho gain_db = 20.5", expected=["gain_db"])
    assert same.failure is None and same.figures == {"gain_db": 20.5}


def test_parse_figures():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "xmax                =  9.998452e-01 at=  2.528000e-04\n"
            "Total analysis time (seconds) = 0.0002\n"
            "idd_ma = 5.1\n"
            "  vce_max_v = 1.3e+00\n")
    assert ngspice.parse_figures(text, ["idd_ma"]) == {"xmax": 0.9998452, "idd_ma": 5.1, "vce_max_v": 1.3}
    with pytest.raises(ngspice.FigureError, match="missing figure nf_db"):
        ngspice.parse_figures(text, ["nf_db"])
    with pytest.raises(ngspice.FigureError, match="garbled"):
        ngspice.parse_figures("gain = 1.2.3\n")
    with pytest.raises(ngspice.FigureError, match="garbled"):
        ngspice.parse_figures("gain = 1_0\n")


def test_missing_ngspice(tmp_path, empty_netlist, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = run_case(tmp_path, CASES / "run_fail_exit.sp", empty_netlist)
    assert result.failure == "ngspice not found on PATH"
