import ast
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VERIFY = ROOT / "verify"
if str(VERIFY) not in sys.path:
    sys.path.insert(0, str(VERIFY))

import rebench  # noqa: E402

LOSS = 4.0


def corner(temp=27, vdd=2.5):
    return {"name": "tt", "vdd": vdd, "temp": temp, "params": {}}


# independence

def test_imports_nothing_from_the_sizer_or_layout():
    for path in VERIFY.glob("*.py"):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            names = []
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [node.module or ""]
            for name in names:
                assert name.split(".")[0] not in ("sieve_sizer", "layout"), f"{path.name} imports {name}"
    loaded = subprocess.run(
        [sys.executable, "-c", "import sys; sys.path.insert(0, 'verify'); import rebench; "
         "print(sorted(m for m in sys.modules if m.split('.')[0] in ('sieve_sizer', 'layout')))"],
        cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    assert loaded == "[]"


def test_reads_nothing_from_benches():
    for path in VERIFY.iterdir():
        if path.is_file():
            assert "benches" not in path.read_text(), f"{path.name} names the benches folder"


# attenuator of known S-parameters and noise figure

@pytest.mark.parametrize("temp", [27, 85])
def test_attenuator(tmp_path, ngspice_on_path, temp):
    result = rebench.small_signal(CASES / "rebench_attenuator.spice", corner(temp), tmp_path, cell="attenuator")
    assert result["gain"] == pytest.approx(-10 * math.log10(LOSS), abs=1e-6)
    assert result["s11"] < -100 and result["s22"] < -100
    expected = 10 * math.log10(1 + (LOSS - 1) * (temp + 273.15) / 290)
    assert result["nf"] == pytest.approx(expected, abs=0.01)
    # matched ports: K = (1 + |S21 S12|^2) / (2 |S21 S12|), mu = 1 / |S21 S12|
    assert result["k_min"] == pytest.approx((1 + 1 / LOSS ** 2) / (2 / LOSS), rel=1e-6)
    assert result["mu"] == pytest.approx(LOSS, rel=1e-6)
    assert not result["potentially_unstable"]


def test_noise_figure_scales_the_source_to_290_kelvin():
    # a noiseless two-port at 85 C: the noisy run adds only the source, so the figure is 0 dB
    assert rebench.noise_figure([0.0, 0.0], [1e-9, 2e-9], 85) == pytest.approx([0, 0], abs=1e-12)
    # quiet output equal to the source's share at 290 K reads 3.01 dB at any temperature
    source_at_85 = 1.0 * (85 + 273.15) / 290
    figure = rebench.noise_figure([1.0], [math.sqrt(1 + source_at_85)], 85)
    assert figure[0] == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_figure_without_a_source_share_fails():
    with pytest.raises(rebench.RebenchError):
        rebench.noise_figure([1e-9, 1e-9], [2e-9, 1e-9], 27)


# potentially unstable two-port

def test_unstable_two_port_reports_k_below_one(tmp_path, ngspice_on_path):
    result = rebench.small_signal(CASES / "rebench_unstable.spice", corner(), tmp_path, cell="unstable")
    admittance = np.array([[0.02, 0.005], [0.1, 0.02]])
    s = np.linalg.solve(np.eye(2) + 50 * admittance, np.eye(2) - 50 * admittance)
    delta = abs(np.linalg.det(s))
    k = (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + delta ** 2) / (2 * abs(s[0, 1] * s[1, 0]))
    assert k == pytest.approx(0.6) and delta < 1
    assert result["k_min"] == pytest.approx(k, rel=1e-6)
    assert result["delta_max"] == pytest.approx(delta, rel=1e-6)
    assert result["mu"] == pytest.approx(0.6, rel=1e-6)
    assert result["gain"] == pytest.approx(20 * math.log10(abs(s[1, 0])), abs=1e-6)
    assert result["potentially_unstable"]


# compression of a tanh amplifier

def tanh_drop(x):
    """Drop of the fundamental of tanh(x sin) against x, in dB."""
    first = 2 / math.pi * quad(lambda angle: math.tanh(x * math.sin(angle)) * math.sin(angle), 0, math.pi,
                               epsabs=1e-13)[0]
    return 20 * math.log10(first / x)


def tanh_dbm(x):
    # the input port sees half the emf; the limit of the case is 0.1 V
    emf = 2 * x * 0.1
    return 10 * math.log10(emf ** 2 / 8 / 50 / 1e-3)


def tanh_x(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10)) / 2 / 0.1


TANH_P1DB = tanh_dbm(brentq(lambda x: tanh_drop(x) + 1, 0.1, 3, xtol=1e-13))


