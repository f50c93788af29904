import math
import os
from pathlib import Path

import pytest

import delay
import latch_seu
from delay import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = ROOT / "cells" / "isf_dlhq_rh_1.spice"

PROCESS, VDD, TEMP = delay.CORNERS["typ_1p20V_25C"]
CELL = "isf_dlhq_rh_1"

# hand calculation: the fast shape peaks at 12.79 ps at 0.6968 of I0, and late in its fall the
# current is I0 exp(-t / 50 ps), so it reaches a tenth of the peak at 50 ps ln(1 / 0.06968) and a
# hundredth at 50 ps ln(1 / 0.006968); the slow shape is the same four times slower
TENTH = {"fast": 133.19e-12, "slow": 532.76e-12}
HUNDREDTH = {"fast": 248.32e-12, "slow": 993.27e-12}


# netlist

def test_drain_nets_of_the_latch_leave_out_the_pins_and_supplies():
    nets = latch_seu.drain_nets(SCHEMATIC.read_text(), CELL)
    assert len(nets) == 31
    assert "Q" in nets and "qi" in nets and "ckbc" in nets
    assert not {"D", "GATE", "VDD", "VSS"} & set(nets)


def test_drain_nets_join_continuation_lines():
    text = ".subckt cell Q D GATE VDD VSS\nX1 a D\n+ VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n.ends\n"
    assert latch_seu.drain_nets(text, "cell") == ["a"]


@pytest.mark.parametrize("line, message", [
    ("X1 a D VSS VSS other_cell", "unknown device model"),
    ("X1 a D VSS", "unexpected device"),
    ("Q1 a D VSS npn", "unexpected device"),
])
def test_drain_nets_refuse_what_they_cannot_read(line, message):
    text = f".subckt cell Q D GATE VDD VSS\n{line}\n.ends\n"
    with pytest.raises(BenchError, match=message):
        latch_seu.drain_nets(text, "cell")


def test_drain_nets_need_the_cell_once():
    with pytest.raises(BenchError, match="no single"):
        latch_seu.drain_nets(".subckt other Q D GATE VDD VSS\n.ends\n", CELL)
    with pytest.raises(BenchError, match="no .ends"):
        latch_seu.drain_nets(f".subckt {CELL} Q D GATE VDD VSS\nX1 a D VSS VSS sg13_lv_nmos\n", CELL)


# strike shape

@pytest.mark.parametrize("shape", ["fast", "slow"])
def test_decay_to_a_tenth_and_a_hundredth(shape):
    rise, fall = latch_seu.SHAPES[shape]
    assert latch_seu.decayed_after(rise, fall, latch_seu.TENTH) == pytest.approx(TENTH[shape], rel=1e-4)
    assert latch_seu.decayed_after(rise, fall, latch_seu.HUNDREDTH) == pytest.approx(HUNDREDTH[shape], rel=1e-4)


# strike source

@pytest.mark.parametrize("rise, fall", [(5e-12, 50e-12), (20e-12, 200e-12)])
def test_peak_current_gives_the_charge(rise, fall):
    peak = latch_seu.peak_current(1000e-15, rise, fall)
    # the integral of I0 (exp(-t/tf) - exp(-t/tr)) from 0 to infinity
    assert peak * (fall - rise) == pytest.approx(1000e-15)


@pytest.mark.parametrize("rise, fall", [(50e-12, 5e-12), (20e-12, 20e-12), (0.0, 50e-12)])
def test_strike_shape_out_of_order_fails(rise, fall):
    with pytest.raises(BenchError, match="tr < tf"):
        latch_seu.peak_current(1000e-15, rise, fall)


@pytest.mark.parametrize("rise, fall", [(5e-12, 50e-12), (20e-12, 200e-12)])
def test_judging_starts_where_the_current_falls_below_a_tenth(rise, fall):
    def shape(t):
        return math.exp(-t / fall) - math.exp(-t / rise)
    top = max(shape(k * 1e-14) for k in range(1, 100000))
    moment = latch_seu.decayed_after(rise, fall)
    assert shape(moment) == pytest.approx(0.1 * top, rel=1e-6)
    assert shape(moment - 1e-12) > 0.1 * top > shape(moment + 1e-12)


# logic levels

@pytest.mark.parametrize("value, logic", [(0.099 * VDD, 0), (0.101 * VDD, None), (0.899 * VDD, None), (0.901 * VDD, 1)])
def test_levels_within_a_tenth_of_a_rail(value, logic):
    assert latch_seu.level(value, VDD) == logic


