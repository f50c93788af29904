import re
from pathlib import Path

import pytest

import delay
import setfilt

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

CORNER = "typ_1p20V_25C"
NETLISTS = {
    "cell": ROOT / "cells" / "isf_setfilt_1.spice",
    "asymmetric": CASES / "setfilt_asymmetric.spice",
}
EPSILON_OX = 3.9 * 8.854e-12
THRESHOLD = 0.35
PS = 1e-12


@pytest.fixture(scope="module")
def corner():
    return delay.CORNERS[CORNER]


@pytest.fixture(scope="module")
def widths(tmp_path_factory, corner):
    """Rejected widths of both senses, in seconds, as the bench finds them."""
    process, vdd, temp = corner
    found = {}
    for name, path in NETLISTS.items():
        netlist, folder, header = delay.prepare(path, tmp_path_factory.mktemp(name), process)
        for sense in setfilt.SENSES:
            found[name, sense] = setfilt.reject_width("isf_setfilt_1", netlist, folder, vdd, temp, header, sense)
    return found


def ngspice(folder, text, names):
    deck = folder / "check.sp"
    deck.write_text(text)
    return delay.ngspice(deck, names)


# second simulation: one pulse from a deck of its own, just inside and just past the bench's edge

def excursion(folder, netlist, corner, sense, width):
    process, vdd, temp = corner
    header = delay.write_header(folder, process)
    delay.write_spiceinit(folder)
    rest, peak = (0.0, vdd) if sense == "rise" else (vdd, 0.0)
    edge = setfilt.RAMP
    text = (CASES / "setfilt_pulse.sp").read_text().format(
        header=header, netlist=netlist, temp=temp, vdd=vdd, rest=rest, peak=peak, edge=edge,
        top=width - edge, stop=width + 6e-9)
    measures = ngspice(folder, text, ("peak_v", "trough_v"))
    if sense == "rise":
        return measures["peak_v"] / vdd
    return 1 - measures["trough_v"] / vdd


@pytest.mark.parametrize("name", NETLISTS)
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_second_simulation_brackets_the_bench_width(tmp_path, widths, corner, name, sense):
    width = widths[name, sense]
    inside = excursion(tmp_path, NETLISTS[name], corner, sense, width - 3 * PS)
    outside = excursion(tmp_path, NETLISTS[name], corner, sense, width + setfilt.RESOLUTION + 3 * PS)
    assert inside < 0.5 < outside


# hand calculation: int3 charged to the far threshold of S by the current of I3

def devices(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) >= 8:
            found[fields[0]] = {
                "nets": fields[1:5],
                "model": fields[5],
                "w": float(re.search(r"\bw=([\d.]+)u", line).group(1)) * 1e-6,
                "l": float(re.search(r"\bl=([\d.]+)u", line).group(1)) * 1e-6,
            }
    return found


def oxide_capacitance():
    """Gate capacitance per area of each device from the kit's oxide thickness."""
    text = (delay.ngspice_folder() / "models" / "sg13g2_moslv_parm.lib").read_text()
    thickness = {kind: float(value) for value, kind in re.findall(r"toxo\s*=\s*'([\d.e+-]+)\*sg13g2_lv_(\w+)_toxo'", text)}
    assert set(thickness) == {"nmos", "pmos"}
    return {f"sg13_lv_{kind}": EPSILON_OX / value for kind, value in thickness.items()}


