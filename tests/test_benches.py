import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from sieve_sizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "lna20.limits.toml"

BOLTZMANN = 1.380649e-23
VDD = 2.5
BAND = np.linspace(19.7e9, 21.0e9, 27)
SWEEP = 10e6 * 10 ** (np.arange(203) / 50)
P1DB_FREQUENCIES = (19.7e9, 20.35e9, 21.0e9)
SP_FIGURES = ("gain_min_db", "gain_max_db", "s11_max_db", "s22_max_db", "mu_min")
LEAST_FIGURES = ("gain_min_db", "mu_min", "mu_min_rf")

# supply ends of the sp and noise benches, in the benches' order: ohms and henries of the lead
# from an ideal source to vcc
SUPPLY_LEADS = {
    "direct": (0.0, 0.0),
    "supply": (0.5, 250e-12),
    "lead_10p": (0.02, 10e-12),
    "lead_12p5": (0.025, 12.5e-12),
    "lead_15p": (0.03, 15e-12),
    "lead_20p": (0.04, 20e-12),
    "lead_25p": (0.05, 25e-12),
}
ENDS = tuple(SUPPLY_LEADS)

# the comp and p1db benches run only the direct end and the end behind 250 pH
OUTER_ENDS = ("direct", "supply")


@pytest.fixture(scope="module", autouse=True)
def ngspice_on_path():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def tt():
    return next(corner for corner in tomllib.loads(LIMITS.read_text())["corner"] if corner["name"] == "tt")


def run(tmp_path, bench, cell, params=None, temp=None, devices=(), expected=None):
    header = ngspice.header(tt(), list(devices), [], ROOT, temp=temp, bench=bench)
    header += "".join(f".param {name}={float(value):.12g}\n" for name, value in (params or {}).items())
    text = ngspice.compose(header, CASES / cell, BENCHES / f"{bench}.sp")
    folder = tmp_path / bench
    folder.mkdir(exist_ok=True)
    return ngspice.run_deck(text, folder, list(devices), expected=expected)


def printed(result, name):
    return re.search(rf"(?m)^\s*{name}\s*=", result.log.read_text(errors="replace")) is not None


def assert_near(result, name, hand, tolerance):
    assert result.failure is None, f"{result.failure}; see {result.log}"
    assert abs(result.figures[name] - hand) <= tolerance, f"{name} = {result.figures[name]}, hand value {hand}"


# small-signal hand model of a test cell

class Network:
    """Nodal model of admittances and transconductances, with gnd as reference."""

    def __init__(self):
        self.branches = []
        self.sources = []

    def admittance(self, a, b, value, ohms=None):
        self.branches.append((a, b, value, ohms))
        return self

    def resistor(self, a, b, ohms):
        return self.admittance(a, b, lambda frequency: 1 / ohms + 0j, ohms)

    def capacitor(self, a, b, farads):
        return self.admittance(a, b, lambda frequency: 2j * np.pi * frequency * farads)

    def inductor(self, a, b, henries):
        return self.admittance(a, b, lambda frequency: 1 / (2j * np.pi * frequency * henries))

    def vccs(self, a, b, plus, minus, siemens):
        """Current siemens * v(plus, minus) from a through the source to b, as a SPICE G element."""
        self.sources.append((a, b, plus, minus, siemens))
        return self

    def matrix(self, frequency):
        names = [name for branch in self.branches for name in branch[:2]]
        names += [name for source in self.sources for name in source[:4]]
        nodes = [name for name in dict.fromkeys(names) if name != "gnd"]
        index = {name: number for number, name in enumerate(nodes)}
        y = np.zeros((len(nodes), len(nodes)), complex)

        def stamp(a, b, plus, minus, value):
            for row, row_sign in ((a, 1), (b, -1)):
                for column, column_sign in ((plus, 1), (minus, -1)):
                    if row in index and column in index:
                        y[index[row], index[column]] += row_sign * column_sign * value

        for a, b, value, _ in self.branches:
            stamp(a, b, a, b, value(frequency))
        for a, b, plus, minus, siemens in self.sources:
            stamp(a, b, plus, minus, siemens)
        return index, y

    def s(self, frequency):
        index, y = self.matrix(frequency)
        ports = [index["rfin"], index["rfout"]]
        inner = [number for number in range(len(y)) if number not in ports]
        reduced = y[np.ix_(ports, ports)]
        if inner:
            reduced = reduced - y[np.ix_(ports, inner)] @ np.linalg.solve(y[np.ix_(inner, inner)], y[np.ix_(inner, ports)])
        one = np.eye(2)
        return (one - 50 * reduced) @ np.linalg.inv(one + 50 * reduced)

    def response(self, frequency):
        """Node voltages for 1 V at rfin."""
        index, y = self.matrix(frequency)
        driven = index["rfin"]
        inner = [number for number in range(len(y)) if number != driven]
        voltages = np.linalg.solve(y[np.ix_(inner, inner)], -y[np.ix_(inner, [driven])])[:, 0]
        found = {name: voltages[inner.index(number)] for name, number in index.items() if number != driven}
        return found | {"rfin": 1.0, "gnd": 0.0}

    def noise_figure(self, frequency, temp):
        """From a noiseless 50 ohm source into a noiseless 50 ohm load; every resistor at temp."""
        index, y = self.matrix(frequency)
        source, load = index["rfin"], index["rfout"]
        y[source, source] += 1 / 50
        y[load, load] += 1 / 50
        z = np.linalg.inv(y)
        kelvin = temp + 273.15
        output = 0.0
        for a, b, _, ohms in self.branches:
            if ohms is None:
                continue
            transfer = (z[load, index[a]] if a in index else 0) - (z[load, index[b]] if b in index else 0)
            output += 4 * BOLTZMANN * kelvin / ohms * abs(transfer) ** 2
        gain = abs(z[load, source]) / 50
        return 10 * math.log10(1 + output / gain**2 / (4 * BOLTZMANN * 290 * 50))


def at_end(build, end):
    """The cell as fed directly (vcc is AC ground) or through the end's supply lead."""
    if end == "direct":
        return build("gnd")
    ohms, henries = (SUPPLY_LEADS | P1DB_LEADS)[end]
    network = build("vcc")
    return network.admittance("vcc", "gnd", lambda frequency: 1 / (ohms + 2j * np.pi * frequency * henries))


def db(value):
    return 20 * math.log10(abs(value))


def mu(s):
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    return (1 - abs(s[0, 0]) ** 2) / (abs(s[1, 1] - delta * np.conj(s[0, 0])) + abs(s[0, 1] * s[1, 0]))