# judges

@pytest.mark.parametrize("voltages, expected, result", [
    ((0.59, 0.61), (0, 1), False),
    ((0.61, 0.61), (0, 1), True),
    ((0.59, 0.59), (0, 1), True),
    ((0.61, 0.59), (1, 0), False),
    ((0.59, 0.59), (1, 0), True),
    ((0.61, 0.61), (1, 0), True),
])
def test_a_loop_is_flipped_when_either_node_is_past_half(voltages, expected, result):
    assert latch_seu.flipped(voltages, expected, VDD) is result


# searches

def thresholds_judge(thresholds, log=None):
    """evaluate() for bisect_groups from each case's own threshold."""
    def evaluate(asked):
        if log is not None:
            log.append(list(asked))
        return [x >= thresholds[index] for index, x in asked]
    return evaluate


@pytest.mark.parametrize("order", [(7, 40), (40, 7)])
def test_least_threshold_of_a_group_in_either_order(order):
    cases = [{"group": "a", "low": 0, "high": 1000} for _ in order]
    assert latch_seu.bisect_groups(cases, thresholds_judge(order)) == {"a": 7}


@pytest.mark.parametrize("order", [(70, 240), (240, 70)])
def test_greatest_threshold_of_a_group_in_either_order(order):
    cases = [{"group": "a", "low": None, "start": 14, "high": 300} for _ in order]
    assert latch_seu.bisect_groups(cases, thresholds_judge(order), least=False) == {"a": max(order)}


def test_groups_are_searched_apart():
    cases = [{"group": "a", "low": 0, "high": 1000}, {"group": "b", "low": 0, "high": 1000}]
    assert latch_seu.bisect_groups(cases, thresholds_judge((12, 900))) == {"a": 12, "b": 900}


# the grid is whole fC: a case that first fails at 1000 fC is found at 1000, one at 999 at 999
@pytest.mark.parametrize("threshold, found", [(1000, 1000), (999, 999), (1, 1), (2, 2)])
def test_bisection_ends_of_the_charge_bracket(threshold, found):
    cases = [{"group": "a", "low": 0, "high": 1000}]
    assert latch_seu.bisect_groups(cases, thresholds_judge((threshold,))) == {"a": found}


def test_a_start_that_already_hits_ends_the_search():
    log = []
    cases = [{"group": "a", "low": None, "start": 14, "high": 300}]
    assert latch_seu.bisect_groups(cases, thresholds_judge((10,), log), least=False) == {"a": 14}
    assert len(log) == 1


def test_a_case_that_cannot_lower_the_least_is_dropped():
    log = []
    cases = [{"group": "a", "low": 0, "high": 1000}, {"group": "a", "low": 0, "high": 1000}]
    latch_seu.bisect_groups(cases, thresholds_judge((10, 900), log))
    asked_of_second = [x for round_ in log for index, x in round_ if index == 1]
    assert len(asked_of_second) < 5


def test_an_empty_bracket_fails():
    with pytest.raises(BenchError, match="empty"):
        latch_seu.bisect_groups([{"group": "a", "low": 5, "high": 5}], thresholds_judge((5,)))


@pytest.mark.parametrize("guess", [None, 0.2e-9, 0.9e-9, 3.9e-9])
@pytest.mark.parametrize("threshold", [1e-12, 567e-12, 4e-9])
def test_seeded_bisection_finds_the_threshold_from_any_guess(guess, threshold):
    found = latch_seu.seeded_bisection(lambda x: x >= threshold - 1e-15, 0.0, 4e-9, 1e-12, guess)
    assert found == pytest.approx(threshold, abs=1e-16)


def test_seeded_bisection_that_passes_at_its_low_end_fails():
    with pytest.raises(BenchError, match="lower end"):
        latch_seu.seeded_bisection(lambda x: True, 0.0, 4e-9, 1e-12, 1e-9)


def test_seeded_bisection_that_fails_at_its_high_end_fails():
    with pytest.raises(BenchError, match="upper end"):
        latch_seu.seeded_bisection(lambda x: x > 4e-9, 0.0, 4e-9, 1e-12, 1e-9)


# setup criterion

