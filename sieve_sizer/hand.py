"""Hand estimate of lna20: two-stage small-signal gain and Friis noise figure.

Each stage is the hybrid-pi of its input device (rb, re, gpi, the base-emitter and base-collector
capacitances, gm) with its emitter spiral, under a cascode whose emitter node shunts part of the
signal, loaded by its collector tank. The device values are read from an operating point of the
rendered netlist and re from the kit's model card, so only the bias comes from ngspice.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from sieve_sizer import ngspice, spiral

F0 = 20.35e9
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0
RS = 50.0
SPACING = 2.1e-6

DEVICES = ("xq1", "xq2", "xq3", "xq4")
SHOWN = ("ic", "ib", "gm", "gpi", "cbe", "cbep", "cbex", "cbc", "cbcp", "cbcx", "gx")

# turns of each spiral, as the specification file derives them
TURNS = {"l1": 1, "l2": 1, "l3": 1, "l4": 2, "l5": 1, "l6": 1}


# emitter resistance of npn13G2, 7.13 ohm times 4 / Nx (the kit's model card)
EMITTER_RESISTANCE = 7.13 * 4


@dataclass
class Device:
    ic: float
    ib: float
    gm: float
    gpi: float
    cpi: float
    cmu: float
    rb: float
    re: float = 0.0


@dataclass
class Estimate:
    gain: float
    noise_factor: float
    s11: complex
    stages: dict = field(default_factory=dict)

    @property
    def gain_db(self):
        return 10 * math.log10(self.gain)

    @property
    def nf_db(self):
        return 10 * math.log10(self.noise_factor)

    @property
    def s11_db(self):
        return 20 * math.log10(abs(self.s11))


# operating point


def op_deck(devices=DEVICES):
    lines = ["* bias point of lna20 for the hand estimate",
             "xdut rfin rfout vcc 0 lna20",
             "vsupply vcc 0 dc {vdd}",
             "rsource rfin 0 50",
             "rload rfout 0 50",
             ".control",
             "set num_threads=1",
             "op",
             f"show q : {' '.join(SHOWN)}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def parse_show(text, devices=DEVICES):
    """Device table of ngspice's `show q`, by instance name (xq1 for q.xdut.xcore.xq1.qnpn13g2)."""
    columns = {}
    names = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = [re.sub(r"^q\.xdut\.xcore\.(\w+)\.q\w*$", r"\1", word) for word in words[1:]]
            continue
        if names and words[0] in SHOWN and len(words) == len(names) + 1:
            for name, value in zip(names, words[1:]):
                columns.setdefault(name, {})[words[0]] = float(value)
    table = {}
    for name in devices:
        values = columns.get(name)
        if not values or any(key not in values for key in SHOWN):
            raise ValueError(f"operating point of {name} not found in the ngspice output")
        if values["gx"] <= 0 or values["gm"] <= 0:
            raise ValueError(f"{name} is not conducting (gm {values['gm']:g}, gx {values['gx']:g})")
        table[name] = Device(
            ic=values["ic"], ib=values["ib"], gm=values["gm"], gpi=values["gpi"],
            cpi=values["cbe"] + values["cbep"] + values["cbex"],
            cmu=values["cbc"] + values["cbcp"] + values["cbcx"],
            rb=1.0 / values["gx"])
    return table


def bias_point(netlist, corner, root, folder):
    text = ngspice.header(corner, ["hbt", "res", "cap"], ["models/spiral.lib"], root, bench="hand")
    deck = Path(folder) / "hand_op.sp"
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck.write_text(op_deck())
    result = ngspice.run_deck(ngspice.compose(text, Path(netlist).resolve(), deck), folder, ["hbt", "res", "cap"])
    if result.failure:
        raise RuntimeError(f"bias point failed ({result.failure}), see {result.log}")
    devices = parse_show(result.log.read_text())
    sizes = emitter_counts(Path(netlist).read_text())
    return {name: replace(device, re=EMITTER_RESISTANCE / sizes[name]) for name, device in devices.items()}