def sp_hand(build):
    """Each sp figure at each supply end."""
    hand = {}
    for end in ENDS:
        network = at_end(build, end)
        band = [network.s(frequency) for frequency in BAND]
        gains = [db(s[1, 0]) for s in band]
        mus = [mu(network.s(frequency)) for frequency in SWEEP]
        hand[end] = {
            "gain_min_db": min(gains),
            "gain_max_db": max(gains),
            "s11_max_db": max(db(s[0, 0]) for s in band),
            "s22_max_db": max(db(s[1, 1]) for s in band),
            "mu_min": min(mus),
            "mu_min_rf": min(value for value, frequency in zip(mus, SWEEP) if frequency >= 0.999e9),
        }
    return hand


def noise_hand(build):
    return {end: {"nf_max_db": max(at_end(build, end).noise_figure(frequency, 27) for frequency in BAND)}
            for end in ENDS}


def worst_first(name, hand):
    """The supply ends from the worst value of the figure to the best."""
    return sorted(hand, key=lambda end: hand[end][name], reverse=name not in LEAST_FIGURES)


def worse(name, hand):
    return hand[worst_first(name, hand)[0]][name]


# test cells

def tee(c3):
    def build(vcc):
        network = Network().resistor("rfin", "mid", 20).resistor("mid", "rfout", 40).resistor("mid", "arm", 15)
        network.inductor("arm", "tank", 0.5e-9).capacitor("tank", vcc, c3)
        return network.resistor(vcc, "gnd", 1e3)
    return build


def lossy_pi(values):
    def build(vcc):
        network = Network().resistor("rfin", "gnd", values["pi_ra"]).resistor("rfin", "mid", values["pi_rs"])
        network.inductor("mid", "rfout", values["pi_ls"]).resistor("rfout", "arm", values["pi_rb"])
        network.capacitor("arm", "gnd", values["pi_cb_gnd"]).capacitor("arm", vcc, values["pi_cb_vcc"])
        return network.resistor(vcc, "gnd", 1e3)
    return build


def feedback(vcc):
    network = Network().resistor("rfin", "gnd", 100).resistor("rfin", "rfout", 200).resistor("rfout", "gnd", 100)
    return network.vccs("gnd", "rfout", "rfin", "gnd", 0.05).resistor(vcc, "gnd", 1e3)


def supply_cell(params):
    def build(vcc):
        network = Network().resistor("rfin", "gnd", params["supply_rin_a"]).resistor("rfin", "inb", params["supply_rin_b"])
        network.capacitor("inb", vcc, params["supply_c_in"])
        network.vccs("inj", "gnd", "rfin", "gnd", params["supply_gm"])
        network.resistor("inj", vcc, 30).resistor("inj", "local", 30).capacitor("local", "gnd", 10e-12)
        network.vccs("gnd", "rfout", "inj", vcc, params["supply_k_port"])
        network.vccs("gnd", "rfout", "inj", "local", params["supply_k_local"])
        network.resistor("rfout", "gnd", params["supply_rout_a"]).resistor("rfout", "outb", params["supply_rout_b"])
        network.capacitor("outb", vcc, params["supply_c_out"])
        return network.capacitor(vcc, "gnd", params["supply_c_bypass"])
    return build


def attenuator(loss):
    k = math.sqrt(loss)
    shunt, series = 50 * (k + 1) / (k - 1), 50 * (k * k - 1) / (2 * k)

    def build(vcc):
        network = Network().resistor("rfin", "gnd", shunt).resistor("rfin", "rfout", series)
        return network.resistor("rfout", "gnd", shunt).resistor(vcc, "gnd", 1e3)
    return build


# the supply cell in four sizings, each naming the worst end of the figures it shows; every
# figure is worst at the direct end, behind 250 pH and at an inner lead in one sizing or another.
# A 1 F series capacitor shorts its port resistor to vcc, and a 1e-21 F bypass is none. In
# direct_worse each lead cancels part of the series capacitors' reactance, so every lead matches
# both ports better than the direct end. In lead_worse the 3.1 pF bypass resonates with 20 pH in
# the band and with 10 pH at 28.6 GHz.
SUPPLY_SIZINGS = {
    "direct_worse": (
        {"supply_rin_a": 2000, "supply_rin_b": 50, "supply_c_in": 0.56e-12, "supply_rout_a": 2000,
         "supply_rout_b": 50, "supply_c_out": 0.56e-12, "supply_gm": 0.01, "supply_k_port": 0.01,
         "supply_k_local": 0, "supply_c_bypass": 1e-21},
        {"gain_min_db": "direct", "gain_max_db": "supply", "s11_max_db": "direct", "s22_max_db": "direct",
         "nf_max_db": "direct"},
    ),
    "direct_mu": (
        {"supply_rin_a": 5, "supply_rin_b": 13, "supply_c_in": 1, "supply_rout_a": 87,
         "supply_rout_b": 17, "supply_c_out": 26e-15, "supply_gm": 0.099, "supply_k_port": -0.07,
         "supply_k_local": 0.091, "supply_c_bypass": 1e-21},
        {"gain_min_db": "supply", "mu_min": "direct", "mu_min_rf": "direct", "nf_max_db": "supply"},
    ),
    "supply_worse": (
        {"supply_rin_a": 420, "supply_rin_b": 65, "supply_c_in": 1, "supply_rout_a": 330,
         "supply_rout_b": 14, "supply_c_out": 2.3e-12, "supply_gm": 0.037, "supply_k_port": 0.5,
         "supply_k_local": 0.0014, "supply_c_bypass": 0.24e-12},
        {"gain_min_db": "supply", "gain_max_db": "direct", "s11_max_db": "supply", "s22_max_db": "supply",
         "mu_min": "supply", "mu_min_rf": "supply", "nf_max_db": "supply"},
    ),
    "lead_worse": (
        {"supply_rin_a": 87, "supply_rin_b": 350, "supply_c_in": 1, "supply_rout_a": 47,
         "supply_rout_b": 14, "supply_c_out": 0.3e-12, "supply_gm": 0.0015, "supply_k_port": -0.08,
         "supply_k_local": 0.035, "supply_c_bypass": 3.1e-12},
        {"gain_min_db": "lead_10p", "gain_max_db": "lead_20p", "s11_max_db": "lead_20p", "s22_max_db": "lead_20p",
         "mu_min": "lead_10p", "mu_min_rf": "lead_10p", "nf_max_db": "lead_10p"},
    ),
}

# tolerance of the bench against the hand model, and the least gap from the worst end to the next
TOLERANCES = {"mu_min": 0.01, "mu_min_rf": 0.01, "nf_max_db": 0.01}
GAPS = {"mu_min": 0.2, "mu_min_rf": 0.2, "nf_max_db": 0.2}


def tolerance(name):
    return TOLERANCES.get(name, 0.05)


def gap(name):
    return GAPS.get(name, 0.4)