def setup_values(edge, settled, new):
    values = {"output_edge_v": edge, "output_settled_v": settled}
    for loop in latch_seu.LOOPS:
        values[f"{loop}_0_v"] = (1 - new) * VDD
        values[f"{loop}_1_v"] = new * VDD
    return values


def bench_stub(design=None):
    nets = latch_seu.drain_nets(SCHEMATIC.read_text(), CELL)
    return latch_seu.Bench(cell=CELL, netlist=Path("x"), folder=Path("x"), header=Path("x"), vdd=VDD, temp=TEMP,
                           nodes={net: net for net in nets}, ports=[], struck=nets,
                           design=design or latch_seu.Design())


# qi holds the inverse of D, so a rising D needs qi below half the supply at the closing edge
@pytest.mark.parametrize("new, edge, met", [
    (1, 0.59, True), (1, 0.61, False), (0, 0.61, True), (0, 0.59, False),
])
def test_setup_needs_the_output_past_half_at_the_closing_edge(new, edge, met):
    settled = (1 - new) * VDD
    assert latch_seu.setup_met(bench_stub(), setup_values(edge, settled, new), new) is met


@pytest.mark.parametrize("new", [0, 1])
@pytest.mark.parametrize("node", ["int1", "int2", "int4", "int5", "int6", "int3"])
def test_setup_needs_every_loop_at_the_new_value(new, node):
    values = setup_values((1 - new) * VDD, (1 - new) * VDD, new)
    assert latch_seu.setup_met(bench_stub(), values, new)
    for loop, nodes in latch_seu.LOOPS.items():
        if node in nodes:
            name = f"{loop}_{nodes.index(node)}_v"
    # a tenth of the supply short of the rail is not yet held
    values[name] = VDD * (0.85 if values[name] > VDD / 2 else 0.15)
    assert not latch_seu.setup_met(bench_stub(), values, new)


# batches

def batch_text(*runs):
    return "\n".join(f"run = {index}\n" + "\n".join(f"{name} = {value}" for name, value in values.items())
                     for index, values in enumerate(runs))


def printing_run(*names):
    return latch_seu.Run(key=("hold", "int3", 0, "down", "fast"), params={},
                         measures={name: "max v(q) from=0 to=1n" for name in names})


def test_batch_output_is_read_run_by_run():
    runs = [printing_run("a_v", "b_v"), printing_run("a_v", "b_v")]
    results = latch_seu.parse_batch(batch_text({"a_v": 1, "b_v": 2}, {"a_v": 3, "b_v": 4}), runs)
    assert results == [{"a_v": 1, "b_v": 2}, {"a_v": 3, "b_v": 4}]


@pytest.mark.parametrize("text, message", [
    ("", "printed runs"),
    ("run = 0\na_v = 1\n", "printed runs"),
    ("run = 0\na_v = 1\nrun = 1\n", "missing"),
    ("run = 0\na_v = 1\nrun = 1\na_v = nope\n", "garbled"),
    ("run = 1\na_v = 1\nrun = 0\na_v = 1\n", "printed runs"),
])
def test_batch_output_short_of_a_run_or_measure_fails(text, message):
    with pytest.raises(BenchError, match=message):
        latch_seu.parse_batch(text, [printing_run("a_v"), printing_run("a_v")])


# records

def record(key, upset=False, latent=False, beyond=0.0):
    return {"key": list(key), "upset": upset, "latent": latent, "beyond_ps": beyond}


@pytest.mark.parametrize("order", [(300.0, 1200.0), (1200.0, 300.0)])
def test_longest_transient_in_either_order(order):
    records = [record(("hold", "qi", stored, "up", "fast"), beyond=value) for stored, value in enumerate(order)]
    assert latch_seu.summary(records)["q_transient_ps"] == 1200.0


def test_upsets_count_strikes_not_runs():
    key = ("hold", "qi", 0, "up", "fast")
    records = [record(key, upset=True), record(key, upset=True), record(("hold", "qi", 1, "up", "fast"), upset=True),
               record(("pin", "GATE", 0, "up", "fast"), upset=True),
               record(("capture", "int1", 1, "down", "slow", "rise", 100), latent=True)]
    assert latch_seu.summary(records) == {"upsets": 2, "q_transient_ps": 0.0, "latent_flips": 1}


def test_summary_without_strikes_fails():
    with pytest.raises(BenchError, match="no strike"):
        latch_seu.summary([record(("pin", "GATE", 0, "up", "fast"))])