def operating_points(folder, path, corner):
    """Thresholds of S with its load, and the currents of I3 and of the input inverter at the
    middle of their swings."""
    process, vdd, temp = corner
    header = delay.write_header(folder, process)
    delay.write_spiceinit(folder)
    found = devices(path)

    def line(name, **nets):
        device = found[name]
        drain, gate, source, bulk = device["nets"]
        drain, gate = nets.get("drain", drain), nets.get("gate", gate)
        return f"{name} {drain} {gate} {source} {bulk} {device['model']} w={device['w']} l={device['l']}"

    stage = [line(name) for name in ("XNS1", "XNS2", "XPS1", "XPS2", "XNSF", "XPSF")]
    stage += [line("XNO", drain="x"), line("XPO", drain="x")]
    head = ["hand calculation inputs", f'.include "{header}"', f".temp {temp}",
            f"vdd VDD 0 {vdd}", "vss VSS 0 0", "vin int3 0 0"]
    # one deck a threshold, because each dc analysis keeps only its own vectors
    up = head + stage + [".control", "set num_threads=1", f"dc vin 0 {vdd} 0.001",
                         f"meas dc up when v(qi)={vdd / 2} fall=1", "let high_v = up", "print high_v", ".endc", ".end"]
    down = head + stage + [".control", "set num_threads=1", f"dc vin {vdd} 0 -0.001",
                           f"meas dc down when v(qi)={vdd / 2} rise=1", "let low_v = down", "print low_v", ".endc", ".end"]
    high = ngspice(folder, "\n".join(up) + "\n", ("high_v",))["high_v"]
    low = ngspice(folder, "\n".join(down) + "\n", ("low_v",))["low_v"]

    currents = head[:5] + [
        f"vp p 0 {high / 2}", line("XP3", drain="p", gate="VSS"),
        f"vn n 0 {(vdd + low) / 2}", line("XN3", drain="n", gate="VDD"),
        f"vip ip 0 {vdd / 2}", line("XPI", drain="ip", gate="VSS"),
        f"vin in 0 {vdd / 2}", line("XNI", drain="in", gate="VDD"),
        ".control", "set num_threads=1", "op",
        "let weak_p = abs(i(vp))", "let weak_n = abs(i(vn))", "let input_p = abs(i(vip))", "let input_n = abs(i(vin))",
        "print weak_p weak_n input_p input_n", ".endc", ".end"]
    values = ngspice(folder, "\n".join(currents) + "\n", ("weak_p", "weak_n", "input_p", "input_n"))
    values.update(high=high, low=low)
    return values


def hand_widths(folder, path, corner):
    """Time for d3 to cross half the supply, then the charge that int3 needs to reach the far
    threshold of S over the current of I3. The charge holds the gates of S's input stacks and half
    the channel charge of the I3 device that turns off, which is dumped onto int3."""
    _, vdd, _ = corner
    points = operating_points(folder, path, corner)
    found = devices(path)
    capacitance = oxide_capacitance()

    def gate(name):
        device = found[name]
        return capacitance[device["model"]] * device["w"] * device["l"]

    stack = sum(gate(name) for name in ("XNS1", "XNS2", "XPS1", "XPS2"))
    d3 = gate("XN3") + gate("XP3")
    rise = (d3 * vdd / 2 / points["input_n"]
            + (stack * points["high"] + gate("XN3") * (vdd - THRESHOLD) / 2) / points["weak_p"])
    fall = (d3 * vdd / 2 / points["input_p"]
            + (stack * (vdd - points["low"]) + gate("XP3") * (vdd - THRESHOLD) / 2) / points["weak_n"])
    return {"rise": rise, "fall": fall}


@pytest.fixture(scope="module")
def hand(tmp_path_factory, corner):
    return {name: hand_widths(tmp_path_factory.mktemp(f"hand_{name}"), path, corner)
            for name, path in NETLISTS.items()}


@pytest.mark.parametrize("name", NETLISTS)
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_bench_width_against_hand_calculation(widths, hand, name, sense):
    # the model leaves out how far the slow d3 edge lets I3 conduct, so it is good to about a third
    ratio = widths[name, sense] / hand[name][sense]
    assert 0.6 < ratio < 1.6


def test_hand_calculation_and_bench_agree_on_the_slower_sense(widths, hand):
    assert widths["asymmetric", "rise"] > 1.5 * widths["asymmetric", "fall"]
    assert hand["asymmetric"]["rise"] > 1.5 * hand["asymmetric"]["fall"]