def end_kind(end):
    return "lead" if end.startswith("lead") else end


# op

OP_DEVICES = {"xq1": ("c1", "e1"), "xq2": ("c2", "c1"), "xq3": ("c3", "e3"), "xq4": ("c4", "c3"),
              "xqr": ("ref", None), "xqp": ("pc", "pe"), "xqg": ("bg", None)}


def vce(volts):
    return {device: volts[c] - (volts[e] if e else 0.0) for device, (c, e) in OP_DEVICES.items()}


# divider ratios (v/vdd); the greatest VCE is the cascode xq2 in one and the bandgap device xqg
# in the other, the two ends of the deck's list
OP_ORDERS = {
    "cascode_greatest": ({"c1": 0.36, "e1": 0.02, "c2": 0.88, "c3": 0.38, "e3": 0.03, "c4": 0.86,
                          "ref": 0.33, "pc": 0.30, "pe": 0.05, "bg": 0.50}, "xq2"),
    "bandgap_greatest": ({"c1": 0.30, "e1": 0.04, "c2": 0.78, "c3": 0.31, "e3": 0.05, "c4": 0.76,
                          "ref": 0.47, "pc": 0.40, "pe": 0.03, "bg": 0.55}, "xqg"),
}


@pytest.mark.parametrize("order", OP_ORDERS)
def test_op_greatest_vce_and_supply_current(tmp_path, order):
    ratios, greatest = OP_ORDERS[order]
    hand = vce({net: VDD * ratio for net, ratio in ratios.items()})
    first, second = sorted(hand.values(), reverse=True)[:2]
    assert max(hand, key=hand.get) == greatest and first - second > 0.05

    each = {device: f"vce_{device[1:]}_v" for device in OP_DEVICES}
    result = run(tmp_path, "op", "bench_op_dividers.spice", {f"ratio_{net}": ratio for net, ratio in ratios.items()},
                 expected=["vce_max_v", "idd_ma", *each.values()])
    assert_near(result, "vce_max_v", first, 1e-3)
    for device, name in each.items():
        assert_near(result, name, hand[device], 1e-3)

    # ten dividers of 10 kOhm across the supply
    assert_near(result, "idd_ma", 10 * VDD / 10e3 * 1e3, 1e-6)


def test_op_reads_collector_and_emitter_nets_of_kit_devices(tmp_path):
    volts = {"c1": 0.9, "e1": 0.1, "c2": 2.1, "c3": 0.95, "e3": 0.12, "c4": 2.3, "ref": 0.86, "pc": 0.5,
             "pe": 0.06, "bg": 1.3}
    hand = vce(volts)
    result = run(tmp_path, "op", "bench_op_npn.spice", {f"v_{net}": value for net, value in volts.items()},
                 devices=["hbt"], expected=["vce_max_v"])
    assert_near(result, "vce_max_v", max(hand.values()), 1e-3)


def test_op_missing_device_net_gives_no_vce(tmp_path):
    result = run(tmp_path, "op", "bench_op_no_bandgap.spice", expected=["vce_max_v"])
    assert result.failure is not None
    assert not printed(result, "vce_max_v") and not printed(result, "vce_q1_v")
    assert "could not be read" in result.log.read_text()


# sp

# tank capacitors of the tee; between them every figure has its worst end at the direct end
# in one and behind 250 pH in another, and its extreme at either edge of the band
TEE_TANKS = {"75f": 75e-15, "96f": 96e-15, "110f": 110e-15, "175f": 175e-15}
TEE_FIGURES = ("gain_min_db", "gain_max_db", "s11_max_db", "s22_max_db", "nf_max_db")


def tee_curves(c3):
    curves = {}
    for end in ENDS:
        network = at_end(tee(c3), end)
        band = [network.s(frequency) for frequency in BAND]
        gains = [db(s[1, 0]) for s in band]
        curves[end] = {"gain_min_db": gains, "gain_max_db": gains, "s11_max_db": [db(s[0, 0]) for s in band],
                       "s22_max_db": [db(s[1, 1]) for s in band],
                       "nf_max_db": [network.noise_figure(frequency, 27) for frequency in BAND]}
    return curves


def tee_worst(c3, name):
    """The worst supply end, the band edge of its extreme, its value, and how far apart the outer ends lie."""
    curves = tee_curves(c3)
    pick = np.argmin if name == "gain_min_db" else np.argmax
    extremes = {end: curves[end][name][pick(curves[end][name])] for end in ENDS}
    end = min(extremes, key=extremes.get) if name == "gain_min_db" else max(extremes, key=extremes.get)
    position = int(pick(curves[end][name]))
    edge = {0: "low", len(BAND) - 1: "high"}.get(position, "inside")
    return end, edge, extremes[end], abs(extremes["direct"] - extremes["supply"])


def test_tee_tanks_cover_both_ends_and_both_edges():
    for name in TEE_FIGURES:
        found = [tee_worst(c3, name) for c3 in TEE_TANKS.values()]
        assert set(OUTER_ENDS) <= {end for end, *_ in found}, name
        assert {"low", "high"} <= {edge for _, edge, *_ in found}, name
        assert min(margin for *_, margin in found) > 0.3, name


@pytest.mark.parametrize("c3", TEE_TANKS.values(), ids=TEE_TANKS.keys())
def test_sp_figures_of_a_tee(tmp_path, c3):
    result = run(tmp_path, "sp", "bench_tee.spice", {"tee_c3": c3}, expected=SP_FIGURES)
    for name in ("gain_min_db", "gain_max_db", "s11_max_db", "s22_max_db"):
        assert_near(result, name, tee_worst(c3, name)[2], 0.05)
    assert_near(result, "mu_min", worse("mu_min", sp_hand(tee(c3))), 0.01)


# the worst end of mu (none where every end agrees) and the sweep point of its least value; a lead
# moves the arm capacitor's series resonance toward 110 GHz, so in the first the 25 pH end is worst
PI_CELLS = {
    "lead_at_110ghz": ({"pi_ra": 100, "pi_rs": 40, "pi_ls": 1e-12, "pi_rb": 20, "pi_cb_gnd": 1e-21,
                        "pi_cb_vcc": 5e-14}, "lead_25p", len(SWEEP) - 1),
    "supply_at_110ghz": ({"pi_ra": 200, "pi_rs": 10, "pi_ls": 0.3e-9, "pi_rb": 150, "pi_cb_gnd": 1e-21,
                          "pi_cb_vcc": 1e-6}, "supply", len(SWEEP) - 1),
    "both_at_10mhz": ({"pi_ra": 200, "pi_rs": 10, "pi_ls": 0.3e-9, "pi_rb": 150, "pi_cb_gnd": 1e-6,
                       "pi_cb_vcc": 1e-21}, None, 0),
}