def emitter_counts(text, devices=DEVICES):
    """Nx times m of each named npn13G2 instance of the netlist."""
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower() in devices and words[5] == "npn13G2":
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            counts[words[0].lower()] = float(params.get("Nx", 1)) * float(params.get("m", 1))
    missing = [name for name in devices if name not in counts]
    if missing:
        raise ValueError(f"npn13G2 instance {missing[0]} not found in the netlist")
    return counts


# passives at the band centre


def spiral_impedance(point, name, corner, frequency=F0):
    inductance = point[f"{name}_ph"] * 1e-12
    width = point[f"{name}_w"] * 1e-6
    turns = TURNS[name]
    d = spiral.solve_diameter(inductance, width, SPACING, turns)
    coil = spiral.Spiral(width, SPACING, d, turns)
    rsh_tm2, rsh_tm1 = corner["params"]["rsh_tm2"], corner["params"]["rsh_tm1"]
    return complex(spiral.series_impedance(coil, frequency, rsh_tm2, rsh_tm1, corner["temp"]))


def capacitor(ff, frequency=F0):
    return 1.0 / (2j * math.pi * frequency * ff * 1e-15)


def parallel(*impedances):
    return 1.0 / sum(1.0 / z for z in impedances)


# one stage


def stage(device, source, shunt, emitter, cex=0.0, frequency=F0):
    """One degenerated stage driven by a Norton source at its base, collector at AC ground.

    source is the admittance of the driving network at the base, shunt any other admittance
    there, emitter the impedance from the emitter to gnd and cex a capacitance from base to
    emitter. Returns the base impedance without the source, the transfer from a unit Norton
    current at the base to the collector current, and the collector current of each of the
    device's own noise sources per unit current (rb, re and the emitter return as voltages)."""
    omega = 2 * math.pi * frequency
    matrix = np.zeros((4, 4), complex)

    # nodes: 0 base, 1 intrinsic base, 2 intrinsic emitter, 3 emitter
    def add(a, b, y):
        if a is not None:
            matrix[a, a] += y
        if b is not None:
            matrix[b, b] += y
        if a is not None and b is not None:
            matrix[a, b] -= y
            matrix[b, a] -= y

    add(0, 1, 1.0 / device.rb)
    add(1, 2, device.gpi + 1j * omega * device.cpi)
    add(1, None, 1j * omega * device.cmu)
    add(2, 3, 1.0 / device.re)
    add(3, None, 1.0 / emitter)
    add(0, 3, 1j * omega * cex)
    add(0, None, shunt)
    matrix[2, 1] -= device.gm
    matrix[2, 2] += device.gm

    def collector(current):
        v = np.linalg.solve(matrix, current)
        return device.gm * (v[1] - v[2]) - 1j * omega * device.cmu * v[1], v

    def injected(a, b):
        current = np.zeros(4, complex)
        if a is not None:
            current[a] += 1
        if b is not None:
            current[b] -= 1
        return current

    open_base, v = collector(injected(0, None))
    impedance = v[0]
    loaded = matrix.copy()
    matrix[0, 0] += source
    signal, _ = collector(injected(0, None))
    rb_noise, _ = collector(injected(0, 1))
    re_noise, _ = collector(injected(2, 3))
    emitter_noise, _ = collector(injected(3, None))
    base_shot, _ = collector(injected(1, 2))
    collector_shot, _ = collector(injected(2, None))
    matrix[:] = loaded
    return {
        "impedance": impedance,
        "signal": signal,
        "rb": rb_noise,
        "re": re_noise,
        "emitter": emitter_noise,
        "base_shot": base_shot,
        "collector_shot": collector_shot + 1,
    }


def cascode(device, node_capacitance, frequency=F0):
    omega = 2 * math.pi * frequency
    return device.gm / (device.gm + device.gpi + 1j * omega * (device.cpi + node_capacitance))