def judged_values(charge=1000e-15, judged=(0.0, 0.0), whole=(0.0, 0.0), loops=None):
    values = {"charge_c": charge, "judged_high_v": judged[0], "judged_low_v": judged[1],
              "whole_high_v": whole[0], "whole_low_v": whole[1], "beyond_s": 0.0}
    for loop in latch_seu.LOOPS:
        first, second = (loops or {}).get(loop, (VDD, 0.0))
        values[f"{loop}_0_v"], values[f"{loop}_1_v"] = first, second
    return values


def strike_key(direction="down"):
    return latch_seu.Run(key=("hold", "int1", 0, direction, "fast"), params={}, charge=1000e-15)


@pytest.mark.parametrize("factor", [0.979, 1.021])
def test_charge_past_its_tolerance_fails(factor):
    with pytest.raises(BenchError, match="delivered"):
        latch_seu.judged(bench_stub(), strike_key(), judged_values(charge=factor * 1000e-15))


@pytest.mark.parametrize("factor", [0.981, 1.019])
def test_charge_within_its_tolerance_passes(factor):
    latch_seu.judged(bench_stub(), strike_key(), judged_values(charge=factor * 1000e-15))


def test_charge_of_the_wrong_sign_fails():
    with pytest.raises(BenchError, match="delivered"):
        latch_seu.judged(bench_stub(), strike_key("up"), judged_values(charge=1000e-15))


@pytest.mark.parametrize("move, upset", [(0.099, False), (0.101, True)])
@pytest.mark.parametrize("side", ["high", "low"])
def test_upset_is_a_move_past_a_tenth_of_the_supply(move, upset, side):
    # stored 0, so Q sits at VSS; a move below it counts as well
    value = move * VDD if side == "high" else -move * VDD
    found = latch_seu.judged(bench_stub(), strike_key(), judged_values(judged=(value, value), whole=(value, value)))
    assert found["upset"] is upset


@pytest.mark.parametrize("loop, latent", [("part1", True), ("part2", True), ("part3", False)])
def test_latent_flips_leave_out_the_restored_loop(loop, latent):
    found = latch_seu.judged(bench_stub(), strike_key(), judged_values(loops={loop: (0.0, VDD)}))
    assert found["loops"] == [loop]
    assert found["latent"] is latent


def test_a_flipped_loop_under_an_upset_is_not_latent():
    found = latch_seu.judged(bench_stub(), strike_key(), judged_values(judged=(VDD, VDD), loops={"part1": (0.0, VDD)}))
    assert found["upset"] and not found["latent"]


@pytest.mark.parametrize("net, loops, past_half, result", [
    ("int1", ["part1"], False, True),
    ("int1", ["part2"], False, False),
    ("k1p", ["part1"], False, False),
    ("k1p", [], True, True),
    ("qi", [], False, False),
])
def test_critical_criterion_by_net(net, loops, past_half, result):
    found = {"loops": loops, "past_half": past_half}
    assert latch_seu.critical(latch_seu.Design(), found, net) is result


# critical charges from stubbed strikes: each combination's own least charge

class StubStrikes(latch_seu.Strikes):
    def __init__(self, thresholds, design=None):
        super().__init__(bench_stub(design))
        self.thresholds = thresholds
        self.count = 0

    def run(self, runs):
        self.count += len(runs)
        found = []
        for run in runs:
            limit = self.thresholds.get(run.key[1:5], 2000e-15)
            found.append({"key": list(run.key), "past_half": run.charge >= limit - 1e-18, "loops": [],
                          "upset": False, "latent": False, "beyond_ps": 0.0})
        return found


def hold_records(strikes, nets):
    return strikes.run([latch_seu.Run(key=("hold", net, stored, direction, shape), params={}, charge=1000e-15)
                        for net in nets for stored, direction, shape in latch_seu.combos()])


@pytest.mark.parametrize("order", [(("up", 15e-15), ("down", 40e-15)), (("down", 15e-15), ("up", 40e-15))])
def test_critical_charge_is_the_least_over_directions(order):
    thresholds = {("qi", 0, direction, "fast"): charge for direction, charge in order}
    strikes = StubStrikes(thresholds)
    charges = strikes.critical_charges(hold_records(strikes, ["qi"]), ["qi"])
    assert charges[("qi", 0)] == pytest.approx(15e-15)
    assert charges[("qi", 1)] == pytest.approx(1000e-15)