@pytest.mark.parametrize("name", PI_CELLS)
def test_sp_mu_of_a_lossy_pi(tmp_path, name):
    values, worse_end, position = PI_CELLS[name]
    mus = {end: [mu(at_end(lossy_pi(values), end).s(frequency)) for frequency in SWEEP] for end in ENDS}
    least = {end: min(mus[end]) for end in ENDS}
    if worse_end:
        assert min(least, key=least.get) == worse_end
        assert abs(least["direct"] - least["supply"]) > 0.05
    else:
        assert max(least.values()) - min(least.values()) < 1e-6
    end = worse_end or "direct"
    assert int(np.argmin(mus[end])) == position
    assert max(mus[end]) - least[end] > 0.2

    result = run(tmp_path, "sp", "bench_pi.spice", values, expected=SP_FIGURES)
    assert_near(result, "mu_min", least[end], 0.01)
    assert result.figures["mu_min"] > 1


def test_sp_mu_of_an_unstable_feedback_stage(tmp_path):
    hand = sp_hand(feedback)
    assert worse("mu_min", hand) < 0.8
    result = run(tmp_path, "sp", "bench_feedback.spice", expected=SP_FIGURES)
    assert_near(result, "mu_min", worse("mu_min", hand), 0.01)
    assert_near(result, "gain_min_db", worse("gain_min_db", hand), 0.05)


def test_supply_sizings_put_every_figure_worst_at_each_kind_of_end():
    for name in SP_FIGURES + ("mu_min_rf", "nf_max_db"):
        kinds = {end_kind(worst[name]) for _, worst in SUPPLY_SIZINGS.values() if name in worst}
        assert kinds == {"direct", "supply", "lead"}, name


def assert_worst_end(result, hand, worst):
    """The bench reads the worst end's value and not another end's."""
    for name, end in worst.items():
        order = worst_first(name, hand)
        assert order[0] == end, name
        assert abs(hand[order[0]][name] - hand[order[1]][name]) > gap(name), name
        assert_near(result, name, hand[end][name], tolerance(name))
        for other in order[1:]:
            assert abs(result.figures[name] - hand[other][name]) > tolerance(name), (name, other)


@pytest.mark.parametrize("sizing", SUPPLY_SIZINGS)
def test_sp_takes_the_worse_supply_end(tmp_path, sizing):
    params, worst = SUPPLY_SIZINGS[sizing]
    hand = sp_hand(supply_cell(params))
    result = run(tmp_path, "sp", "bench_supply.spice", params, expected=SP_FIGURES + ("mu_min_rf",))
    assert_worst_end(result, hand, {name: end for name, end in worst.items() if name != "nf_max_db"})


@pytest.mark.parametrize("cell", ["bench_open.spice", "bench_through_vcc.spice"])
def test_sp_cell_without_transmission_gives_no_gain_or_mu(tmp_path, cell):
    # the second cell transmits only behind the supply impedance, and one end is not enough
    result = run(tmp_path, "sp", cell, expected=SP_FIGURES)
    assert result.failure is not None
    for name in ("gain_min_db", "gain_max_db", "mu_min", "mu_min_rf"):
        assert not printed(result, name), name


MIM_OUTPUT = {"mim_ra": 20, "mim_rb": 100, "mim_c": 2e-12}


def mim_output(vcc):
    network = Network().resistor("rfin", "mid", MIM_OUTPUT["mim_ra"]).resistor("mid", "gnd", MIM_OUTPUT["mim_rb"])
    return network.capacitor("mid", "rfout", MIM_OUTPUT["mim_c"]).resistor(vcc, "gnd", 1e3)


def test_sp_mu_from_1_ghz_against_the_whole_sweep(tmp_path):
    # behind the series capacitor mu is 1/|S22|, which tends to 1 at 10 MHz and not above 1 GHz
    mus = [mu(at_end(mim_output, "direct").s(frequency)) for frequency in SWEEP]
    radio = [value for value, frequency in zip(mus, SWEEP) if frequency >= 0.999e9]
    assert len(radio) == 103 and min(mus) == mus[0] and min(mus) - 1 < 1e-4
    assert min(radio) - min(mus) > 0.1

    result = run(tmp_path, "sp", "bench_output_mim.spice", MIM_OUTPUT, expected=SP_FIGURES + ("mu_min_rf",))
    assert_near(result, "mu_min", min(mus), 0.01)
    assert_near(result, "mu_min_rf", min(radio), 0.01)
    assert result.figures["mu_min_rf"] - result.figures["mu_min"] > 0.1


# noise

def attenuator_nf(loss, kelvin, source_kelvin=290):
    return 10 * math.log10(1 + (loss - 1) * kelvin / source_kelvin)


@pytest.mark.parametrize("temp", [27, 85])
@pytest.mark.parametrize("loss_db", [3, 10])
def test_noise_of_a_matched_attenuator(tmp_path, loss_db, temp):
    loss = 10 ** (loss_db / 10)
    result = run(tmp_path, "noise", "bench_attenuator.spice", {"loss": loss}, temp=temp, expected=["nf_max_db"])
    assert_near(result, "nf_max_db", attenuator_nf(loss, temp + 273.15), 0.01)


def test_noise_is_not_read_at_another_temperature(tmp_path):
    loss = 10.0
    result = run(tmp_path, "noise", "bench_attenuator.spice", {"loss": loss}, temp=85, expected=["nf_max_db"])
    reading = result.figures["nf_max_db"]
    assert abs(reading - attenuator_nf(loss, 358.15)) <= 0.01

    # the attenuator at 27 C, and the source held at 317 K instead of 290 K, each read differently
    assert abs(reading - attenuator_nf(loss, 300.15)) > 0.5
    assert abs(reading - attenuator_nf(loss, 358.15, source_kelvin=317)) > 0.3


@pytest.mark.parametrize("c3", TEE_TANKS.values(), ids=TEE_TANKS.keys())
def test_noise_greatest_over_the_band_and_supply_ends(tmp_path, c3):
    result = run(tmp_path, "noise", "bench_tee.spice", {"tee_c3": c3}, expected=["nf_max_db"])
    assert_near(result, "nf_max_db", tee_worst(c3, "nf_max_db")[2], 0.01)


@pytest.mark.parametrize("sizing", SUPPLY_SIZINGS)
def test_noise_takes_the_worse_supply_end(tmp_path, sizing):
    params, worst = SUPPLY_SIZINGS[sizing]
    hand = noise_hand(supply_cell(params))
    result = run(tmp_path, "noise", "bench_supply.spice", params, expected=["nf_max_db"])
    assert_worst_end(result, hand, {"nf_max_db": worst["nf_max_db"]})