@pytest.mark.parametrize("reverse", [False, True])
def test_compression_point_between_levels_just_below_and_above(reverse):
    levels = [TANH_P1DB - 0.1, TANH_P1DB + 0.1]
    points = [(level, tanh_drop(tanh_x(level))) for level in levels]
    assert points[0][1] > -1 > points[1][1]
    if reverse:
        points.reverse()
    assert rebench.compression_point(points) == pytest.approx(TANH_P1DB, abs=0.005)


def test_compression_point_undecided():
    assert rebench.compression_point([(-20, -0.5), (-18, -0.9)]) is None
    assert rebench.compression_point([(-16, -1.2), (-15, -1.5)]) is None
    # neighbours just further apart than GAP_DB do not bound it, and those just closer do
    assert rebench.compression_point([(-20, -0.5), (-18.99, -1.1)]) is None
    assert rebench.compression_point([(-20, -0.5), (-19.01, -1.1)]) == pytest.approx(-20 + 0.99 * 5 / 6)
    with pytest.raises(rebench.RebenchError):
        rebench.compression_point([(-20, -0.5), (-19, float("nan"))])


def test_search_on_an_analytic_curve():
    calls = []

    def measure(dbm, hold):
        calls.append(dbm)
        return 20 + (tanh_drop(tanh_x(dbm)) if dbm > rebench.REFERENCE_DBM else 0.0)

    point, reference, points = rebench.p1db_search(measure)
    assert reference == 20
    assert point == pytest.approx(TANH_P1DB, abs=0.03)
    assert len(calls) <= 5


def test_tanh_amplifier_in_ngspice(tmp_path, ngspice_on_path):
    result = rebench.p1db(CASES / "rebench_tanh.spice", corner(), 20.35, "direct", tmp_path, cell="tanh_amp")
    assert result["gain"] == pytest.approx(20.0, abs=0.01)
    assert result["ip1db"] == pytest.approx(TANH_P1DB, abs=0.05)


# collector-emitter voltage from node voltages

@pytest.mark.parametrize("swapped", [False, True])
def test_vce_of_every_npn(tmp_path, ngspice_on_path, swapped):
    text = (CASES / "rebench_npn.spice").read_text()
    if swapped:
        text = text.replace("xgrounded vcc gnd stage\n", "").replace("vtap tap gnd dc 1\n",
                                                                    "vtap tap gnd dc 1\nxgrounded vcc gnd stage\n")
    netlist = tmp_path / "npn.spice"
    netlist.write_text(text)
    devices = rebench.npn_terminals(text, "npn_pair")
    assert sorted(devices) == [("xdut.xgrounded.xdevice.xq", "vcc", "0"),
                               ("xdut.xlifted.xdevice.xq", "vcc", "xdut.tap")]
    result = rebench.operating_point(netlist, corner(vdd=2.625), 2.625, 27, tmp_path / "run", cell="npn_pair")
    assert result["vce"] == pytest.approx(2.625, abs=1e-9)
    assert result["device"] == "xdut.xgrounded.xdevice.xq"
    assert result["devices"] == 2


def test_vce_netlist_faults():
    with pytest.raises(rebench.RebenchError, match="no npn13G2"):
        rebench.npn_terminals((CASES / "rebench_attenuator.spice").read_text(), "attenuator")
    with pytest.raises(rebench.RebenchError, match="not closed"):
        rebench.npn_terminals(".subckt lna20 rfin rfout vcc gnd\nxq c b e gnd npn13G2\n", "lna20")
    with pytest.raises(rebench.RebenchError, match="no subcircuit"):
        rebench.npn_terminals((CASES / "rebench_npn.spice").read_text(), "nocell")


# ngspice output that is missing or garbled

def test_missing_raw_fails(tmp_path):
    with pytest.raises(rebench.RebenchError, match="no output"):
        rebench.read_raw(tmp_path / "none.raw")