@pytest.mark.parametrize("order", [((0, 15e-15), (1, 40e-15)), ((1, 15e-15), (0, 40e-15))])
def test_critical_charge_is_kept_per_stored_value(order):
    thresholds = {("qi", stored, "up", "slow"): charge for stored, charge in order}
    strikes = StubStrikes(thresholds)
    charges = strikes.critical_charges(hold_records(strikes, ["qi"]), ["qi"])
    assert {stored: charges[("qi", stored)] for stored in (0, 1)} == pytest.approx(dict(order))


def test_a_hardened_node_costs_one_run_a_strike():
    strikes = StubStrikes({})
    hold = hold_records(strikes, ["int3"])
    strikes.critical_charges(hold, ["int3"])
    assert strikes.count == len(latch_seu.combos())


@pytest.mark.parametrize("threshold, found", [(1000.5e-15, 1000e-15), (999.5e-15, 1000e-15), (998.5e-15, 999e-15)])
def test_critical_charge_just_inside_and_past_1000_fc(threshold, found):
    strikes = StubStrikes({("qi", 0, "up", "fast"): threshold})
    charges = strikes.critical_charges(hold_records(strikes, ["qi"]), ["qi"])
    assert charges[("qi", 0)] == pytest.approx(found)


# options

def test_loops_option():
    assert latch_seu.loops_option("a=x:y,b=u:v") == {"a": ("x", "y"), "b": ("u", "v")}


@pytest.mark.parametrize("text", ["a=x", "a=x:y:z", "=x:y", "a=:y"])
def test_garbled_loops_option_fails(text):
    with pytest.raises(Exception, match="NAME=INVERSE:TRUE"):
        latch_seu.loops_option(text)


# runs through ngspice

def stub_ngspice_on_path(tmp_path, monkeypatch, mode):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = {"silent": "exit 0", "garbled": "for run in 0 1 2 3 4 5 6 7; do echo \"run = $run\"; echo 'charge_c = what'; done", "failing": "exit 1"}[mode]
    (folder / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("mode, message", [("silent", "printed runs"), ("garbled", "garbled"),
                                           ("failing", "exit code")])
def test_main_fails_on_a_bad_run(tmp_path, monkeypatch, capsys, kit, mode, message):
    stub_ngspice_on_path(tmp_path, monkeypatch, mode)
    code = latch_seu.main(["--netlist", str(SCHEMATIC), "--corner", "typ_1p20V_25C", "--dir", str(tmp_path / "run"),
                           "--nets", "int3", "--no-capture", "--no-pins", "--no-restore", "--no-qcrit"])
    assert code == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    code = latch_seu.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "typ_1p20V_25C",
                           "--dir", str(tmp_path / "run")])
    assert code == 1
    assert "not found" in capsys.readouterr().err


def test_unknown_net_fails(tmp_path, capsys, kit):
    code = latch_seu.main(["--netlist", str(SCHEMATIC), "--corner", "typ_1p20V_25C", "--dir", str(tmp_path / "run"),
                           "--nets", "nosuchnet", "--no-capture", "--no-pins"])
    assert code == 1
    assert "nosuchnet" in capsys.readouterr().err


# runs close to a judge's limit are run again at the fine step

class StubBench(latch_seu.Bench):
    def __init__(self, values):
        stub = bench_stub()
        super().__init__(**{name: getattr(stub, name) for name in stub.__dataclass_fields__})
        self.values = values
        self.steps = []

    def simulate(self, runs):
        self.steps.append([run.params.get("_step", latch_seu.MAX_STEP) for run in runs])
        return [dict(self.values) for _ in runs]


MARGIN = latch_seu.MARGIN
NEAR = [(-MARGIN - 0.001, False), (-MARGIN + 0.001, True), (MARGIN - 0.001, True), (MARGIN + 0.001, False)]


@pytest.mark.parametrize("judged, whole, again", [(0.1 + offset, 0.3, again) for offset, again in NEAR]
                         + [(0.3, 0.5 + offset, again) for offset, again in NEAR])
def test_a_move_near_a_limit_is_run_again_at_the_fine_step(judged, whole, again):
    bench = StubBench(judged_values(judged=(judged * VDD, 0), whole=(whole * VDD, 0)))
    run = latch_seu.Run(key=("hold", "int1", 0, "down", "fast"), params={}, charge=1000e-15)
    records = latch_seu.Strikes(bench).run([run])
    assert bench.steps[1:] == ([[latch_seu.FINE_STEP]] if again else [])
    assert records[0].get("fine", False) is again