@pytest.mark.parametrize("cell", ["bench_open.spice", "bench_through_vcc.spice"])
def test_noise_cell_without_transmission_gives_no_figure(tmp_path, cell):
    result = run(tmp_path, "noise", cell, expected=["nf_max_db"])
    assert result.failure is not None
    assert not printed(result, "nf_max_db")
    assert "no noise figure at supply end 0" in result.log.read_text()


def lead_bridge(vcc):
    network = Network().resistor("rfin", "gnd", 50).resistor("rfin", vcc, 100).resistor("rfin", "copy", 100)
    network.resistor("copy", "tail", 0.03).inductor("tail", "gnd", 15e-12)
    return network.vccs("gnd", "rfout", vcc, "copy", 0.02).resistor("rfout", "gnd", 50)


def test_noise_inner_lead_without_transmission_gives_no_figure(tmp_path):
    # the bridge balances at the 15 pH end alone, and one end without a noise figure is enough
    transfer = {end: max(abs(at_end(lead_bridge, end).s(frequency)[1, 0]) for frequency in BAND) for end in ENDS}
    assert transfer["lead_15p"] < 1e-9
    assert min(value for end, value in transfer.items() if end != "lead_15p") > 1e-4

    result = run(tmp_path, "noise", "bench_lead_bridge.spice", expected=["nf_max_db"])
    assert result.failure is not None
    assert not printed(result, "nf_max_db")
    missing = re.findall(r"no noise figure at supply end (\d+)", result.log.read_text())
    assert missing == [str(ENDS.index("lead_15p"))]


# p1db

def fundamental(x):
    """First Fourier sine coefficient of tanh(x sin t)."""
    return 2 / math.pi * quad(lambda t: math.tanh(x * math.sin(t)) * math.sin(t), 0, math.pi,
                              epsabs=1e-13, epsrel=1e-12)[0]


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def tanh_p1db(scale):
    """Input 1 dB point in dBm of tanh(scale * source emf), referred to the gain at -40 dBm."""
    def gain(dbm):
        x = scale * emf(dbm)
        return fundamental(x) / x

    reference = gain(-40)
    return brentq(lambda dbm: 20 * math.log10(gain(dbm) / reference) + 1, -40, 40, xtol=1e-6)


def test_tanh_hand_value_against_its_series():
    # tanh u = u - u^3/3 + 2 u^5/15 - ..., and sin^3 and sin^5 hold 3/4 and 5/8 of sin
    x = 0.05
    assert abs(fundamental(x) - (x - x**3 / 4 + x**5 / 12)) < 1e-9


@pytest.mark.parametrize("v0", [0.05, 0.2])
def test_p1db_of_a_tanh_stage(tmp_path, v0):
    hand = tanh_p1db(1 / (2 * v0))
    assert -30 < hand < 5
    result = run(tmp_path, "p1db", "bench_tanh.spice", {"tanh_gain": 4, "tanh_v0": v0}, expected=["ip1db_min_dbm"])
    assert_near(result, "ip1db_min_dbm", hand, 0.3)


def drifting_tanh_p1db(v0, drift):
    """Input 1 dB point in dBm of the settled stage of bench_tanh_drift.spice.

    Settled, the limit is v0 (1 + drift <vin^2>), and the matched input is half the source emf,
    so <vin^2> = emf^2 / 8. The search ends at emf^2 = 4 / |drift|, below the greatest drive
    x = emf / (2 limit) of a rising limit and above the collapse of a falling one.
    """
    def gain(dbm):
        x = emf(dbm) / (2 * v0 * (1 + drift * emf(dbm) ** 2 / 8))
        return fundamental(x) / x

    top = 10 * math.log10(4 / abs(drift) / (8 * 50 * 1e-3)) if drift else 40
    reference = gain(-40)
    return brentq(lambda dbm: 20 * math.log10(gain(dbm) / reference) + 1, -40, top, xtol=1e-6)


def test_drifting_tanh_hand_value():
    # without drift it is the plain stage; a limit that rises with drive raises the 1 dB point
    assert abs(drifting_tanh_p1db(0.05, 0) - tanh_p1db(10)) < 1e-6
    assert drifting_tanh_p1db(0.05, 100) - tanh_p1db(10) > 0.5
    assert drifting_tanh_p1db(0.05, 100) < 10 * math.log10(4 / 100 / 0.4) - 5
    assert tanh_p1db(10) - drifting_tanh_p1db(0.05, -100) > 0.5


@pytest.mark.parametrize("drift", [100, -100], ids=["expanding", "compressing"])
def test_p1db_of_a_stage_that_settles_slowly(tmp_path, drift):
    # the gain of each level drifts with a 5 ns lag, about the self-heating time constant of
    # npn13G2, so a level read before it settles gives a wrong 1 dB point
    v0 = 0.05
    hand = drifting_tanh_p1db(v0, drift)
    result = run(tmp_path, "p1db", "bench_tanh_drift.spice", {"tanh_gain": 4, "tanh_v0": v0, "drift": drift},
                 expected=["ip1db_min_dbm"])
    assert_near(result, "ip1db_min_dbm", hand, 0.1)


def second_order(frequency, corner, kind):
    ratio = 1j * frequency / corner
    section = 1 / (1 + ratio) if kind == "lowpass" else ratio / (1 + ratio)
    return abs(section) ** 2


# the filters put the least compression point at 19.7 GHz (low-pass) or at 21.0 GHz (high-pass)
FILTERS = {"lowpass": 10e9, "highpass": 40e9}


@pytest.mark.parametrize("kind", FILTERS)
def test_p1db_least_over_frequency(tmp_path, kind):
    corner, v0 = FILTERS[kind], 0.01
    hand = [tanh_p1db(second_order(frequency, corner, kind) / (2 * v0)) for frequency in P1DB_FREQUENCIES]
    assert int(np.argmin(hand)) == {"lowpass": 0, "highpass": 2}[kind]
    assert sorted(hand)[1] - min(hand) > 0.3
    result = run(tmp_path, "p1db", f"bench_tanh_{kind}.spice",
                 {"filter_corner": corner, "tanh_gain": 4, "tanh_v0": v0}, expected=["ip1db_min_dbm"])
    assert_near(result, "ip1db_min_dbm", min(hand), 0.1)


# supply ends of the p1db bench, with the series resistance and inductance of each lead, and
# the names that its log gives them
P1DB_LEADS = {"direct": (0.0, 0.0), "supply": SUPPLY_LEADS["supply"], "lead": (0.04, 20e-12)}
P1DB_NAMES = dict(zip(P1DB_LEADS, ("direct supply", "supply impedance", "supply lead of 20 pH")))
P1DB_POINT = re.compile(r"^p1db: (\S+) GHz, (.+): (\S+) dBm$")
P1DB_NONE = re.compile(r"^p1db: no 1 dB compression at (\S+) GHz, (.+)$")


