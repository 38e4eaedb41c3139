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
    good = (tmp_path / "band.raw").read_text()
    assert rebench.read_raw(tmp_path / "band.raw")["frequency"].size == rebench.BAND_POINTS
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


# worse feed and least level, each in both orders

def feed_figures(gain, nf, mu):
    return {"gain": gain, "s11": -20 + gain / 100, "s22": -15 - gain / 100, "nf": nf, "mu_min": mu,
            "k_min": mu * 2, "delta_max": 0.5 + gain / 100, "potentially_unstable": False}


@pytest.mark.parametrize("reverse", [False, True])
def test_combine_takes_the_worse_feed(reverse):
    worse = feed_figures(20.5, 3.1, 1.01)
    better = feed_figures(21.5, 2.9, 1.2)
    figures = {"direct": worse, "lead": better} if not reverse else {"direct": better, "lead": worse}
    result = rebench.combine(figures)
    assert (result["gain"], result["nf"], result["mu"]) == (20.5, 3.1, 1.01)
    assert result["s11"] == -20 + 21.5 / 100 and result["s22"] == -15 - 20.5 / 100
    with pytest.raises(rebench.RebenchError):
        rebench.combine({"direct": worse})


@pytest.mark.parametrize("reverse", [False, True])
def test_least_ip1db_over_frequencies_and_feeds(reverse):
    searches = [(("tt", 19.7, "direct"), -17.1), (("tt", 21.0, "lead"), -17.9), (("tt", 20.35, "direct"), -17.3),
                (("slow_hot", 19.7, "lead"), -16.0), (("slow_hot", 21.0, "direct"), -16.5)]
    if reverse:
        searches.reverse()
    least = rebench.least_ip1db({key: {"ip1db": value} for key, value in searches})
    assert least == {"tt": -17.9, "slow_hot": -16.5}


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
