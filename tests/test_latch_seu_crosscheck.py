import math

import pytest

import delay
import latch_seu

from test_latch_seu import CASES, CELL, SCHEMATIC

PROCESS, VDD, TEMP = delay.CORNERS["typ_1p20V_25C"]
TRISE = latch_seu.STRIKE + latch_seu.OPEN_AFTER
LOOP_LEVELS = {"int1": 1, "int2": 0, "int4": 1, "int5": 0, "int6": 1, "int3": 0, "qi": 1}
STEP = 0.002 * VDD


def stand_in(folder, q_wave, changed=None):
    """A latch with 0 stored whose Q follows `q_wave` and whose loop nodes sit at their levels,
    one of them following `changed` (net, pwl) instead; each net carries one off device, so the
    bench finds it as a drain net."""
    lines = [".subckt stand_in Q D GATE VDD VSS", f"vq Q VSS pwl({q_wave})"]
    for net, logic in LOOP_LEVELS.items():
        if changed and changed[0] == net:
            lines.append(f"v{net} {net} VSS pwl({changed[1]})")
        else:
            lines.append(f"v{net} {net} VSS {logic * VDD}")
    for index, net in enumerate(["n1", *LOOP_LEVELS]):
        lines.append(f"XM{index} {net} VSS {net} VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1")
    lines.append(".ends")
    path = folder / "stand_in.spice"
    path.write_text("* strike bench stand-in, written by tests/test_latch_seu_crosscheck.py\n" + "\n".join(lines) + "\n")
    return path


def strike(folder, netlist, net, shape="fast"):
    netlist, folder, header = delay.prepare(netlist, folder, PROCESS)
    bench = latch_seu.make_bench("stand_in", netlist, folder / "strikes", VDD, TEMP, header, latch_seu.Design(),
                                 [net], [*LOOP_LEVELS])
    run = latch_seu.strike_run(bench, ("hold", net, 0, "down", shape), net, 0, "down", shape)
    return latch_seu.Strikes(bench).run([run])[0]