def p1db_points(result):
    """Each end's compression point in dBm by frequency as the bench logged it, None where it found none."""
    ends = {name: end for end, name in P1DB_NAMES.items()}
    points = {}
    for line in result.log.read_text(errors="replace").splitlines():
        if match := P1DB_POINT.match(line):
            ghz, name, value = match.groups()
            points[ends[name], float(ghz + "e9")] = float(value)
        elif match := P1DB_NONE.match(line):
            ghz, name = match.groups()
            points[ends[name], float(ghz + "e9")] = None
    return points


def sense_network(port, local, gm, bypass=None, ohms=30):
    def build(vcc):
        network = Network().resistor("rfin", "gnd", 50).vccs("inj", "gnd", "rfin", "gnd", gm)
        if bypass:
            network.capacitor(vcc, "gnd", bypass)
        return network.resistor("inj", vcc, ohms).resistor("inj", "local", ohms).capacitor("local", "gnd", 10e-12)

    def transfer(end, frequency):
        volts = at_end(build, end).response(frequency)
        vcc = volts.get("vcc", 0.0)
        return abs(port * (volts["inj"] - vcc) + local * (volts["inj"] - volts["local"]))

    return transfer


# the sensed current is larger at the direct end when sensed in the branch to vcc, and larger
# through the supply impedance when sensed in the local branch
SENSES = {"port": (1, 0, "direct"), "local": (0, 1, "supply")}

# bench_tanh_bypass.spice sized for each supply end to be the worst; sensed through 3 ohm, the
# cell feels the few ohms of the 20 pH lead, and the 3 pF bypass resonates with that lead near the band
BYPASS_CELL = {"sense_gm": 0.2, "sense_ohms": 3, "tanh_v0": 0.05}
BYPASS_SIZINGS = {
    "direct": {"sense_port": 1, "sense_local": 0, "sense_bypass": 1e-12},
    "supply": {"sense_port": 0, "sense_local": 1, "sense_bypass": 1e-21},
    "lead": {"sense_port": 0, "sense_local": 1, "sense_bypass": 3e-12},
}


def bypass_p1db(worst):
    """Compression point in dBm of the bypass cell at each supply end and frequency."""
    values = BYPASS_CELL | BYPASS_SIZINGS[worst]
    transfer = sense_network(values["sense_port"], values["sense_local"], values["sense_gm"], values["sense_bypass"],
                             values["sense_ohms"])
    return {(end, frequency): tanh_p1db(transfer(end, frequency) / (2 * values["tanh_v0"]))
            for end in P1DB_LEADS for frequency in P1DB_FREQUENCIES}


def least_by_end(points):
    return {end: min(value for (name, _), value in points.items() if name == end) for end in P1DB_LEADS}


def test_p1db_bypass_sizings_put_every_end_worst_and_order_every_pair_both_ways():
    hands = {worst: bypass_p1db(worst) for worst in BYPASS_SIZINGS}
    leasts = {worst: least_by_end(hand) for worst, hand in hands.items()}
    for worst, least in leasts.items():
        assert min(least, key=least.get) == worst
        assert sorted(least.values())[1] - least[worst] > 0.5, worst

        # every point lies inside the staircase, from -31 to +5 dBm
        assert all(-30 < value < 4 for value in hands[worst].values()), worst
    for index, first in enumerate(P1DB_LEADS):
        for second in list(P1DB_LEADS)[index + 1:]:
            assert any(least[first] < least[second] for least in leasts.values()), (first, second)
            assert any(least[second] < least[first] for least in leasts.values()), (first, second)


@pytest.mark.parametrize("worst", BYPASS_SIZINGS)
def test_p1db_takes_the_worst_supply_end(tmp_path, worst):
    hand = bypass_p1db(worst)
    least = least_by_end(hand)
    result = run(tmp_path, "p1db", "bench_tanh_bypass.spice", BYPASS_CELL | BYPASS_SIZINGS[worst],
                 expected=["ip1db_min_dbm"])
    assert_near(result, "ip1db_min_dbm", least[worst], 0.1)
    for end in P1DB_LEADS:
        if end != worst:
            assert abs(result.figures["ip1db_min_dbm"] - least[end]) > 0.1, end

    # each end's own line at each frequency
    points = p1db_points(result)
    assert points.keys() == hand.keys()
    for key, value in hand.items():
        assert abs(points[key] - value) <= 0.1, f"{key}: {points[key]} against {value}"


def test_p1db_stage_that_never_compresses_gives_no_figure(tmp_path):
    # at +5 dBm, the top of the staircase, the argument of tanh is below 0.006
    result = run(tmp_path, "p1db", "bench_tanh.spice", {"tanh_gain": 4, "tanh_v0": 100}, expected=["ip1db_min_dbm"])
    assert result.failure == "missing figure ip1db_min_dbm"
    assert not printed(result, "ip1db_min_dbm")
    log = result.log.read_text()
    for name in P1DB_NAMES.values():
        assert f"no 1 dB compression at 20.35 GHz, {name}" in log


def test_p1db_one_end_that_never_compresses_gives_no_figure(tmp_path):
    # the signal on vcc is too small behind the 20 pH lead as well
    result = run(tmp_path, "p1db", "bench_tanh_through_vcc.spice", {"tanh_v0": 0.05}, expected=["ip1db_min_dbm"])
    assert result.failure == "missing figure ip1db_min_dbm"
    assert not printed(result, "ip1db_min_dbm")
    log = result.log.read_text()
    assert "no 1 dB compression at 20.35 GHz, direct supply" in log
    assert "no 1 dB compression at 20.35 GHz, supply lead of 20 pH" in log
    assert re.search(r"p1db: 20.35 GHz, supply impedance: -\d", log)


def window(end, **changes):
    """Parameters of bench_tanh_window.spice whose window holds the vcc of end alone.

    The stage draws 0.1 A, so vcc sits 0, 4 or 50 mV below vdd at the three ends, and the window
    is 0.5 mV wide.
    """
    draw = 0.1
    return {"tanh_gain": 4, "tanh_v0": 0.05, "window_draw": draw, "window_drop": draw * P1DB_LEADS[end][0],
            "window_raise": 0, "window_swing": 0} | changes