def test_garbled_raw_fails(tmp_path, ngspice_on_path):
    rebench.small_signal(CASES / "rebench_attenuator.spice", corner(), tmp_path, cell="attenuator")
    good = (tmp_path / "direct" / "band.raw").read_text()
    assert rebench.read_raw(tmp_path / "direct" / "band.raw")["frequency"].size == rebench.BAND_POINTS
    cases = {
        "truncated": good[:len(good) // 2].rsplit("\n", 2)[0] + "\n",
        "letters": re.sub(r"\t5\.0+e-01", "\t5.0e-0x", good, count=1),
        "header": good.replace("No. Points:", "Points:"),
        "nan": re.sub(r"\t[-0-9.e+]+,", "\tnan,", good, count=1),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(text)
        with pytest.raises(rebench.RebenchError):
            rebench.read_raw(path)
        assert text != good, name


def test_short_sweep_fails():
    band = np.linspace(19.7e9, 21e9, rebench.BAND_POINTS)
    rebench.check_sweep("band.raw", band)
    for short in (band[:-1], band[:5], band[:0]):
        with pytest.raises(rebench.RebenchError, match="points"):
            rebench.check_sweep("band.raw", short)
    wide = np.logspace(7, np.log10(110e9), 405)
    rebench.check_sweep("wide.raw", wide)
    with pytest.raises(rebench.RebenchError):
        rebench.check_sweep("wide.raw", wide[:200])


def test_failed_ngspice_run_fails(tmp_path, ngspice_on_path):
    with pytest.raises(rebench.RebenchError):
        rebench.small_signal(CASES / "rebench_attenuator.spice", corner(), tmp_path, cell="nocell")
    with pytest.raises(rebench.RebenchError, match="exited"):
        rebench.check_log("", 1)
    with pytest.raises(rebench.RebenchError, match="gmin"):
        rebench.check_log("Warning: gmin stepping failed\n", 0)
    rebench.check_log("Warning: gmin stepping failed\nNote: source stepping completed\n", 0)
    with pytest.raises(rebench.RebenchError, match="stop"):
        rebench.check_log("1 : condition met: stop  after 2000000\n", 0)
    with pytest.raises(rebench.RebenchError, match="singular"):
        rebench.check_log("Warning: singular matrix:  check node xdut.xcore.fb\n", 0)
    rebench.check_log("Warning: singular matrix:  check node xdut.xcore.fb\n"
                      "Note: Dynamic gmin stepping completed\n", 0)


# worst-case pick and comparison

SPECS = {"gain": {"name": "gain", "min": 20}, "nf": {"name": "nf", "max": 4}}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_by_the_limit(reverse):
    gain = [("tt", 24.4), ("slow_hot", 20.9)]
    nf = [("tt", 2.4), ("slow_hot", 3.3)]
    if reverse:
        gain.reverse()
        nf.reverse()
    assert rebench.worst(dict(gain), SPECS["gain"]) == (20.9, "slow_hot")
    assert rebench.worst(dict(nf), SPECS["nf"]) == (3.3, "slow_hot")
    with pytest.raises(rebench.RebenchError):
        rebench.worst({"tt": 24.4, "slow_hot": float("nan")}, SPECS["gain"])


def test_compare_just_past_the_tolerance():
    values = {"gain": {"tt": 24.4, "slow_hot": 20.9}}
    inside = {"gain": {"tt": 24.4 - 0.199, "slow_hot": 20.9}}
    outside = {"gain": {"tt": 24.4 - 0.201, "slow_hot": 20.9}}
    worst = {"gain": (20.9, "slow_hot")}
    assert rebench.compare(values, SPECS, worst, inside).misses == []
    assert len(rebench.compare(values, SPECS, worst, outside).misses) == 1


def test_compare_catches_swapped_least_and_greatest():
    values = {"gain": {"tt": 24.4, "slow_hot": 20.9}}
    # an aggregator with least and greatest swapped names the best corner
    misses = rebench.compare(values, SPECS, {"gain": (24.4, "tt")}, values).misses
    assert misses and "worst" in misses[0]
    # a different corner that ties within the tolerance is no miss
    ties = {"gain": {"tt": 20.95, "slow_hot": 20.9}}
    assert rebench.compare(ties, SPECS, {"gain": (20.95, "tt")}, ties).misses == []


def signoff_folder(tmp_path, netlist, text):
    folder = tmp_path / "signoff"
    (folder / "spec").mkdir(parents=True)
    report = {"inputs": {"blocks/lna20/lna20.spice": hashlib.sha256(netlist.read_bytes()).hexdigest()},
              "figures": {"spec.gain.schematic": 20.9},
              "checks": {"spec": {"items": [{"name": "gain/schematic",
                                             "text": "20.9 dB (at least 20) at slow_hot; 9 values from 20.9 to 26.8"}]}}}
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec" / "values.csv").write_text(text)
    return folder


def test_signoff_figures(tmp_path):
    netlist = tmp_path / "lna20.spice"
    netlist.write_text("* netlist\n")
    folder = signoff_folder(tmp_path, netlist, "row,where,value,unit,netlist\n"
                            "gain,slow_hot,20.9,dB,schematic\nvce,tt temp=-40 vdd=2.375,1.28,V,schematic\n")
    worst, values = rebench.signoff_figures(folder, "schematic", netlist)
    assert worst["gain"] == (20.9, "slow_hot")
    assert values["vce"] == {"tt temp=-40 vdd=2.375": 1.28}

    # a report of another netlist is refused
    netlist.write_text("* another netlist\n")
    with pytest.raises(rebench.RebenchError, match="another"):
        rebench.signoff_figures(folder, "schematic", netlist)


def test_signoff_figures_after_extraction(tmp_path):
    # after extraction signoff names the item and figure after the row alone, and labels the values layout
    netlist = tmp_path / "lna20.spice"
    netlist.write_text("* composed netlist\n")
    folder = tmp_path / "signoff"
    (folder / "spec").mkdir(parents=True)
    report = {"inputs": {"build/pex/lna20.spice": hashlib.sha256(netlist.read_bytes()).hexdigest()},
              "figures": {"spec.gain": 5.1, "spec.gain.schematic": 20.9},
              "checks": {"spec": {"items": [
                  {"name": "gain", "text": "5.1 dB (at least 20) at slow_hot; 9 values from 5.1 to 11.7"},
                  {"name": "gain/schematic", "text": "20.9 dB (at least 20) at fast_cold; 9 values from 20.9 to 26.8"}]}}}
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                "gain,slow_hot,5.1,dB,layout\ngain,slow_hot,20.9,dB,schematic\n")
    worst, values = rebench.signoff_figures(folder, "layout", netlist)
    assert worst["gain"] == (5.1, "slow_hot")
    assert values["gain"] == {"slow_hot": 5.1}
    worst, values = rebench.signoff_figures(folder, "schematic", netlist)
    assert worst["gain"] == (20.9, "fast_cold")
    assert values["gain"] == {"slow_hot": 20.9}

    report["checks"]["spec"]["items"][0]["text"] = "5.1 dB (at least 20)"
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(rebench.RebenchError, match="item gain names no corner"):
        rebench.signoff_figures(folder, "layout", netlist)


def test_signoff_figures_missing_or_garbled(tmp_path):
    netlist = tmp_path / "lna20.spice"
    netlist.write_text("* netlist\n")
    with pytest.raises(rebench.RebenchError, match="missing"):
        rebench.signoff_figures(tmp_path / "nothing", "schematic", netlist)
    folder = signoff_folder(tmp_path, netlist, "row,where,value,unit,netlist\ngain,slow_hot,twenty,dB,schematic\n")
    with pytest.raises(rebench.RebenchError, match="garbled"):
        rebench.signoff_figures(folder, "schematic", netlist)


def test_limits_give_every_row_a_direction(tmp_path):
    corners, specs, conditions = rebench.load_limits(ROOT / "signoff" / "lna20.limits.toml")
    assert len(corners) == 9 and len(conditions) == 9
    text = (ROOT / "signoff" / "lna20.limits.toml").read_text().replace('figure = "sp.mu_min"\nmin = 1',
                                                                        'figure = "sp.mu_min"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(rebench.RebenchError, match="mu"):
        rebench.load_limits(path)


# supply feeds

def test_feed_lines_follow_the_table():
    for feed, (ohms, henries) in rebench.FEEDS.items():
        lines = rebench.feed_lines(feed, "vcc", "f_vcc", "f_lead").splitlines()
        if feed == "direct":
            assert lines == ["vf_lead vcc f_vcc dc 0"]
        else:
            resistor, inductor = (line.split() for line in lines)
            assert resistor[:3] == ["rf_lead", "vcc", "f_lead"] and float(resistor[3]) == ohms
            assert resistor[4:] == ["noisy=0"]
            assert inductor[:3] == ["lf_lead", "f_lead", "f_vcc"] and float(inductor[3]) == henries
    # the inner leads scale 0.5 ohm at 250 pH
    for ohms, henries in rebench.FEEDS.values():
        assert ohms == pytest.approx(0.5 * henries / 250e-12, abs=1e-15)
    picohenries = [henries * 1e12 for ohms, henries in rebench.FEEDS.values()]
    assert sorted(picohenries) == pytest.approx([0, 10, 12.5, 15, 20, 25, 250])
    assert sorted(rebench.FEEDS[feed][1] * 1e12 for feed in rebench.P1DB_FEEDS) == pytest.approx([0, 20, 250])
    with pytest.raises(rebench.RebenchError, match="no supply feed"):
        rebench.feed_lines("lead", "supply", "vcc", "lead")
    with pytest.raises(rebench.RebenchError, match="no supply feed"):
        rebench.small_signal_feed(CASES / "rebench_attenuator.spice", corner(), "lead", Path("unused"),
                                  cell="attenuator")


# worst feed and least level, each in both orders

ROW_KEYS = {"gain": "gain", "mu": "mu_min", "k_min": "k_min", "s11": "s11", "s22": "s22", "nf": "nf",
            "delta_max": "delta_max"}
LEAST = ("gain", "mu", "k_min")

# the worst of each row falls on a different feed, several of them inner leads
FEED_FIGURES = {
    "direct": {"gain": 21.5, "nf": 2.90, "s11": -18.0, "s22": -14.0, "mu_min": 1.20, "k_min": 2.9, "delta_max": 0.61},
    "lead_10p": {"gain": 21.4, "nf": 3.00, "s11": -17.5, "s22": -13.0, "mu_min": 1.15, "k_min": 2.4, "delta_max": 0.52},
    "lead_12p5": {"gain": 21.2, "nf": 3.05, "s11": -17.0, "s22": -12.0, "mu_min": 1.10, "k_min": 1.7,
                  "delta_max": 0.55},
    "lead_15p": {"gain": 20.5, "nf": 3.10, "s11": -16.0, "s22": -10.5, "mu_min": 1.01, "k_min": 2.2, "delta_max": 0.50},
    "lead_20p": {"gain": 20.8, "nf": 3.20, "s11": -16.5, "s22": -9.0, "mu_min": 1.05, "k_min": 2.0, "delta_max": 0.53},
    "lead_25p": {"gain": 21.0, "nf": 3.15, "s11": -17.2, "s22": -11.0, "mu_min": 1.08, "k_min": 2.1, "delta_max": 0.58},
    "lead_250p": {"gain": 21.3, "nf": 2.95, "s11": -15.0, "s22": -14.5, "mu_min": 1.25, "k_min": 3.0,
                  "delta_max": 0.51},
}
WORST_FEED = {"gain": "lead_15p", "mu": "lead_15p", "k_min": "lead_12p5", "s11": "lead_250p", "s22": "lead_20p",
              "nf": "lead_20p", "delta_max": "direct"}


def feed_table(reverse=False, unstable=()):
    feeds = list(FEED_FIGURES)
    if reverse:
        feeds.reverse()
    return {feed: {**FEED_FIGURES[feed], "potentially_unstable": feed in unstable} for feed in feeds}


@pytest.mark.parametrize("reverse", [False, True])
def test_combine_takes_the_worst_feed(reverse):
    result = rebench.combine(feed_table(reverse))
    for row, key in ROW_KEYS.items():
        values = [figures[key] for figures in FEED_FIGURES.values()]
        assert len(set(values)) == len(values), row
        assert result[row] == FEED_FIGURES[WORST_FEED[row]][key], row
    assert not result["potentially_unstable"]
    assert rebench.combine(feed_table(reverse, unstable=("lead_12p5",)))["potentially_unstable"]
    assert list(result["by_feed"]) == list(feed_table(reverse))


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("row", list(ROW_KEYS))
def test_combine_just_past_the_worst_feed(row, reverse):
    key = ROW_KEYS[row]
    worst = FEED_FIGURES[WORST_FEED[row]][key]
    worse = -1e-9 if row in LEAST else 1e-9
    other = "lead_25p" if WORST_FEED[row] != "lead_25p" else "lead_10p"
    for step, picked in ((worse, worst + worse), (-worse, worst)):
        figures = feed_table(reverse)
        figures[other][key] = worst + step
        assert rebench.combine(figures)[row] == picked, (row, step)


@pytest.mark.parametrize("reverse", [False, True])
def test_combine_of_a_missing_or_garbled_figure_fails(reverse):
    for feed in FEED_FIGURES:
        figures = feed_table(reverse)
        del figures[feed]
        with pytest.raises(rebench.RebenchError, match="were run"):
            rebench.combine(figures)
    with pytest.raises(rebench.RebenchError, match="were run"):
        rebench.combine({**feed_table(reverse), "lead_30p": FEED_FIGURES["lead_25p"]})
    # a nan first or last in the table fails, wherever min and max would have put it
    for feed in ("direct", "lead_250p"):
        for key in ROW_KEYS.values():
            for bad in (float("nan"), None, "3.1"):
                figures = feed_table(reverse)
                figures[feed][key] = bad
                with pytest.raises(rebench.RebenchError, match=key):
                    rebench.combine(figures)
            figures = feed_table(reverse)
            del figures[feed][key]
            with pytest.raises(rebench.RebenchError, match=key):
                rebench.combine(figures)


IP1DB_SEARCHES = {
    ("tt", 19.7, "direct"): -17.1, ("tt", 19.7, "lead_20p"): -17.6, ("tt", 19.7, "lead_250p"): -17.4,
    ("tt", 20.35, "direct"): -17.3, ("tt", 20.35, "lead_20p"): -18.2, ("tt", 20.35, "lead_250p"): -17.9,
    ("tt", 21.0, "direct"): -17.2, ("tt", 21.0, "lead_20p"): -18.201, ("tt", 21.0, "lead_250p"): -17.8,
    ("slow_hot", 19.7, "direct"): -16.9, ("slow_hot", 19.7, "lead_20p"): -16.2, ("slow_hot", 19.7, "lead_250p"): -16.0,
    ("slow_hot", 20.35, "direct"): -16.3, ("slow_hot", 20.35, "lead_20p"): -16.4,
    ("slow_hot", 20.35, "lead_250p"): -16.5,
    ("slow_hot", 21.0, "direct"): -16.7, ("slow_hot", 21.0, "lead_20p"): -16.1, ("slow_hot", 21.0, "lead_250p"): -16.6,
}


def ip1db_searches(reverse=False):
    keys = list(IP1DB_SEARCHES)
    if reverse:
        keys.reverse()
    return {key: {"ip1db": IP1DB_SEARCHES[key]} for key in keys}


@pytest.mark.parametrize("reverse", [False, True])
def test_least_ip1db_over_frequencies_and_feeds(reverse):
    # tt is least behind the 20 pH lead, by 1 mdB at 21 GHz, and slow_hot fed directly
    assert rebench.least_ip1db(ip1db_searches(reverse)) == {"tt": -18.201, "slow_hot": -16.9}
    searches = ip1db_searches(reverse)
    searches[("tt", 20.35, "lead_20p")]["ip1db"] = -18.202
    assert rebench.least_ip1db(searches)["tt"] == -18.202


@pytest.mark.parametrize("reverse", [False, True])
def test_least_ip1db_of_a_missing_or_garbled_search_fails(reverse):
    for key in IP1DB_SEARCHES:
        searches = ip1db_searches(reverse)
        del searches[key]
        with pytest.raises(rebench.RebenchError, match="no 1 dB point"):
            rebench.least_ip1db(searches)
    for key in (list(IP1DB_SEARCHES)[0], list(IP1DB_SEARCHES)[-1]):
        for bad in (float("nan"), None):
            searches = ip1db_searches(reverse)
            searches[key]["ip1db"] = bad
            with pytest.raises(rebench.RebenchError, match="ip1db reads"):
                rebench.least_ip1db(searches)
        searches = ip1db_searches(reverse)
        searches[key] = {}
        with pytest.raises(rebench.RebenchError, match="ip1db reads"):
            rebench.least_ip1db(searches)


# a bypass capacitor that resonates in the band with one of the inner leads

BOLTZMANN = 1.380649e-23
BYPASS_OHMS = 0.25


def supply_impedance(feed, omega, capacitance):
    """Impedance from the cell's vcc to gnd: the feed in parallel with the bypass, or none fed directly."""
    ohms, henries = rebench.FEEDS[feed]
    if feed == "direct":
        return 0
    bypass = BYPASS_OHMS + 1 / (1j * omega * capacitance)
    lead = ohms + 1j * omega * henries
    return lead * bypass / (lead + bypass)


def bypass_attenuator(feed, capacitance, temp):
    """Worst gain, s11, s22 and nf of the rebench_bypass.spice cell over the band, from its nodal equations."""
    kelvin = temp + 273.15
    figures = []
    for frequency in np.linspace(19.7e9, 21e9, rebench.BAND_POINTS):
        supply = supply_impedance(feed, 2 * np.pi * frequency, capacitance)
        # the supply impedance is lumped into the output shunt, and the noise of the bypass resistor,
        # the only noisy part of it, is added below
        shunt_in, series, shunt_out = 1 / 150, 1 / 37.5, 1 / (150 + supply)
        admittance = np.array([[shunt_in + series, -series], [-series, series + shunt_out]])
        s = np.linalg.solve(np.eye(2) + 50 * admittance, np.eye(2) - 50 * admittance)
        impedance = np.linalg.inv(admittance + np.eye(2) / 50)
        quiet = 4 * BOLTZMANN * kelvin * (abs(impedance[1, 0]) ** 2 / 150 + abs(impedance[1, 0] - impedance[1, 1]) ** 2
                                          / 37.5 + abs(impedance[1, 1]) ** 2 * abs(shunt_out) ** 2 * 150)
        if feed != "direct":
            # the bypass resistor's noise voltage reaches vcc through the divider of the lead and the
            # rest of the bypass, and from vcc drives rfout through the output shunt
            omega = 2 * np.pi * frequency
            ohms, henries = rebench.FEEDS[feed]
            lead = ohms + 1j * omega * henries
            capacitor = 1 / (1j * omega * capacitance)
            divider = lead / (lead + capacitor + BYPASS_OHMS)
            quiet += 4 * BOLTZMANN * kelvin * BYPASS_OHMS * abs(divider * impedance[1, 1] * shunt_out) ** 2
        source = 4 * BOLTZMANN * 290 / 50 * abs(impedance[1, 0]) ** 2
        with np.errstate(divide="ignore"):
            figures.append((20 * np.log10(abs(s[1, 0])), 20 * np.log10(abs(s[0, 0])), 20 * np.log10(abs(s[1, 1])),
                            10 * np.log10(1 + quiet / source)))
    figures = np.array(figures)
    return {"gain": figures[:, 0].min(), "s11": figures[:, 1].max(), "s22": figures[:, 2].max(),
            "nf": figures[:, 3].max()}


@pytest.mark.parametrize("capacitance, resonant", [(3.06e-12, "lead_20p"), (4.08e-12, "lead_15p")])
def test_bypass_resonance_with_an_inner_lead(tmp_path, ngspice_on_path, capacitance, resonant):
    bench = {"name": "tt", "vdd": 2.5, "temp": 27, "params": {"c_bypass": capacitance}}
    result = rebench.small_signal(CASES / "rebench_bypass.spice", bench, tmp_path, cell="bypass_attenuator")
    expected = {feed: bypass_attenuator(feed, capacitance, 27) for feed in rebench.FEEDS}

    # each feed against the nodal model
    for feed, figures in result["by_feed"].items():
        assert figures["gain"] == pytest.approx(expected[feed]["gain"], abs=1e-6), feed
        assert figures["nf"] == pytest.approx(expected[feed]["nf"], abs=1e-4), feed
        if feed == "direct":
            assert figures["s11"] < -100 and figures["s22"] < -100
        else:
            assert figures["s11"] == pytest.approx(expected[feed]["s11"], abs=1e-4), feed
            assert figures["s22"] == pytest.approx(expected[feed]["s22"], abs=1e-4), feed
        assert figures["mu_min"] > 1 and not figures["potentially_unstable"]

    # the resonant lead mismatches both ports most, while the least gain and the highest nf are
    # those of the direct feed
    for row in ("s11", "s22"):
        ranked = sorted(expected, key=lambda feed: expected[feed][row])
        assert ranked[-1] == resonant
        assert result[row] == result["by_feed"][resonant][row]
        assert result[row] == max(figures[row] for figures in result["by_feed"].values())
        assert result[row] - result["by_feed"][ranked[-2]][row] > 1
    assert result["gain"] == result["by_feed"]["direct"]["gain"] < min(
        figures["gain"] for feed, figures in result["by_feed"].items() if feed != "direct")
    assert result["nf"] == result["by_feed"]["direct"]["nf"] > max(
        figures["nf"] for feed, figures in result["by_feed"].items() if feed != "direct")
    assert result["mu"] == min(figures["mu_min"] for figures in result["by_feed"].values())

    # each copy hangs from its own lead
    for feed in rebench.FEEDS:
        deck = (tmp_path / feed / "deck.sp").read_text()
        for copy in "frn":
            assert f"x{copy} {copy}_in {copy}_out {copy}_vcc 0 bypass_attenuator" in deck
            assert rebench.feed_lines(feed, "vcc", f"{copy}_vcc", f"{copy}_lead") in deck
            assert deck.count(f"{copy}_vcc") == 2


def test_run_all_takes_each_corner_worst_over_its_feeds(tmp_path, ngspice_on_path):
    values, specs, details = rebench.run_all(CASES / "rebench_bypass.spice", CASES / "rebench_bypass.limits.toml",
                                             tmp_path, rebench.SMALL_SIGNAL_ROWS, workers=2,
                                             cell="bypass_attenuator")
    corners = {"resonant_20p": (3.06e-12, 27, "lead_20p"), "resonant_15p": (4.08e-12, 85, "lead_15p")}
    for name, (capacitance, temp, resonant) in corners.items():
        assert sorted(details["small"][name]["by_feed"]) == sorted(rebench.FEEDS)
        expected = {feed: bypass_attenuator(feed, capacitance, temp) for feed in rebench.FEEDS}
        assert values["s22"][name] == pytest.approx(expected[resonant]["s22"], abs=1e-4)
        assert values["s11"][name] == pytest.approx(expected[resonant]["s11"], abs=1e-4)
        assert values["gain"][name] == pytest.approx(expected["direct"]["gain"], abs=1e-6)
        assert values["nf"][name] == pytest.approx(max(figures["nf"] for figures in expected.values()), abs=1e-4)
        assert values["mu"][name] == min(figures["mu_min"] for figures in details["small"][name]["by_feed"].values())
    # the 20 pH corner mismatches rfout most, and the hotter 15 pH corner has the higher nf
    assert rebench.worst(values["s22"], specs["s22"])[1] == "resonant_20p"
    assert rebench.worst(values["nf"], specs["nf"])[1] == "resonant_15p"


def test_ip1db_behind_each_feed(tmp_path, ngspice_on_path):
    capacitance = 3.06e-12
    bench = {"name": "tt", "vdd": 2.5, "temp": 27, "params": {"c_bypass": capacitance}}
    omega = 2 * np.pi * 20.35e9
    searches = {}
    for feed in rebench.P1DB_FEEDS:
        result = rebench.p1db(CASES / "rebench_bypass_tanh.spice", bench, 20.35, feed, tmp_path / feed,
                              cell="bypass_tanh")
        # the tanh sees the source emf divided between the 50 ohm source and the input termination,
        # which returns through the blocking capacitor and the supply impedance
        termination = 50 + 1 / (1j * omega * 1e-9) + supply_impedance(feed, omega, capacitance)
        shift = 20 * math.log10(abs(2 * termination / (50 + termination)))
        assert result["gain"] == pytest.approx(20 + shift, abs=0.01), feed
        assert result["ip1db"] == pytest.approx(TANH_P1DB - shift, abs=0.05), feed
        searches[("tt", 20.35, feed)] = result
    assert searches[("tt", 20.35, "lead_20p")]["ip1db"] < min(
        searches[("tt", 20.35, feed)]["ip1db"] for feed in ("direct", "lead_250p")) - 1


def test_missing_or_garbled_output_of_one_feed_fails(tmp_path, ngspice_on_path, monkeypatch):
    bench = {"name": "tt", "vdd": 2.5, "temp": 27, "params": {"c_bypass": 4.08e-12}}
    netlist = CASES / "rebench_bypass.spice"
    fill = rebench.fill

    def without_noisy_output(template, values):
        text = fill(template, values)
        if values.get("feed") == rebench.feed_title("lead_15p"):
            assert "write noise_noisy.raw onoise_spectrum\n" in text
            text = text.replace("write noise_noisy.raw onoise_spectrum\n", "")
        return text

    monkeypatch.setattr(rebench, "fill", without_noisy_output)
    with pytest.raises(rebench.RebenchError, match="lead_15p/noise_noisy.raw: ngspice wrote no output"):
        rebench.small_signal(netlist, bench, tmp_path / "missing", cell="bypass_attenuator")
    monkeypatch.setattr(rebench, "fill", fill)

    read_raw = rebench.read_raw

    def garbled(path):
        path = Path(path)
        if path.parent.name == "lead_20p" and path.name == "wide.raw":
            good = path.read_text()
            path.write_text(re.sub(r"\t[-0-9.e+]+,", "\t1.0e-0x,", good, count=1))
            assert path.read_text() != good
        return read_raw(path)

    monkeypatch.setattr(rebench, "read_raw", garbled)
    with pytest.raises(rebench.RebenchError, match="lead_20p/wide.raw: '1.0e-0x,.*' is not a number"):
        rebench.small_signal(netlist, bench, tmp_path / "garbled", cell="bypass_attenuator")


def sine(amplitudes, frequency=20e9):
    """A sine whose amplitude steps once per window of the settling check, sampled as ngspice might."""
    period = 1 / frequency
    time_points = np.linspace(0, 2 * rebench.WINDOW_PERIODS * period, 2 * rebench.WINDOW_PERIODS * 40 + 1)
    amplitude = np.where(time_points < rebench.WINDOW_PERIODS * period, amplitudes[0], amplitudes[1])
    return time_points, amplitude * np.sin(2 * np.pi * frequency * time_points)


@pytest.mark.parametrize("drift, settled", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_settling_limit(drift, settled):
    time_points, wave = sine([0.5, 0.5 * 10 ** (drift / 20)])
    if settled:
        # 0.5 V amplitude into 50 ohm from -10 dBm available is 20 * log10(25) dB of gain
        gain = rebench.settled_gain(time_points, wave, 20e9, 0.0, -10)
        assert gain == pytest.approx(10 * math.log10(0.5 ** 2 / 100 / 1e-4) + drift, abs=1e-4)
    else:
        with pytest.raises(rebench.RebenchError, match="not settled"):
            rebench.settled_gain(time_points, wave, 20e9, 0.0, -10)


def test_fourier_window_outside_the_run_fails():
    time_points, wave = sine([0.5, 0.5])
    with pytest.raises(rebench.RebenchError, match="cover"):
        rebench.settled_gain(time_points[:-100], wave[:-100], 20e9, 0.0, -10)


def test_report_lists_a_miss_with_both_numbers(tmp_path):
    values = {"gain": {"tt": 24.4, "slow_hot": 20.9}}
    theirs = {"gain": {"tt": 24.1, "slow_hot": 20.9}}
    comparison = rebench.compare(values, SPECS, {"gain": (20.9, "slow_hot")}, theirs)
    path = tmp_path / "report.rst"
    rebench.write_report(path, {"schematic": comparison}, "make rebench", "0123456789ab", 10.0, 8.0, 2)
    text = path.read_text()
    assert text.startswith(".. generated by make rebench at commit 0123456789ab")
    assert "gain at tt: signoff 24.1000, rebench 24.4000" in text
    assert re.search(r"gain\s+tt\s+24\.100\s+24\.400\s+\+0\.3000\s+no", text)