def glitch(peak_time, height, width=20e-12):
    points = [(0, 0), (peak_time - width, 0), (peak_time, height), (peak_time + width, 0)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


# Q moves a tenth of the supply plus or less a step at the first instant that the judge counts,
# which is later for qi and Q's own net than for any other
@pytest.mark.parametrize("net, fraction", [("n1", latch_seu.TENTH), ("qi", latch_seu.HUNDREDTH),
                                           ("Q", latch_seu.HUNDREDTH)])
@pytest.mark.parametrize("extra, upset", [(STEP, True), (-STEP, False)])
def test_judge_at_the_first_instant_that_counts(tmp_path, kit, net, fraction, extra, upset):
    rise, fall = latch_seu.SHAPES["fast"]
    start = latch_seu.STRIKE + latch_seu.decayed_after(rise, fall, fraction)
    record = strike(tmp_path, stand_in(tmp_path, glitch(start, 0.1 * VDD + extra)), net)
    assert record["upset"] is upset


# a full-swing glitch that ends just before the judged window is not an upset
@pytest.mark.parametrize("net, fraction", [("n1", latch_seu.TENTH), ("qi", latch_seu.HUNDREDTH)])
def test_judge_ignores_a_move_before_its_window(tmp_path, kit, net, fraction):
    rise, fall = latch_seu.SHAPES["fast"]
    start = latch_seu.STRIKE + latch_seu.decayed_after(rise, fall, fraction)
    record = strike(tmp_path, stand_in(tmp_path, glitch(start - 25e-12, VDD)), net)
    assert not record["upset"]
    assert record["past_half"]


@pytest.mark.parametrize("offset, flipped", [(-10e-12, True), (10e-12, False)])
def test_loop_flipped_just_before_the_gate_rise(tmp_path, kit, offset, flipped):
    change = TRISE + offset
    wave = f"0 {VDD} {change:.6g} {VDD} {change + 2e-12:.6g} 0"
    record = strike(tmp_path, stand_in(tmp_path, "0 0 1n 0", ("int1", wave)), "n1")
    assert (record["loops"] == ["part1"]) is flipped
    assert record["latent"] is flipped


# second simulation: the charge that the strike source delivers, integrated by ngspice, against
# I0 (tf - tr) for both shapes and both directions
@pytest.mark.parametrize("direction", latch_seu.DIRECTIONS)
@pytest.mark.parametrize("shape", list(latch_seu.SHAPES))
def test_strike_source_delivers_its_charge(tmp_path, kit, direction, shape):
    netlist, folder, header = delay.prepare(stand_in(tmp_path, "0 0 1n 0"), tmp_path, PROCESS)
    bench = latch_seu.make_bench("stand_in", netlist, folder / "strikes", VDD, TEMP, header, latch_seu.Design(),
                                 ["n1"], [*LOOP_LEVELS])
    run = latch_seu.strike_run(bench, ("hold", "n1", 0, direction, shape), "n1", 0, direction, shape)
    charge = bench.simulate([run])[0]["charge_c"]
    rise, fall = latch_seu.SHAPES[shape]
    sign = 1 if direction == "down" else -1
    assert charge == pytest.approx(sign * latch_seu.peak_current(1000e-15, rise, fall) * (fall - rise), rel=0.005)


def own_deck(folder, netlist, header, charge):
    rise, fall = latch_seu.SHAPES["fast"]
    text = (CASES / "latch_seu_crosscheck.sp").read_text().format(
        header=header, netlist=netlist, peak=latch_seu.peak_current(charge, rise, fall))
    deck = folder / f"own_{round(charge * 1e15)}.sp"
    deck.write_text(text)
    return delay.ngspice(deck, ("q_top_v", "beyond_s"))


# second simulation: the critical charge of qi with 0 stored, drawn out of it by the fast shape,
# from the bench's search, and Q's time beyond a tenth of the supply at 1000 fC, each against a
# deck of its own with a finer step
def test_critical_charge_and_transient_against_a_deck_of_their_own(tmp_path, kit):
    netlist, folder, header = delay.prepare(SCHEMATIC, tmp_path, PROCESS)
    bench = latch_seu.make_bench(CELL, netlist, folder / "strikes", VDD, TEMP, header, latch_seu.Design(), ["qi"],
                                 ["int1", "int2", "int4", "int5", "int6", "int3", "qi"])
    strikes = latch_seu.Strikes(bench)
    full = strikes.run([latch_seu.strike_run(bench, ("hold", "qi", 0, "down", "fast"), "qi", 0, "down", "fast")])
    charges = strikes.critical_charges(full, ["qi"])
    critical = charges[("qi", 0)]
    assert critical < 1000e-15

    ported = folder / "qi_port.spice"
    ported.write_text(latch_seu.with_ports(SCHEMATIC.read_text(), CELL, ["qi"]))
    above = own_deck(folder, ported, header, critical)
    below = own_deck(folder, ported, header, critical - 1e-15)
    assert above["q_top_v"] > VDD / 2 > below["q_top_v"]

    # the bench reports the longest transient from a run at its fine step
    fine = strikes.fine([strikes.runs[0]])[0]
    whole = own_deck(folder, ported, header, 1000e-15)
    assert fine["beyond_ps"] == pytest.approx(whole["beyond_s"] * 1e12, rel=0.01)


def settle_bench(folder, q_wave):
    netlist, folder, header = delay.prepare(stand_in(folder, q_wave), folder, PROCESS)
    return latch_seu.make_bench("stand_in", netlist, folder / "settle", VDD, TEMP, header, latch_seu.Design(), [],
                                [*LOOP_LEVELS])


# Q crosses 90% of the supply for the last time 150 ps after GATE's falling 50% point
def test_capture_settle_is_the_last_crossing_after_the_edge(tmp_path, kit):
    setup = 500e-12
    edge = latch_seu.SETUP_CLOSE + latch_seu.RAMP / 2 + setup
    # a dip back below 90% before the last crossing, which the figure must not stop at
    points = [(0, 0), (edge + 50e-12, VDD), (edge + 100e-12, VDD), (edge + 125e-12, 0.8 * VDD),
              (edge + 175e-12, VDD)]
    wave = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    settle = latch_seu.capture_settle(settle_bench(tmp_path, wave), "rise", setup)
    assert settle == pytest.approx(150e-12, abs=1e-12)


def test_capture_that_never_settles_fails(tmp_path, kit):
    with pytest.raises(delay.BenchError, match="missing"):
        latch_seu.capture_settle(settle_bench(tmp_path, f"0 0 1n {0.8 * VDD}"), "rise", 500e-12)


def rc_stand_in(folder, rc):
    """A latch whose loop nodes and qi follow D through one RC, whatever GATE does; each net
    carries one off device, so the bench finds it as a drain net."""
    lines = [".subckt rc_latch Q D GATE VDD VSS",
             "ed follow VSS D VSS 1", "rd follow late 1k", f"cd late VSS {rc / 1e3:.6g}",
             f"eq qi VSS vcc late 1", f"vcc vcc VSS {VDD}", "eo Q VSS late VSS 1"]
    for net, logic in LOOP_LEVELS.items():
        if net != "qi":
            lines.append(f"e{net} {net} VSS {'vcc late' if logic else 'late VSS'} 1")
    for index, net in enumerate(LOOP_LEVELS):
        lines.append(f"XM{index} {net} VSS {net} VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1")
    lines.append(".ends")
    path = folder / "rc_latch.spice"
    path.write_text("* setup search stand-in, written by tests/test_latch_seu_crosscheck.py\n" + "\n".join(lines) + "\n")
    return path


# hand calculation: a ramp of T into one RC reaches half its swing RC ln(2 RC (exp(T / RC) - 1) / T)
# after the ramp's start, and the ramp's own 50% point is T / 2 after it, so qi passes half the
# supply that long after D's 50% point and the setup search lands on the next whole ps
@pytest.mark.parametrize("sense", latch_seu.SENSES)
def test_setup_search_on_an_rc_stand_in(tmp_path, kit, sense):
    rc = 300e-12
    ramp = latch_seu.RAMP
    delay_s = rc * math.log(2 * rc * (math.exp(ramp / rc) - 1) / ramp) - ramp / 2
    netlist, folder, header = delay.prepare(rc_stand_in(tmp_path, rc), tmp_path, PROCESS)
    found = latch_seu.setup_time("rc_latch", netlist, folder, VDD, TEMP, header, sense, guess=200e-12)
    assert delay_s < found <= delay_s + 1.5e-12


# second simulation: the restore time of int3 with 1 stored, the slower shape drawn out of it,
# from the bench's search, against the review's strike deck, a deck of its own, with GATE
# rising 10 ps later (Q holds) and 20 ps earlier (Q leaves a tenth of the supply)
def test_restore_time_against_a_deck_of_its_own(tmp_path, kit, monkeypatch):
    import latch_review

    netlist, folder, header = delay.prepare(SCHEMATIC, tmp_path, PROCESS)
    design = latch_seu.Design(restore_nets=("int3",))
    bench = latch_seu.make_bench(CELL, netlist, folder / "strikes", VDD, TEMP, header, design, ["int3"],
                                 ["int1", "int2", "int4", "int5", "int6", "int3", "qi"])
    strikes = latch_seu.Strikes(bench)
    hold = strikes.run([latch_seu.strike_run(bench, ("hold", "int3", 1, "down", "slow"), "int3", 1, "down", "slow")])
    restore = strikes.restore_times(hold)["int3"]
    assert restore is not None and restore < latch_seu.OPEN_AFTER

    ported = folder / "int3_port.spice"
    ported.write_text(latch_seu.with_ports(SCHEMATIC.read_text(), CELL, ["int3"]))
    moves = {}
    for label, open_after in (("later", restore + 10e-12), ("earlier", restore - 20e-12)):
        monkeypatch.setattr(latch_review, "OPEN_AFTER", open_after)
        moves[label] = latch_review.strike(CELL, ported, folder, VDD, TEMP, header, 1, "slow", label).judged
    assert moves["later"] <= latch_seu.UPSET_MOVE < moves["earlier"]