@pytest.mark.parametrize("end", P1DB_LEADS)
def test_p1db_only_one_end_that_never_compresses_gives_no_figure(tmp_path, end):
    # a limit raised 10^4 times stays linear to the top of the staircase
    result = run(tmp_path, "p1db", "bench_tanh_window.spice", window(end, window_raise=1e4),
                 expected=["ip1db_min_dbm"])
    assert result.failure == "missing figure ip1db_min_dbm"
    assert not printed(result, "ip1db_min_dbm")
    hand = tanh_p1db(1 / (2 * 0.05))
    points = p1db_points(result)
    assert len(points) == len(P1DB_LEADS) * len(P1DB_FREQUENCIES)
    for frequency in P1DB_FREQUENCIES:
        assert points[end, frequency] is None
        for other in P1DB_LEADS:
            if other != end:
                assert abs(points[other, frequency] - hand) <= 0.1, (other, frequency)


@pytest.mark.parametrize("end", P1DB_LEADS)
def test_p1db_level_that_never_settles_at_one_end_names_it(tmp_path, end):
    # a limit that swings by 5 % never settles within the 3 mdB band
    result = run(tmp_path, "p1db", "bench_tanh_window.spice", window(end, window_swing=0.05),
                 expected=["ip1db_min_dbm"])
    assert result.failure == "missing figure ip1db_min_dbm"
    assert not printed(result, "ip1db_min_dbm")
    named = re.findall(r"(?m)^p1db: level \d+ at \S+ GHz did not settle, (.+)$", result.log.read_text())
    assert named and set(named) == {P1DB_NAMES[end]}


def test_p1db_level_that_never_settles_names_its_supply_end(tmp_path):
    # a 0.1 A swing in 0.5 ohm moves the limit by about 5 %, far above the settling band
    result = run(tmp_path, "p1db", "bench_tanh_wander.spice", {"tanh_gain": 4, "tanh_v0": 0.05, "swing_current": 0.1},
                 expected=["ip1db_min_dbm"])
    assert result.failure == "missing figure ip1db_min_dbm"
    assert not printed(result, "ip1db_min_dbm")
    assert re.search(r"did not settle, supply impedance", result.log.read_text())


# bench_cubic_fold.spice: the 20 pH end draws 1/(1 - 0.04 draw_slope) of the direct end's current,
# while the knee keeps the 250 pH end within the bound; each pair lies just inside and just outside it
FOLD_DRAWS = {
    "lead_more_inside": ({"draw_base": 0.1, "draw_slope": 16.38, "draw_knee": 0.015, "draw_after": -20}, False),
    "lead_more_outside": ({"draw_base": 0.1, "draw_slope": 16.94, "draw_knee": 0.015, "draw_after": -20}, True),
    "lead_less_inside": ({"draw_base": 0.1, "draw_slope": -47.5, "draw_knee": 0.0015, "draw_after": 1}, False),
    "lead_less_outside": ({"draw_base": 0.1, "draw_slope": -52.5, "draw_knee": 0.0015, "draw_after": 1}, True),
}


def fold_currents(draw):
    """Supply current of every operating point of the fold cell at each end."""
    base, slope, knee, after = (draw[name] for name in ("draw_base", "draw_slope", "draw_knee", "draw_after"))
    currents = {}
    for end, (ohms, _) in P1DB_LEADS.items():
        if not ohms:
            currents[end] = [base]
            continue

        # the drop is ohms times the current, solved on each side of the knee
        drops = ((ohms * base / (1 - ohms * slope), 0, knee),
                 (ohms * (base + (slope - after) * knee) / (1 - ohms * after), knee, math.inf))
        currents[end] = [drop / ohms for drop, low, high in drops if low <= drop <= high]
    return currents


@pytest.mark.parametrize("case", sorted(FOLD_DRAWS))
def test_p1db_withholds_its_figure_when_the_20_ph_end_lies_apart(tmp_path, case):
    draw, apart = FOLD_DRAWS[case]
    currents = fold_currents(draw)
    assert all(len(found) == 1 for found in currents.values())
    direct, supply, lead = (currents[end][0] for end in ("direct", "supply", "lead"))
    ratio = max(lead / direct, direct / lead)
    assert apart == (ratio > 3) and 2.8 < ratio < 3.2
    assert max(supply / direct, direct / supply) < 2.8

    result = run(tmp_path, "p1db", "bench_cubic_fold.spice", draw, expected=["ip1db_min_dbm"])
    log = result.log.read_text(errors="replace")
    named = re.findall(r"(?m)^operating points of the two ends apart: (\S+) A direct supply, (\S+) A (.+)$", log)
    if apart:
        assert result.failure == "missing figure ip1db_min_dbm"
        assert not printed(result, "ip1db_min_dbm")
        assert len(named) == 1 and named[0][2] == "supply lead of 20 pH"
        assert abs(float(named[0][0]) - direct) < 1e-5 and abs(float(named[0][1]) - lead) < 1e-5
    else:
        assert result.failure is None, f"{result.failure}; see {result.log}"
        assert "operating points of the two ends apart" not in log and not named


# comp: the compression at -19 dBm after 4 ns and the input 1 dB point that it estimates

COMP_DBM = -19


def cubic_compression(k):
    """Compression in dB at COMP_DBM of bench_cubic.spice: the matched input is half the emf."""
    amplitude = emf(COMP_DBM) / 2
    return -20 * math.log10(1 + 0.75 * k * amplitude**2)


@pytest.mark.parametrize("k", [-60.0, -150.0], ids=["light", "heavy"])
def test_comp_of_a_cube_term_and_its_estimate(tmp_path, k):
    hand = cubic_compression(k)
    assert 0.3 < hand < 1.5
    result = run(tmp_path, "comp", "bench_cubic.spice", {"cubic_gain": 4, "cubic_k": k},
                 expected=["compression_db", "ip1db_estimate_dbm"])
    assert_near(result, "compression_db", hand, 0.01)
    assert_near(result, "ip1db_estimate_dbm", COMP_DBM - 10 * math.log10(hand), 0.02)


def test_comp_estimate_of_a_tanh_stage_against_its_1db_point(tmp_path):
    # tanh compresses a little faster than in proportion to the input power, so at 0.83 dB of
    # compression the estimate lies 0.11 dB below the stage's own 1 dB point
    v0 = 0.055
    x = emf(COMP_DBM) / (2 * v0)
    hand = -20 * math.log10(fundamental(x) / x)
    assert 0.7 < hand < 1.0
    result = run(tmp_path, "comp", "bench_tanh.spice", {"tanh_gain": 4, "tanh_v0": v0},
                 expected=["compression_db", "ip1db_estimate_dbm"])
    assert_near(result, "compression_db", hand, 0.01)
    assert abs(result.figures["ip1db_estimate_dbm"] - tanh_p1db(1 / (2 * v0))) < 0.2


