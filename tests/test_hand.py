import math
import re
from pathlib import Path

import pytest

from sieve_sizer import hand, ngspice, render, spiral
from sieve_sizer.spec import load_point, load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "blocks" / "lna20" / "lna20.toml"
START = ROOT / "blocks" / "lna20" / "start.toml"
SIZED = ROOT / "blocks" / "lna20" / "sized.toml"

needs_ngspice = pytest.mark.usefixtures("ngspice_on_path")


def device(**changes):
    values = dict(ic=3e-3, ib=4e-6, gm=0.115, gpi=1.6e-4, cpi=60e-15, cmu=0.0, rb=7.0, re=1e-9)
    values.update(changes)
    return hand.Device(**values)


def test_stage_against_closed_form():
    # without Cmu the base impedance is rb + (1 + (Y + gm) (re + Ze)) / Y
    q = device(re=2.0)
    omega = 2 * math.pi * hand.F0
    emitter = 1j * omega * 90e-12 + 1.0
    y = q.gpi + 1j * omega * q.cpi
    expected = q.rb + (1 + (y + q.gm) * (q.re + emitter)) / y
    result = hand.stage(q, 1.0 / 50, 0.0, emitter)
    assert result["impedance"] == pytest.approx(expected, rel=1e-6)

    # a unit Norton current at the base, split between the source and the base
    base_current = (1.0 / 50) ** -1 / ((1.0 / 50) ** -1 + expected)
    assert result["signal"] == pytest.approx(q.gm / y * base_current, rel=1e-6)


def test_stage_emitter_capacitance_lowers_real_part():
    q = device(cmu=10e-15, re=2.85)
    omega = 2 * math.pi * hand.F0
    emitter = 1j * omega * 90e-12
    bare = hand.stage(q, 1.0 / 50, 0.0, emitter)["impedance"]
    loaded = hand.stage(q, 1.0 / 50, 0.0, emitter, cex=70e-15)["impedance"]
    assert loaded.real < 0.75 * bare.real


SHOW = """
     device q.xdut.xcore.xq4.qnpn q.xdut.xcore.xq3.qnpn
         ic  {ic4}  0.0069
         ib  1e-05  9e-06
         gm  0.2  0.23
        gpi  0.0003  0.0003
        cbe  5e-14  1e-13
       cbep  1e-14  1e-14
       cbex  0  0
        cbc  3e-15  3e-15
       cbcp  5e-15  5e-15
       cbcx  0  0
         gx  0.13  0.28
     device q.xdut.xcore.xq2.qnpn q.xdut.xcore.xq1.qnpn
         ic  0.0035  0.0035
         ib  5e-06  5e-06
         gm  0.1  0.116
        gpi  0.0002  0.0002
        cbe  3e-14  5e-14
       cbep  1e-14  1e-14
       cbex  0  0
        cbc  3e-15  3e-15
       cbcp  5e-15  5e-15
       cbcx  0  0
         gx  0.08  0.14
"""


def test_parse_show():
    table = hand.parse_show(SHOW.format(ic4="0.0069"))
    assert table["xq1"].gm == pytest.approx(0.116)
    assert table["xq1"].cpi == pytest.approx(6e-14)
    assert table["xq3"].rb == pytest.approx(1 / 0.28)


@pytest.mark.parametrize("text", [
    "",
    SHOW.replace("     device q.xdut.xcore.xq2.qnpn q.xdut.xcore.xq1.qnpn", "     device q.xdut.xcore.xq2.qnpn"),
    SHOW.replace("         gx  0.08  0.14", ""),
])
def test_parse_show_refuses_missing(text):
    with pytest.raises(ValueError):
        hand.parse_show(text.format(ic4="0.0069") if "{ic4}" in text else text)


def test_parse_show_refuses_garbled():
    with pytest.raises(ValueError):
        hand.parse_show(SHOW.format(ic4="x7"))


def test_emitter_counts():
    text = "xq1 c1 b1 e1 gnd npn13G2 Nx=10\nxq2 c2 vb c1 gnd npn13G2 Nx=5\nxq3 c3 b3 e3 gnd npn13G2 Nx=10 m=2\n"
    with pytest.raises(ValueError, match="xq4"):
        hand.emitter_counts(text)
    counts = hand.emitter_counts(text + "xq4 c4 vb c3 gnd npn13G2 Nx=8\n")
    assert counts == {"xq1": 10, "xq2": 5, "xq3": 20, "xq4": 8}


# the hand estimate against the benches at the sized point, tt


def simulated(spec, folder):
    netlist = folder / "netlist.spice"
    netlist.write_text(render.render(spec, load_point(spec, SIZED)))
    corner = spec.corner("tt")
    figures = {}
    for bench in ("sp", "noise"):
        text = ngspice.header(corner, spec.devices, spec.libraries, spec.root, bench=bench)
        run = ngspice.compose(text, netlist, spec.benches[bench].deck)
        result = ngspice.run_deck(run, folder / bench, spec.devices)
        assert result.failure is None, f"{bench}: {result.failure} ({result.log})"
        figures.update(result.figures)
    return figures


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    spec = load_spec(SPEC)
    values, devices, corner = hand.run(SPEC, SIZED, "tt", folder)
    return hand.estimate(values, devices, corner), simulated(spec, folder)