def estimate(point, devices, corner, emitter_scale=1.0, frequency=F0):
    omega = 2 * math.pi * frequency
    f = frequency
    temp = corner["temp"] + 273.15
    four_kt = 4 * BOLTZMANN * temp
    q1, q2, q3, q4 = (devices[name] for name in DEVICES)

    l1, l2, l3, l4, l5, l6 = (spiral_impedance(point, name, corner, f) for name in ("l1", "l2", "l3", "l4", "l5", "l6"))
    l2 = l2 * emitter_scale

    # input stage, driven by the source through xc1 and L1, with the bias feed at its base
    series1 = RS + capacitor(point["c1_ff"], f) + l1
    feed1 = 1.0 / point["rf_ohm"]
    first = stage(q1, 1.0 / series1, feed1, l2, point["cbe1_ff"] * 1e-15, f)
    port = first["impedance"] + series1 - RS
    s11 = (port - RS) / (port + RS)
    alpha2 = cascode(q2, q1.cmu, f)

    # second stage with its shunt feedback taken as Miller admittances at b3 and c4
    feedback = 1.0 / (point["rfb_ohm"] + capacitor(point["cfb_ff"], f))
    tank2 = 1.0 / l5 + 1.0 / point["rd2_ohm"] + 1j * omega * q4.cmu
    load = capacitor(point["c4_ff"], f) + RS
    network = capacitor(point["c3_ff"], f) + parallel(l6, load)
    alpha4 = cascode(q4, q3.cmu, f)
    feed3 = q3.gm / (point["rf_ohm"] * q1.gm)
    open_loop = stage(q3, 1e6, feed3, l3, 0.0, f)["signal"] * 1e6 * alpha4
    gain3 = -open_loop / (tank2 + 1.0 / network + feedback)
    y_c4 = tank2 + 1.0 / network + feedback * (1 - 1 / gain3)
    shunt3 = feed3 + feedback * (1 - gain3)

    # stage 1 load at c2 and the second stage driven through xc2
    tank1 = 1.0 / (l4 + point["rl1_ohm"]) + 1j * omega * q2.cmu
    source2 = 1.0 / (1.0 / tank1 + capacitor(point["c2_ff"], f))
    second = stage(q3, source2, shunt3, l3, 0.0, f)

    # signal from the source EMF to rfout; S21 = 2 v_out / EMF for a 50 ohm source
    i_c2 = first["signal"] / series1 * alpha2
    i_c3 = (i_c2 / tank1) * source2 * second["signal"] * alpha4
    v_c4 = i_c3 / y_c4
    v_out = v_c4 * parallel(l6, load) / network * RS / load
    gain = abs(2 * v_out) ** 2

    # stage 1 noise at c2, A^2/Hz
    def power(transfer):
        return abs(transfer * alpha2) ** 2

    source_noise = 4 * BOLTZMANN * T0 / RS * abs(RS / series1) ** 2 * power(first["signal"])
    parts1 = {
        "network": four_kt * (series1.real - RS) / abs(series1) ** 2 * power(first["signal"]),
        "feed": four_kt * feed1 * power(first["signal"]),
        "rb": four_kt / q1.rb * power(first["rb"]),
        "re": four_kt / q1.re * power(first["re"]),
        "emitter": four_kt * (1.0 / l2).real * power(first["emitter"]),
        "base_shot": 2 * CHARGE * q1.ib * power(first["base_shot"]),
        "collector_shot": 2 * CHARGE * q1.ic * power(first["collector_shot"]),
        "load": four_kt * tank1.real,
    }
    f1 = 1 + sum(parts1.values()) / source_noise
    available1 = abs(i_c2) ** 2 / (4 * tank1.real) * 4 * RS

    # stage 2 from the output admittance of stage 1
    def power2(transfer):
        return abs(transfer * alpha4) ** 2

    reference = 4 * BOLTZMANN * T0 * source2.real * power2(second["signal"])
    parts2 = {
        "shunt": four_kt * shunt3.real * power2(second["signal"]),
        "rb": four_kt / q3.rb * power2(second["rb"]),
        "re": four_kt / q3.re * power2(second["re"]),
        "emitter": four_kt * (1.0 / l3).real * power2(second["emitter"]),
        "base_shot": 2 * CHARGE * q3.ib * power2(second["base_shot"]),
        "collector_shot": 2 * CHARGE * q3.ic * power2(second["collector_shot"]),
    }
    f2 = 1 + sum(parts2.values()) / reference
    noise_factor = f1 + (f2 - 1) / available1

    stages = {"f1": f1, "f2": f2, "available_gain_1": available1, "input_impedance": port,
              "second_stage_gain": gain3, "noise_1": parts1, "noise_2": parts2}
    return Estimate(gain, noise_factor, s11, stages)