@pytest.mark.parametrize("node, again", [(0.5 + offset, again) for offset, again in NEAR])
def test_a_loop_node_near_half_is_run_again(node, again):
    bench = StubBench(judged_values(loops={"part2": (VDD, node * VDD)}))
    run = latch_seu.Run(key=("hold", "int1", 0, "down", "fast"), params={}, charge=1000e-15)
    latch_seu.Strikes(bench).run([run])
    assert (len(bench.steps) == 2) is again


@pytest.mark.parametrize("order", [(1000.0, 62.0), (62.0, 1000.0)])
def test_each_upset_is_printed_once_at_its_largest_charge(order):
    key = ("hold", "qi", 0, "down", "fast")
    records = [{"key": list(key), "upset": True, "charge_fc": charge} for charge in order]
    records.append({"key": ["pin", "GATE", 0, "up", "fast"], "upset": True, "charge_fc": 1000.0})
    cases = latch_seu.upset_cases(records)
    assert [case["charge_fc"] for case in cases] == [1000.0]


@pytest.mark.parametrize("corner, searched", [("typ_1p20V_25C", True), ("slow_1p08V_125C", False)])
def test_searches_run_only_at_their_corners(tmp_path, monkeypatch, corner, searched):
    seen = {}

    def stub(cell, netlist, folder, vdd, temp, process, header, design, nets, qcrit, restore, capture, pins, jobs):
        seen.update(qcrit=qcrit, restore=restore, capture=capture)
        return {"upsets": 0}, []
    monkeypatch.setattr(latch_seu, "run", stub)
    code = latch_seu.main(["--netlist", str(SCHEMATIC), "--corner", corner, "--dir", str(tmp_path),
                           "--search-corners", "typ_1p20V_25C"])
    assert code == 0
    assert seen == {"qcrit": searched, "restore": searched, "capture": True}


class FineStrikes(latch_seu.Strikes):
    """Records whose time beyond a tenth is `coarse` and, run again, `fine`."""

    def __init__(self, coarse, fine):
        super().__init__(bench_stub())
        self.values = fine
        for index, beyond in enumerate(coarse):
            self.records.append(record(("hold", "qi", index, "up", "fast"), beyond=beyond))
            self.runs.append(index)

    def fine(self, runs):
        return [{**record(("hold", "qi", index, "up", "fast"), beyond=self.values[index]), "fine": True}
                for index in runs]


@pytest.mark.parametrize("coarse, fine, longest", [
    ((500.0, 400.0), (300.0, 420.0), 420.0),
    ((400.0, 500.0), (420.0, 300.0), 420.0),
    ((500.0, 400.0), (480.0, 420.0), 480.0),
])
def test_the_longest_transient_is_one_run_at_the_fine_step(coarse, fine, longest):
    strikes = FineStrikes(coarse, fine)
    strikes.longest_transient()
    assert latch_seu.summary(strikes.records)["q_transient_ps"] == longest


def test_driver_buffer_is_the_kits_with_its_inner_net_as_a_port(kit):
    text = latch_seu.buffer_netlist()
    assert ".subckt isf_seu_buffer X A VDD VSS net1" in text
    assert len([line for line in text.splitlines() if line.startswith("X")]) == 4


@pytest.mark.parametrize("body, message", [
    ("XN0 net1 A VSS VSS sg13_lv_nmos\nXN1 X net2 VSS VSS sg13_lv_nmos", "one inner net"),
    ("XN1 X A VSS VSS sg13_lv_nmos", "one inner net"),
])
def test_driver_buffer_with_other_than_one_inner_net_fails(tmp_path, monkeypatch, body, message):
    folder = tmp_path / "libs.ref" / "sg13g2_stdcell" / "spice"
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell.spice").write_text(f".subckt sg13g2_buf_1 X A VDD VSS\n{body}\n.ends\n")
    monkeypatch.setattr(latch_seu.delay, "kit_path", lambda: tmp_path)
    with pytest.raises(BenchError, match=message):
        latch_seu.buffer_netlist()


def test_missing_cell_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(latch_seu.delay, "kit_path", lambda: tmp_path)
    with pytest.raises(BenchError, match="not found"):
        latch_seu.buffer_netlist()