@needs_ngspice
def test_gain_within_factor_two(sized):
    estimate, figures = sized
    for name in ("gain_min_db", "gain_max_db"):
        ratio = estimate.gain / 10 ** (figures[name] / 10)
        assert 0.5 <= ratio <= 2.0, f"hand {estimate.gain_db:.2f} dB against {name} {figures[name]:.2f} dB"


@needs_ngspice
def test_noise_factor_within_factor_two(sized):
    estimate, figures = sized
    simulated_excess = 10 ** (figures["nf_max_db"] / 10) - 1
    ratio = (estimate.noise_factor - 1) / simulated_excess
    assert 0.5 <= ratio <= 2.0, f"hand {estimate.nf_db:.2f} dB against {figures['nf_max_db']:.2f} dB"


# faults as the hand model and the sp bench see them

def test_one_emitter_fewer():
    text = "xq1 c1 b1 e1 gnd npn13G2 Nx=10\nxq3 c3 b3 e3 gnd npn13G2 Nx=10 m=2\n"
    assert hand.one_emitter_fewer(text) == "xq1 c1 b1 e1 gnd npn13G2 Nx=9\nxq3 c3 b3 e3 gnd npn13G2 Nx=10 m=2\n"


@pytest.mark.parametrize("text", ["xq1 c1 b1 e1 gnd npn13G2 Nx=1\n", "xq3 c3 b3 e3 gnd npn13G2 Nx=10\n", ""])
def test_one_emitter_fewer_refuses(text):
    with pytest.raises(ValueError):
        hand.one_emitter_fewer(text)


def test_cascode_bases_grounded():
    text = "xq2 c2 vb c1 gnd npn13G2 Nx=5\nxq4 c4 vb c3 gnd npn13G2 Nx=8\nxrdb vb gnd gnd rppd w=1u l=2u\n"
    assert hand.cascode_bases_grounded(text) == ("xq2 c2 gnd c1 gnd npn13G2 Nx=5\nxq4 c4 gnd c3 gnd npn13G2 Nx=8\n"
                                                 "xrdb vb gnd gnd rppd w=1u l=2u\n")
    with pytest.raises(ValueError):
        hand.cascode_bases_grounded(text.splitlines(keepends=True)[0])


@pytest.fixture(scope="module")
def fault_tables(tmp_path_factory):
    tables = {}

    def table(point):
        if point not in tables:
            tables[point] = hand.faults(SPEC, point, "tt", tmp_path_factory.mktemp("faults"))
        return tables[point]
    return table


@needs_ngspice
@pytest.mark.parametrize("point", [START, SIZED], ids=["start", "sized"])
def test_fault_predictions_move_the_expected_way(fault_tables, point):
    table = fault_tables(point)
    assert table["q1_one_emitter"]["gain"] < table["nominal"]["gain"]
    assert table["cascode_base_grounded"] is None


LE_HALF_CAUSE = ("because the model lacks the series loss and feedback capacitance that set the input's real part "
                 "when L2 is halved")
LE_HALF_MISS_SIZED = ("listed miss: at the recipe's sized point the hand model has le_half lower S11 (-13.02 against "
                      "-9.82 dB at tt) while the sp bench reads it higher (-15.18 against -15.60 dB), " + LE_HALF_CAUSE)
LE_HALF_MISS_START = ("listed miss since the spiral model was refitted: at the start point the hand model has le_half "
                      "lower S11 (-15.56 against -15.35 dB at tt) while the sp bench reads it higher (-11.08 against "
                      "-27.03 dB), " + LE_HALF_CAUSE)


@needs_ngspice
@pytest.mark.parametrize("point", [pytest.param(START, marks=pytest.mark.xfail(strict=True, reason=LE_HALF_MISS_START)),
                                   pytest.param(SIZED, marks=pytest.mark.xfail(strict=True, reason=LE_HALF_MISS_SIZED))],
                         ids=["start", "sized"])
def test_le_half_prediction_raises_s11(fault_tables, point):
    table = fault_tables(point)
    assert table["le_half"]["s11"] > table["nominal"]["s11"]


def test_emitter_spiral_halved_draws_half_of_l2():
    block = load_spec(SPEC)
    point = load_point(block, SIZED)
    text = render.render(block, point)
    halved = hand.emitter_spiral_halved(text, block, point)
    [line] = [line for line in halved.splitlines() if line.startswith("xl2 ")]
    d = float(re.search(r"\bd=([0-9.]+)u", line).group(1))
    w = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
    inductance = spiral.inductance(spiral.Spiral(w * 1e-6, 2.1e-6, d * 1e-6, 1)) * 1e12
    assert inductance == pytest.approx(point["l2_ph"] / 2, rel=2e-3)
    assert [item for item in halved.splitlines() if not item.startswith("xl2 ")] == \
        [item for item in text.splitlines() if not item.startswith("xl2 ")]

    with pytest.raises(ValueError, match="xl2"):
        hand.emitter_spiral_halved(text.replace("xl2 ", "xlz "), block, point)