def corner_table(corner):
    return {key: getattr(corner, key) for key in ("name", "process", "hbt", "res", "cap", "vdd", "temp", "params")}


def run(spec_path, point_path, corner_name="tt", folder="build/hand"):
    from sieve_sizer import render, spec as specification

    block = specification.load_spec(spec_path)
    point = specification.load_point(block, point_path)
    values = render.snap_point(block, point)
    corner = corner_table(block.corner(corner_name))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    netlist.write_text(render.render(block, point))
    devices = bias_point(netlist, corner, block.root, folder)
    return values, devices, corner


BAND = (19.7e9, 20.35e9, 21.0e9)


def band_rows(point, devices, corner, emitter_scale=1.0):
    """Least gain and greatest S11 over the band edges and centre, in dB."""
    estimates = [estimate(point, devices, corner, emitter_scale, frequency) for frequency in BAND]
    return {"gain": min(item.gain_db for item in estimates), "s11": max(item.s11_db for item in estimates),
            "nf": max(item.nf_db for item in estimates)}


def one_emitter_fewer(text, name="xq1"):
    """The netlist with one emitter less on one device, its feeds and mirrors left as drawn."""
    pattern = re.compile(rf"^({re.escape(name)}\s.*\bNx=)(\d+)", re.M)
    found = pattern.search(text)
    if not found or int(found.group(2)) < 2:
        raise ValueError(f"no {name} with two emitters or more in the netlist")
    return pattern.sub(lambda match: f"{match.group(1)}{int(match.group(2)) - 1}", text, count=1)


def faults(spec_path, point_path, corner_name="tt", folder="build/hand"):
    """Rows of the nominal point and of each fault that the hand model can represent.

    le_half halves the emitter spiral of the first stage. q1_one_emitter draws the input device
    with one emitter fewer, so its current follows the mirror and its size. cascode_base_grounded
    has no path through the hand model, whose cascode bases are AC grounded by construction.
    """
    values, devices, corner = run(spec_path, point_path, corner_name, folder)
    table = {"nominal": band_rows(values, devices, corner),
             "le_half": band_rows(values, devices, corner, emitter_scale=0.5)}

    faulted = Path(folder) / "q1_one_emitter"
    faulted.mkdir(parents=True, exist_ok=True)
    netlist = faulted / "netlist.spice"
    netlist.write_text(one_emitter_fewer((Path(folder) / "netlist.spice").read_text()))
    fewer = bias_point(netlist, corner, _root(spec_path), faulted)
    table["q1_one_emitter"] = band_rows(values, fewer, corner)
    table["cascode_base_grounded"] = None
    return table


def cascode_bases_grounded(text):
    """The netlist with the cascode bases of both stages on gnd in place of the divider."""
    changed, count = re.subn(r"^(xq[24]\s+\S+\s+)vb(\s)", r"\1gnd\2", text, flags=re.M)
    if count != 2:
        raise ValueError(f"expected two cascode devices on vb, found {count}")
    return changed