@pytest.mark.parametrize("sense", SENSES)
def test_comp_takes_the_worse_supply_end(tmp_path, sense):
    port, local, worse_end = SENSES[sense]
    gm, v0 = 0.02, 0.02
    transfer = sense_network(port, local, gm)

    def compression(end):
        x = transfer(end, 20.35e9) * emf(COMP_DBM) / (2 * v0)
        return -20 * math.log10(fundamental(x) / x)

    hand = {end: compression(end) for end in OUTER_ENDS}
    assert max(hand, key=hand.get) == worse_end and abs(hand["direct"] - hand["supply"]) > 0.1
    result = run(tmp_path, "comp", "bench_tanh_supply.spice",
                 {"sense_gm": gm, "sense_port": port, "sense_local": local, "tanh_v0": v0},
                 expected=["compression_db", "ip1db_estimate_dbm"])
    assert_near(result, "compression_db", hand[worse_end], 0.02)


def test_comp_stage_that_gains_under_drive_gives_no_estimate(tmp_path):
    hand = cubic_compression(60.0)
    assert hand < -0.3
    result = run(tmp_path, "comp", "bench_cubic.spice", {"cubic_gain": 4, "cubic_k": 60.0},
                 expected=["compression_db", "ip1db_estimate_dbm"])
    assert result.failure == "missing figure ip1db_estimate_dbm"
    assert not printed(result, "ip1db_estimate_dbm")
    shown = re.search(r"(?m)^\s*compression_db\s*=\s*(\S+)", result.log.read_text(errors="replace"))
    assert shown and abs(float(shown.group(1)) - hand) < 0.01


@pytest.mark.parametrize("cell", ["bench_open.spice", "bench_through_vcc.spice"])
def test_comp_cell_without_transmission_gives_no_figure(tmp_path, cell):
    result = run(tmp_path, "comp", cell, expected=["compression_db", "ip1db_estimate_dbm"])
    assert result.failure == "missing figure compression_db"
    assert not printed(result, "compression_db")


# the ends' operating points: bench_cubic_draw.spice draws its supply current through a resistor and
# through a source that is piecewise linear in the drop of vcc below vdd. Through the resistor alone
# the end behind 250 pH draws draw_r/(draw_r + 0.5) of the direct end's current, and through a
# source rising with the drop 1/(1 - 0.5 draw_b) of it. In the lead draws the source turns back
# beyond draw_knee, so the 25 pH end lies near the bound while every other end stays well inside.
# The bound is a factor of 3, and each pair of draws lies just inside and just outside it.
OP_GUARD_FIGURES = {"sp": SP_FIGURES, "noise": ("nf_max_db",), "comp": ("compression_db", "ip1db_estimate_dbm"),
                    "p1db": ("ip1db_min_dbm",)}
STRAIGHT = {"draw_bend": 0, "draw_knee": 0}
OP_GUARD_DRAWS = {
    "behind_less_inside": ({"draw_r": 0.26, "draw_a": 0, "draw_b": 0, **STRAIGHT}, False),
    "behind_less_outside": ({"draw_r": 0.24, "draw_a": 0, "draw_b": 0, **STRAIGHT}, True),
    "behind_more_inside": ({"draw_r": 1e9, "draw_a": 0.01, "draw_b": 1.3, **STRAIGHT}, False),
    "behind_more_outside": ({"draw_r": 1e9, "draw_a": 0.01, "draw_b": 1.36, **STRAIGHT}, True),
}
LEAD_GUARD_DRAWS = {
    "lead_less_inside": ({"draw_r": 1e9, "draw_a": 0.01, "draw_b": -39, "draw_bend": 40, "draw_knee": 0.18e-3},
                         False),
    "lead_less_outside": ({"draw_r": 1e9, "draw_a": 0.01, "draw_b": -41, "draw_bend": 42, "draw_knee": 0.18e-3},
                          True),
    "lead_more_inside": ({"draw_r": 1e9, "draw_a": 0.01, "draw_b": 13.22, "draw_bend": -23.22, "draw_knee": 2e-3},
                         False),
    "lead_more_outside": ({"draw_r": 1e9, "draw_a": 0.01, "draw_b": 13.44, "draw_bend": -23.44, "draw_knee": 2e-3},
                          True),
}


def op_guard_currents(draw):
    """Supply current of bench_cubic_draw.spice at each supply end."""
    def drawn(drop):
        return ((VDD - drop) / draw["draw_r"] + draw["draw_a"] + draw["draw_b"] * drop
                + draw["draw_bend"] * max(drop - draw["draw_knee"], 0))

    # every draw meets each end's load line, current = drop/ohms, once, so the bracketed root is the
    # operating point
    return {end: brentq(lambda current: current - drawn(ohms * current), 0, 100, xtol=1e-15)
            for end, (ohms, _) in SUPPLY_LEADS.items()}


def assert_op_guard(tmp_path, bench, draw, end, apart):
    currents = op_guard_currents(draw)
    ratios = {other: max(current, currents["direct"]) / min(current, currents["direct"])
              for other, current in currents.items()}
    assert apart == (ratios[end] > 3) and 2.8 < ratios[end] < 3.2
    ends = ENDS if bench in ("sp", "noise") else OUTER_ENDS
    assert all(ratios[other] < 2.8 for other in ends if other != end)

    result = run(tmp_path, bench, "bench_cubic_draw.spice", draw, expected=OP_GUARD_FIGURES[bench])
    lines = [line for line in result.log.read_text(errors="replace").splitlines()
             if "operating points of the two ends apart" in line]
    if apart:
        assert result.failure == f"missing figure {OP_GUARD_FIGURES[bench][0]}"
        assert not any(printed(result, name) for name in OP_GUARD_FIGURES[bench])
        assert len(lines) == 1
        if bench in ("sp", "noise"):
            ohms, henries = SUPPLY_LEADS[end]
            named = f"operating points of the two ends apart at the {henries * 1e12:g} pH, {ohms:g} ohm lead:"
            assert lines[0].startswith(named)
    else:
        assert result.failure is None, f"{result.failure}; see {result.log}"
        assert not lines


@pytest.mark.parametrize("bench", sorted(OP_GUARD_FIGURES))
@pytest.mark.parametrize("case", sorted(OP_GUARD_DRAWS))
def test_rf_bench_withholds_its_figures_when_the_ends_operating_points_lie_apart(tmp_path, bench, case):
    draw, apart = OP_GUARD_DRAWS[case]
    assert_op_guard(tmp_path, bench, draw, "supply", apart)


@pytest.mark.parametrize("bench", ["noise", "sp"])
@pytest.mark.parametrize("case", sorted(LEAD_GUARD_DRAWS))
def test_rf_bench_withholds_its_figures_when_an_inner_lead_operating_point_lies_apart(tmp_path, bench, case):
    draw, apart = LEAD_GUARD_DRAWS[case]
    assert_op_guard(tmp_path, bench, draw, "lead_25p", apart)