def simulated_faults(spec_path, point_path, corner_name="tt", folder="build/hand"):
    """Least gain and greatest S11 of the sp bench, nominal and under each fault, in dB."""
    from sieve_sizer import render, spec as specification

    block = specification.load_spec(spec_path)
    point = specification.load_point(block, point_path)
    corner = block.corner(corner_name)
    nominal = render.render(block, point)
    halved = emitter_spiral_halved(nominal, block, point)
    netlists = {"nominal": nominal, "le_half": halved, "q1_one_emitter": one_emitter_fewer(nominal),
                "cascode_base_grounded": cascode_bases_grounded(nominal)}

    table = {}
    for name, text in netlists.items():
        run_folder = Path(folder) / "sp" / name
        run_folder.mkdir(parents=True, exist_ok=True)
        netlist = run_folder / "netlist.spice"
        netlist.write_text(text)
        header = ngspice.header(corner, block.devices, block.libraries, block.root, bench="sp")
        deck = ngspice.compose(header, netlist.resolve(), block.benches["sp"].deck)
        result = ngspice.run_deck(deck, run_folder, block.devices, expected=["gain_min_db", "s11_max_db"])
        if result.failure:
            raise RuntimeError(f"sp bench of {name} failed ({result.failure}), see {result.log}")
        table[name] = {"gain": result.figures["gain_min_db"], "s11": result.figures["s11_max_db"]}
    return table


def emitter_spiral_halved(text, block, point):
    """The netlist with L2 drawn at half its inductance.

    Half of L2 may lie below the box of l2_ph, so the spiral line is redrawn rather than the point.
    """
    from sieve_sizer import render

    values = render.snap_point(block, point)
    item = next(entry for entry in block.derived if entry.name == "l2")
    inductance = values[item.inductance] if isinstance(item.inductance, str) else float(item.inductance)
    width = values[item.width] if isinstance(item.width, str) else float(item.width)
    d = spiral.solve_diameter(inductance / 2 * 1e-12, width * 1e-6, item.spacing * 1e-6, item.turns)
    pattern = re.compile(r"^(xl2\s.*\bd=)[0-9.eE+-]+u", re.M)
    if not pattern.search(text):
        raise ValueError("no spiral xl2 with a d= in the netlist")
    return pattern.sub(lambda match: f"{match.group(1)}{round(d * 1e6, 3):g}u", text, count=1)


def _root(spec_path):
    from sieve_sizer import spec as specification

    return specification.load_spec(spec_path).root


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sieve_sizer.hand",
                                     description="Hand gain and Friis noise figure of lna20 at 20.35 GHz.")
    parser.add_argument("spec")
    parser.add_argument("--point", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/hand")
    parser.add_argument("--faults", action="store_true",
                        help="least gain, greatest S11 and NF over the band, nominal and under each fault")
    args = parser.parse_args(argv)

    if args.faults:
        table = faults(args.spec, args.point, args.corner, args.folder)
        bench = simulated_faults(args.spec, args.point, args.corner, args.folder)
        print(f"{'case':24}{'hand gain':>11}{'hand s11':>10}{'hand nf':>9}{'sp gain':>10}{'sp s11':>9}  (dB)")
        for name, rows in table.items():
            hand_part = "   no path through the hand model" if rows is None else \
                f"{rows['gain']:11.2f}{rows['s11']:10.2f}{rows['nf']:9.2f}"
            print(f"{name:24}{hand_part:30}{bench[name]['gain']:10.2f}{bench[name]['s11']:9.2f}")
        return 0

    values, devices, corner = run(args.spec, args.point, args.corner, args.folder)
    result = estimate(values, devices, corner)
    print(f"hand gain = {result.gain_db:.2f} dB, noise figure = {result.nf_db:.2f} dB, "
          f"S11 = {result.s11_db:.2f} dB at {F0 / 1e9:g} GHz, {args.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
