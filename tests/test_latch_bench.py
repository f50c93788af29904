import os
import re
import stat
import sys
from pathlib import Path

import pytest

import delay
import latch
import setfilt

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
PS = 1e-12
NS = 1e-9
STEP = 0.001 * VDD

GOOD = {
    "delay_rise_s": 600e-12, "delay_fall_s": 700e-12,
    "settle_high_v": VDD, "settle_low_v": 0.0,
    "energy_rise_j": 30e-15, "energy_fall_j": 20e-15,
    "slow_high_v": VDD, "slow_low_v": 0.0,
    "gate_fall_low_j": 4e-15, "gate_rise_low_j": 1e-15, "gate_fall_high_j": 5e-15, "gate_rise_high_j": 2e-15,
    "held_fall_low_v": 0.0, "held_rise_low_v": 0.0, "held_fall_high_v": VDD, "held_rise_high_v": VDD,
    "gate_fall_low_c": 6e-15, "gate_rise_low_c": -6e-15, "gate_fall_high_c": 9e-15, "gate_rise_high_c": -9e-15,
}

# edges of the transparent deck in order, each with its gap to the next edge and its window, in ns
EDGES = (
    ("gate_fall_low", 5, 4), ("gate_rise_low", 5, 4), ("d_rise", 6, 6),
    ("gate_fall_high", 5, 4), ("gate_rise_high", 5, 4), ("d_fall", 6, 6),
    ("slow_rise", 5, 4), ("slow_fall", 5, 4),
)


def edge_times():
    times, start = {}, 1 * NS
    for name, gap, window in EDGES:
        times[name] = start
        times[f"{name}_end"] = start + window * NS
        start += gap * NS
    return times


TIMES = edge_times()

# Q as a fraction of the supply and the end of the window at which it is read
HELD = {
    "held_fall_low_v": (0.0, "gate_fall_low_end"),
    "held_rise_low_v": (0.0, "gate_rise_low_end"),
    "settle_high_v": (1.0, "d_rise_end"),
    "held_fall_high_v": (1.0, "gate_fall_high_end"),
    "held_rise_high_v": (1.0, "gate_rise_high_end"),
    "settle_low_v": (0.0, "d_fall_end"),
    "slow_high_v": (1.0, "slow_rise_end"),
    "slow_low_v": (0.0, "slow_fall_end"),
}

# integrated signal and the edge whose window it spans
INTEGRALS = {
    "energy_rise_j": ("power", "slow_rise"),
    "energy_fall_j": ("power", "slow_fall"),
    "gate_fall_low_j": ("power", "gate_fall_low"),
    "gate_rise_low_j": ("power", "gate_rise_low"),
    "gate_fall_high_j": ("power", "gate_fall_high"),
    "gate_rise_high_j": ("power", "gate_rise_high"),
    "gate_fall_low_c": ("i(vgate)", "gate_fall_low"),
    "gate_rise_low_c": ("i(vgate)", "gate_rise_low"),
    "gate_fall_high_c": ("i(vgate)", "gate_fall_high"),
    "gate_rise_high_c": ("i(vgate)", "gate_rise_high"),
}

DELAYS = {"delay_rise_s": ("d_rise", "rise"), "delay_fall_s": ("d_fall", "fall")}

GATE_CHARGES = ("gate_fall_low_c", "gate_rise_low_c", "gate_fall_high_c", "gate_rise_high_c")


def measures(**changes):
    values = dict(GOOD)
    values.update(changes)
    return values


def threshold(edge, calls=None):
    """A judge that rejects, or misses, every pulse narrower than `edge`."""
    def below(width):
        if calls is not None:
            calls.append(width)
        return width < edge
    return below


def pwl_points(text, source):
    line = next(line for line in text.splitlines() if line.startswith(f"{source} "))
    values = [float(value) for value in line[line.index("(") + 1:line.index(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def deck_measures(text):
    """{printed name: words of its meas line after the measure's name}, through the let lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["meas", "tran"]:
            assert words[2] not in found, f"{words[2]} measured twice"
            found[words[2]] = words[3:]
    renamed = dict(re.findall(r"^let (\w+) = (m_\w+)$", text, re.MULTILINE))
    return {name: found[source] for name, source in renamed.items()}


def fields(words):
    return {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def stop_time(text):
    return float(re.search(r"^tran \S+ (\S+)", text, re.MULTILINE).group(1))


def instant(time):
    """A time in seconds, to 0.01 ps."""
    return pytest.approx(time, rel=0, abs=0.01 * PS)


def crossings(points, level):
    """Times at which a piecewise-linear wave crosses `level`."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


# transparent deck figures

def test_figures_of_good_measures():
    result = latch.figures(measures(), VDD)
    assert result["dq_rise_ps"] == pytest.approx(600)
    assert result["dq_fall_ps"] == pytest.approx(700)
    assert result["dq_ps"] == pytest.approx(650)
    assert result["transparent_energy_fj"] == pytest.approx((30 - 5 * VDD**2 + 20) / 2)
    assert result["gate_energy_fj"] == pytest.approx(3.0)
    assert result["gate_cap_ff"] == pytest.approx(7.5)


@pytest.mark.parametrize("rise, fall", [(30e-15, 20e-15), (20e-15, 30e-15)])
def test_load_is_taken_from_the_rising_edge_only(rise, fall):
    result = latch.figures(measures(energy_rise_j=rise, energy_fall_j=fall), VDD)
    assert result["transparent_energy_fj"] == pytest.approx((rise + fall) / 2 * 1e15 - 5 * VDD**2 / 2)


@pytest.mark.parametrize("name", ["gate_fall_low_j", "gate_rise_low_j", "gate_fall_high_j", "gate_rise_high_j"])
def test_every_gate_edge_counts(name):
    result = latch.figures(measures(**{name: GOOD[name] + 4e-15}), VDD)
    assert result["gate_energy_fj"] == pytest.approx(4.0)


@pytest.mark.parametrize("rise, fall", [(500e-12, 900e-12), (900e-12, 500e-12)])
def test_dq_is_the_mean_of_both_edges(rise, fall):
    result = latch.figures(measures(delay_rise_s=rise, delay_fall_s=fall), VDD)
    assert result["dq_ps"] == pytest.approx(700)


@pytest.mark.parametrize("name", GATE_CHARGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_gate_cap_follows_the_largest_charge_of_any_edge(name, sign):
    result = latch.figures(measures(**{name: sign * 12e-15}), VDD)
    assert result["gate_cap_ff"] == pytest.approx(10.0)


@pytest.mark.parametrize("fall, rise", [(12e-15, -18e-15), (18e-15, -12e-15)])
def test_gate_cap_is_the_largest_magnitude_of_either_sign(fall, rise):
    result = latch.figures(measures(gate_fall_high_c=fall, gate_rise_low_c=rise), VDD)
    assert result["gate_cap_ff"] == pytest.approx(15.0)


@pytest.mark.parametrize("first, second", [(6e-15, 7.2e-15), (7.2e-15, 6e-15)])
def test_gate_cap_of_unequal_edges_with_d_low_and_high(first, second):
    result = latch.figures(measures(gate_fall_low_c=first, gate_rise_low_c=-first,
                                    gate_fall_high_c=second, gate_rise_high_c=-second), VDD)
    assert result["gate_cap_ff"] == pytest.approx(6.0)


@pytest.mark.parametrize("name", HELD)
def test_q_within_five_percent_of_its_rail_at_each_window_end(name):
    rail = HELD[name][0] * VDD
    inward = -1 if rail else 1
    latch.figures(measures(**{name: rail + inward * (0.05 * VDD - STEP)}), VDD)
    with pytest.raises(delay.BenchError, match=f"Q has not settled.*{name}"):
        latch.figures(measures(**{name: rail + inward * (0.05 * VDD + STEP)}), VDD)


def test_dq_that_is_not_positive_fails():
    with pytest.raises(delay.BenchError, match="non-positive"):
        latch.figures(measures(delay_fall_s=-1e-12), VDD)


def test_schedule_keeps_the_windows_apart():
    times = latch.schedule()
    starts = sorted((times[name], name) for name in times if not name.endswith("_end") and name != "stop")
    for (start, name), (following, _) in zip(starts, starts[1:]):
        assert times[f"{name}_end"] <= following
    for name in ("d_rise", "d_fall"):
        assert times[f"{name}_end"] - times[name] >= 6e-9
    for name in ("gate_fall_low", "gate_rise_low", "gate_fall_high", "gate_rise_high", "slow_rise", "slow_fall"):
        assert times[f"{name}_end"] - times[name] == pytest.approx(delay.WINDOW, rel=1e-9, abs=0)
    assert times["stop"] > max(time for name, time in times.items() if name != "stop")


def transparent_deck(tmp_path):
    return latch.write_deck(tmp_path, "cell", tmp_path / "n.spice", tmp_path / "h.spice", VDD, 25.0).read_text()


def test_transparent_deck_drives_the_edges_in_order(tmp_path):
    text = transparent_deck(tmp_path)
    times = TIMES
    assert text.splitlines()[0].startswith("isf latch testbench from benches/latch.py")
    assert "set num_threads=1" in text
    assert re.search(r"^tran 2p \S+ 0 10p$", text, re.MULTILINE)

    d = pwl_points(text, "vd")
    gate = pwl_points(text, "vgate")
    assert d[0] == (0, 0) and gate[0] == (0, VDD)
    d_half = crossings(d, VDD / 2)
    gate_half = crossings(gate, VDD / 2)
    assert len(d_half) == 4 and len(gate_half) == 4
    # D moves only while GATE is high, and GATE moves only while D is steady
    assert gate_half[1] < d_half[0] < gate_half[2]
    assert gate_half[3] < d_half[1]

    # 20% to 80% of 0.1 ns on the bench edges and 1 ns on the energy edges
    for name, ramp in (("d_rise", latch.RAMP), ("d_fall", latch.RAMP), ("slow_rise", latch.SLOW_RAMP),
                       ("slow_fall", latch.SLOW_RAMP)):
        start = times[name]
        edge = [point for point in d if start <= point[0] <= start + ramp + PS]
        assert edge[-1][0] - edge[0][0] == pytest.approx(ramp, rel=1e-6, abs=0)
        assert 0.6 * (edge[-1][0] - edge[0][0]) == pytest.approx(0.1e-9 if ramp == latch.RAMP else 1e-9, rel=1e-6, abs=0)

    # every edge starts at its time in the schedule
    d_edges = ("d_rise", "d_fall", "slow_rise", "slow_fall")
    gate_edges = ("gate_fall_low", "gate_rise_low", "gate_fall_high", "gate_rise_high")
    ramps = {"slow_rise": latch.SLOW_RAMP, "slow_fall": latch.SLOW_RAMP}
    assert d_half == instant([times[name] + ramps.get(name, latch.RAMP) / 2 for name in d_edges])
    assert gate_half == instant([times[name] + latch.RAMP / 2 for name in gate_edges])


def test_transparent_deck_measures_every_figure(tmp_path):
    text = transparent_deck(tmp_path)
    found = deck_measures(text)
    assert set(found) == set(HELD) | set(INTEGRALS) | set(DELAYS)
    assert set(latch.MEASURES) == set(found)
    for name in latch.MEASURES:
        assert re.search(rf"^print .*\b{name}\b", text, re.MULTILINE), name


@pytest.mark.parametrize("name", HELD)
def test_q_is_read_at_the_end_of_its_window(tmp_path, name):
    words = deck_measures(transparent_deck(tmp_path))[name]
    assert words[:2] == ["find", "v(q)"]
    assert float(fields(words)["at"]) == instant(TIMES[HELD[name][1]])


@pytest.mark.parametrize("name", INTEGRALS)
def test_integrals_span_the_window_of_their_edge(tmp_path, name):
    signal, edge = INTEGRALS[name]
    words = deck_measures(transparent_deck(tmp_path))[name]
    assert words[:2] == ["integ", signal]
    window = fields(words)
    assert float(window["from"]) == instant(TIMES[edge])
    assert float(window["to"]) == instant(TIMES[edge] + 4 * NS)


@pytest.mark.parametrize("name", DELAYS)
def test_delays_run_from_d_to_q_on_their_edge(tmp_path, name):
    edge, sense = DELAYS[name]
    words = deck_measures(transparent_deck(tmp_path))[name]
    split = words.index("targ")
    for part, signal in ((words[:split], "v(d)"), (words[split:], "v(q)")):
        assert part[1] == signal
        values = fields(part)
        assert float(values["val"]) == pytest.approx(VDD / 2)
        assert float(values["td"]) == instant(TIMES[edge])
        assert values[sense] == "1"


def test_transparent_deck_runs_past_its_last_measure(tmp_path):
    text = transparent_deck(tmp_path)
    assert stop_time(text) > TIMES["slow_fall_end"]


# search from a guess

@pytest.mark.parametrize("edge", [170 * PS, 250 * PS, 333 * PS, 900 * PS, 5000 * PS])
@pytest.mark.parametrize("guess", [200 * PS, 400 * PS])
def test_seeded_search_lands_within_resolution_below_the_edge(edge, guess):
    low, high = latch.seeded(threshold(edge), guess, 1.35, setfilt.RAMP, setfilt.WIDEST)
    assert edge - setfilt.RESOLUTION <= low < edge <= high
    assert high - low <= setfilt.RESOLUTION


def test_widest_rejected_plus_a_step_passes():
    judge = threshold(377 * PS)
    low, _ = latch.seeded(judge, 300 * PS, 1.35, setfilt.RAMP, setfilt.WIDEST)
    assert judge(low)
    assert not judge(low + setfilt.RESOLUTION)


def test_rejected_guess_skips_the_narrowest_pulse():
    calls = []
    latch.seeded(threshold(400 * PS, calls), 300 * PS, 1.35, setfilt.RAMP, setfilt.WIDEST)
    assert calls[:2] == pytest.approx([300 * PS, 405 * PS], rel=1e-9, abs=0)
    assert min(calls) == pytest.approx(300 * PS, rel=1e-9, abs=0)
    assert len(calls) == len(set(calls))


def test_bracket_grows_by_the_given_factor():
    calls = []
    latch.seeded(threshold(1000 * PS, calls), 300 * PS, 1.5, setfilt.RAMP, setfilt.WIDEST)
    assert calls[:4] == pytest.approx([300 * PS, 450 * PS, 675 * PS, 1012.5 * PS], rel=1e-9, abs=0)


def test_passed_guess_draws_the_narrowest_pulse():
    calls = []
    latch.seeded(threshold(200 * PS, calls), 300 * PS, 1.35, setfilt.RAMP, setfilt.WIDEST)
    assert calls[:2] == pytest.approx([300 * PS, setfilt.RAMP], rel=1e-9, abs=0)


def test_narrowest_pulse_passed_is_a_narrow_error():
    with pytest.raises(setfilt.NarrowError):
        latch.seeded(threshold(setfilt.RAMP - PS), 300 * PS, 1.35, setfilt.RAMP, setfilt.WIDEST)


def test_nothing_passed_up_to_the_widest_is_a_wide_error():
    calls = []
    with pytest.raises(setfilt.WideError):
        latch.seeded(threshold(setfilt.WIDEST + PS, calls), 300 * PS, 1.35, setfilt.RAMP, setfilt.WIDEST)
    assert max(calls) == pytest.approx(setfilt.WIDEST)


def test_guess_outside_the_range_is_clamped():
    calls = []
    latch.seeded(threshold(200 * PS, calls), 1 * PS, 1.35, setfilt.RAMP, setfilt.WIDEST)
    assert calls[0] == pytest.approx(setfilt.RAMP)


def test_failed_run_inside_the_search_is_not_a_pass():
    def judge(width):
        if width > 350 * PS:
            raise delay.BenchError("measurement missing from ngspice output: extreme_v")
        return True
    with pytest.raises(delay.BenchError, match="extreme_v"):
        latch.seeded(judge, 300 * PS, 1.35, setfilt.RAMP, setfilt.WIDEST)


def test_guesses_follow_dq_of_each_sense():
    found = latch.guesses({"dq_rise_ps": 600.0, "dq_fall_ps": 800.0}, 0.5, 1e-9)
    assert found == pytest.approx({"rise": 300 * PS, "fall": 400 * PS})
    assert latch.guesses(None, 0.5, 1e-9) == {"rise": 1e-9, "fall": 1e-9}


# narrowest stored pulse

def stores_from(edge, calls=None):
    """A latch that stores every pulse at least `edge` wide."""
    missed = threshold(edge, calls)
    return lambda width: not missed(width)


@pytest.mark.parametrize("edge", [3 * PS, 40 * PS, 113 * PS, 700 * PS])
@pytest.mark.parametrize("guess", [20 * PS, 150 * PS])
def test_narrowest_stored_lands_within_resolution_above_the_edge(edge, guess):
    width = latch.narrowest_stored(stores_from(edge), guess)
    assert edge <= width <= edge + setfilt.RESOLUTION


def test_narrowest_stored_less_a_step_is_not_stored():
    is_stored = stores_from(113 * PS)
    width = latch.narrowest_stored(is_stored, 90 * PS)
    assert is_stored(width)
    assert not is_stored(width - setfilt.RESOLUTION)


def test_stored_narrowest_pulse_fails():
    with pytest.raises(delay.BenchError, match="stores even a 2 ps pulse"):
        latch.narrowest_stored(stores_from(latch.CAPTURE_NARROWEST), 100 * PS)


def test_pulse_just_over_the_narrowest_is_found():
    width = latch.narrowest_stored(stores_from(latch.CAPTURE_NARROWEST + 0.5 * PS), 100 * PS)
    assert width <= latch.CAPTURE_NARROWEST + setfilt.RESOLUTION


def test_nothing_stored_up_to_the_widest_fails():
    with pytest.raises(delay.BenchError, match="no pulse up to 4000 ps is stored"):
        latch.narrowest_stored(stores_from(latch.CAPTURE_WIDEST + PS), 100 * PS)


def test_pulse_stored_at_the_widest_is_found():
    width = latch.narrowest_stored(stores_from(latch.CAPTURE_WIDEST), 100 * PS)
    assert width == pytest.approx(latch.CAPTURE_WIDEST)


# judges

@pytest.mark.parametrize("sense, after, expected", [
    ("rise", VDD / 2 + STEP, True),
    ("rise", VDD / 2 - STEP, False),
    ("fall", VDD / 2 - STEP, True),
    ("fall", VDD / 2 + STEP, False),
])
def test_stored_at_half_the_supply(sense, after, expected):
    rest = 0.0 if sense == "rise" else VDD
    assert latch.stored({"before_v": rest, "after_v": after}, VDD, sense) is expected


@pytest.mark.parametrize("sense, extreme, expected", [
    ("rise", VDD / 2 - STEP, True),
    ("rise", VDD / 2 + STEP, False),
    ("fall", VDD / 2 + STEP, True),
    ("fall", VDD / 2 - STEP, False),
])
def test_rejected_at_half_the_supply(sense, extreme, expected):
    rest = 0.0 if sense == "rise" else VDD
    assert setfilt.rejected({"before_v": rest, "extreme_v": extreme}, VDD, sense) is expected


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_q_at_rest_within_five_percent_before_a_capture(sense):
    rest = 0.0 if sense == "rise" else VDD
    inward = 1 if sense == "rise" else -1
    latch.stored({"before_v": rest + inward * (0.05 * VDD - STEP), "after_v": rest}, VDD, sense)
    with pytest.raises(delay.BenchError, match="not at its rail"):
        latch.stored({"before_v": rest + inward * (0.05 * VDD + STEP), "after_v": rest}, VDD, sense)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_q_at_rest_within_five_percent_before_a_pulse(sense):
    rest = 0.0 if sense == "rise" else VDD
    inward = 1 if sense == "rise" else -1
    setfilt.rejected({"before_v": rest + inward * (0.05 * VDD - STEP), "extreme_v": rest}, VDD, sense)
    with pytest.raises(delay.BenchError, match="not at its rail"):
        setfilt.rejected({"before_v": rest + inward * (0.05 * VDD + STEP), "extreme_v": rest}, VDD, sense)


# capture and pulse decks

@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("width", [2 * PS, 60 * PS, latch.RAMP, 300 * PS])
def test_capture_pulse_ends_at_the_gate_edge(tmp_path, sense, width):
    deck = latch.write_capture_deck(tmp_path, "cell", tmp_path / "n.spice", tmp_path / "h.spice",
                                    VDD, 25.0, sense, width)
    text = deck.read_text()
    assert text.splitlines()[0].startswith("isf latch testbench from benches/latch.py")
    d = pwl_points(text, "vd")
    gate = pwl_points(text, "vgate")
    leading, trailing = crossings(d, VDD / 2)
    (closing,) = crossings(gate, VDD / 2)
    assert trailing - leading == pytest.approx(width, abs=1e-15)
    assert trailing == pytest.approx(closing, abs=1e-15)

    # the bench's slew on every edge, so a narrow pulse becomes a triangle
    slope = VDD / latch.RAMP
    for (t0, v0), (t1, v1) in zip(d, d[1:]):
        if t1 > t0 and v1 != v0:
            assert abs(v1 - v0) / (t1 - t0) == pytest.approx(slope)
    rest = 0.0 if sense == "rise" else VDD
    swing = max(abs(level - rest) for _, level in d)
    assert swing == pytest.approx(VDD * min(1.0, (width + latch.RAMP) / (2 * latch.RAMP)))
    found = deck_measures(text)
    assert found["after_v"][:2] == ["find", "v(q)"]
    judge = float(fields(found["after_v"])["at"])
    assert judge == instant(closing + 5 * NS)
    assert d[-1][1] == rest

    # Q is read at rest as D leaves it, and the run goes past the judgement
    assert found["before_v"][:2] == ["find", "v(q)"]
    leaving = next(time for (time, level), (_, following) in zip(d, d[1:]) if following != level)
    assert float(fields(found["before_v"])["at"]) == instant(leaving)
    assert stop_time(text) > judge


@pytest.mark.parametrize("width", [0.0, -PS])
def test_capture_pulse_without_width_is_refused(width):
    with pytest.raises(delay.BenchError, match="can't be drawn"):
        latch.capture_wave("rise", width, VDD)


@pytest.mark.parametrize("sense, extreme", [("rise", "max"), ("fall", "min")])
def test_pulse_deck_holds_gate_high_and_reads_q(tmp_path, sense, extreme):
    deck = setfilt.write_pulse_deck(tmp_path, "cell", tmp_path / "n.spice", tmp_path / "h.spice",
                                    VDD, 25.0, sense, 300 * PS, latch.PULSE_TEMPLATE)
    text = deck.read_text()
    assert text.splitlines()[0].startswith("isf latch testbench from benches/latch.py")
    assert f"vgate gate 0 {VDD:g}" in text
    assert "xcell q d gate vdd 0 cell" in text
    assert f"meas tran m_extreme {extreme} v(q)" in text
    leading, trailing = crossings(pwl_points(text, "vd"), VDD / 2)
    assert trailing - leading == pytest.approx(300 * PS)


@pytest.mark.parametrize("sense, extreme", [("rise", "max"), ("fall", "min")])
@pytest.mark.parametrize("width", [latch.RAMP, 300 * PS, 2 * NS])
def test_pulse_deck_reads_q_from_the_pulse_to_4_ns_after_it(tmp_path, sense, extreme, width):
    deck = setfilt.write_pulse_deck(tmp_path, "cell", tmp_path / "n.spice", tmp_path / "h.spice",
                                    VDD, 25.0, sense, width, latch.PULSE_TEMPLATE)
    text = deck.read_text()
    d = pwl_points(text, "vd")
    leaving = next(time for (time, level), (_, following) in zip(d, d[1:]) if following != level)
    back, rest = d[-1]
    assert rest == d[0][1] and d[-2][1] != rest

    found = deck_measures(text)
    assert found["before_v"][:2] == ["find", "v(q)"]
    assert float(fields(found["before_v"])["at"]) == instant(leaving)
    assert found["extreme_v"][:2] == [extreme, "v(q)"]
    window = fields(found["extreme_v"])
    assert float(window["from"]) == instant(leaving)
    assert float(window["to"]) == instant(back + 4 * NS)
    assert stop_time(text) >= float(window["to"])


# ngspice output, through a stand-in ngspice on PATH

def fake_ngspice(tmp_path, monkeypatch, stdout, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{stdout}\nEOF\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def printed(values):
    return "\n".join(f"{name} = {value:e}" for name, value in values.items())


def transparent(tmp_path):
    return latch.transparent("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, tmp_path / "h.spice")


def capture(tmp_path):
    return latch.capture_width("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, tmp_path / "h.spice", "rise")


def test_stand_in_output_is_read(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, printed(GOOD))
    assert transparent(tmp_path)["dq_ps"] == pytest.approx(650)


@pytest.mark.parametrize("stdout, message", [
    ("", "missing"),
    (printed({name: value for name, value in GOOD.items() if name != "gate_rise_high_j"}), "gate_rise_high_j"),
    (printed(GOOD).replace("held_rise_low_v = 0", "held_rise_low_v = 0.0.0"), "garbled"),
    (printed(GOOD).replace("delay_fall_s = 7.000000e-10", "delay_fall_s = nan"), "finite"),
    (printed({name: value for name, value in GOOD.items() if name != "gate_fall_high_c"}), "gate_fall_high_c"),
    (printed(GOOD).replace("gate_rise_low_c = -6.000000e-15", "gate_rise_low_c = -6.000000e-15 C"), "garbled"),
    (printed(GOOD).replace("gate_fall_low_c = 6.000000e-15", "gate_fall_low_c = inf"), "finite"),
    (printed(GOOD) + "\ndq = 1", None),
])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, stdout, message):
    fake_ngspice(tmp_path, monkeypatch, stdout)
    if message is None:
        transparent(tmp_path)
        return
    with pytest.raises(delay.BenchError, match=message):
        transparent(tmp_path)


@pytest.mark.parametrize("stdout, message", [
    ("", "missing"),
    ("before_v = 0", "after_v"),
    ("before_v = 0\nafter_v = 1.2 V", "garbled"),
])
def test_missing_or_garbled_capture_output_fails(tmp_path, monkeypatch, stdout, message):
    fake_ngspice(tmp_path, monkeypatch, stdout)
    with pytest.raises(delay.BenchError, match=message):
        capture(tmp_path)


def test_pulse_output_that_is_missing_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "before_v = 0")
    with pytest.raises(delay.BenchError, match="extreme_v"):
        latch.reject_width("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, tmp_path / "h.spice", "rise")


def test_ngspice_error_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, printed(GOOD), code=1)
    with pytest.raises(delay.BenchError, match="exit code 1"):
        transparent(tmp_path)


def test_no_ngspice_on_path_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(delay.BenchError, match="ngspice not found"):
        transparent(tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(delay.BenchError, match="not found"):
        latch.run("cell", tmp_path / "no_such_file.spice", tmp_path, VDD, 25.0, "tt")


# whole bench, with the simulations stood in for

DQ = {"dq_rise_ps": 600.0, "dq_fall_ps": 700.0, "dq_ps": 650.0, "transparent_energy_fj": 20.0,
      "gate_energy_fj": 3.0, "gate_cap_ff": 7.5}


def stand_in(monkeypatch, rejected, captured):
    monkeypatch.setattr(delay, "prepare", lambda netlist, folder, process, header: (netlist, folder, "header"))
    monkeypatch.setattr(latch, "transparent", lambda *args: dict(DQ))

    def reject_width(cell, netlist, folder, vdd, temp, header, sense, guess=None):
        if rejected[sense] is None:
            raise setfilt.NarrowError("the narrowest pulse that the bench draws (166.7 ps) is not rejected")
        return rejected[sense] * PS

    def capture_width(cell, netlist, folder, vdd, temp, header, sense, guess=None):
        return captured[sense] * PS

    monkeypatch.setattr(latch, "reject_width", reject_width)
    monkeypatch.setattr(latch, "capture_width", capture_width)


@pytest.mark.parametrize("jobs", [1, 2])
@pytest.mark.parametrize("rise, fall, smaller", [(380, 420, 380), (420, 380, 380)])
def test_reject_is_the_smaller_sense(tmp_path, monkeypatch, rise, fall, smaller, jobs):
    stand_in(monkeypatch, {"rise": rise, "fall": fall}, {"rise": 100, "fall": 120})
    result = latch.run("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, "tt", jobs=jobs)
    assert result["reject_ps"] == pytest.approx(smaller)
    assert result["reject_rise_ps"] == pytest.approx(rise)
    assert result["reject_fall_ps"] == pytest.approx(fall)


@pytest.mark.parametrize("jobs", [1, 2])
@pytest.mark.parametrize("rise, fall, smaller", [(110, 130, 110), (130, 110, 110)])
def test_edge_capture_is_the_smaller_polarity(tmp_path, monkeypatch, rise, fall, smaller, jobs):
    stand_in(monkeypatch, {"rise": 380, "fall": 420}, {"rise": rise, "fall": fall})
    result = latch.run("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, "tt", jobs=jobs)
    assert result["edge_capture_ps"] == pytest.approx(smaller)
    assert result["edge_capture_rise_ps"] == pytest.approx(rise)
    assert result["edge_capture_fall_ps"] == pytest.approx(fall)


@pytest.mark.parametrize("jobs", [1, 2])
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_narrowest_pulse_passed_in_one_sense_fails_the_bench(tmp_path, monkeypatch, sense, jobs):
    rejected = {"rise": 380, "fall": 420, sense: None}
    stand_in(monkeypatch, rejected, {"rise": 100, "fall": 120})
    with pytest.raises(setfilt.NarrowError, match=f"not rejected: {sense}$"):
        latch.run("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, "tt", jobs=jobs)


@pytest.mark.parametrize("jobs", [1, 2])
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_failed_search_in_one_sense_fails_the_bench(tmp_path, monkeypatch, sense, jobs):
    stand_in(monkeypatch, {"rise": 380, "fall": 420}, {"rise": 100, "fall": 120})

    def capture_width(cell, netlist, folder, vdd, temp, header, searched, guess=None):
        if searched == sense:
            raise delay.BenchError("measurement missing from ngspice output: after_v")
        return 100 * PS
    monkeypatch.setattr(latch, "capture_width", capture_width)
    with pytest.raises(delay.BenchError, match="after_v"):
        latch.run("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, "tt", jobs=jobs)


def test_each_sense_searches_in_a_folder_of_its_own(tmp_path, monkeypatch):
    folders = {}
    stand_in(monkeypatch, {"rise": 380, "fall": 420}, {"rise": 100, "fall": 120})

    def capture_width(cell, netlist, folder, vdd, temp, header, sense, guess=None):
        folders[sense] = folder
        return 100 * PS
    monkeypatch.setattr(latch, "capture_width", capture_width)
    latch.run("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, "tt", jobs=2)
    assert folders == {"rise": tmp_path / "rise", "fall": tmp_path / "fall"}
    for folder in folders.values():
        assert (folder / ".spiceinit").is_file()


def test_rejects_report_a_cell_without_a_filter_as_none(tmp_path, monkeypatch):
    stand_in(monkeypatch, {"rise": None, "fall": None}, {"rise": 100, "fall": 120})
    assert latch.rejects("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, "header") == {"rise": None, "fall": None}


def test_searches_are_seeded_from_dq(tmp_path, monkeypatch):
    guesses = {}
    stand_in(monkeypatch, {"rise": 380, "fall": 420}, {"rise": 100, "fall": 120})

    def search(kind, width):
        def found(cell, netlist, folder, vdd, temp, header, sense, guess):
            guesses[kind, sense] = guess
            return width
        return found
    monkeypatch.setattr(latch, "reject_width", search("reject", 400 * PS))
    monkeypatch.setattr(latch, "capture_width", search("capture", 100 * PS))
    latch.run("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, "tt")
    assert guesses == pytest.approx({
        ("reject", "rise"): latch.REJECT_SEED * 600 * PS, ("reject", "fall"): latch.REJECT_SEED * 700 * PS,
        ("capture", "rise"): latch.CAPTURE_SEED * 600 * PS, ("capture", "fall"): latch.CAPTURE_SEED * 700 * PS,
    })


# command line

def test_command_line_prints_every_figure(tmp_path, monkeypatch, capsys):
    stand_in(monkeypatch, {"rise": 380, "fall": 420}, {"rise": 100, "fall": 120})
    code = latch.main(["--cell", "cell", "--netlist", str(tmp_path / "n.spice"), "--corner", "typ_1p20V_25C",
                       "--dir", str(tmp_path)])
    assert code == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "dq_rise_ps", "dq_fall_ps", "dq_ps", "transparent_energy_fj", "gate_energy_fj", "gate_cap_ff",
        "reject_rise_ps", "reject_fall_ps", "reject_ps", "edge_capture_ps"]
    assert float(lines[-1].split(" = ")[1]) == pytest.approx(100)
    assert lines[5] == "gate_cap_ff = 7.500"


def test_command_line_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    stand_in(monkeypatch, {"rise": None, "fall": 420}, {"rise": 100, "fall": 120})
    code = latch.main(["--cell", "cell", "--netlist", str(tmp_path / "n.spice"), "--corner", "typ_1p20V_25C",
                       "--dir", str(tmp_path)])
    assert code != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "latch bench:" in captured.err


def test_command_line_reads_signoff_variables(tmp_path, monkeypatch):
    seen = []

    def run(*args):
        seen.append(args)
        return {name: 1.0 for name, _ in latch.PRINTED}
    monkeypatch.setattr(latch, "run", run)
    for name, value in {
        "SIGNOFF_CORNER": "slow_1p08V_125C", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08",
        "SIGNOFF_TEMP": "125", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_DIR": str(tmp_path / "run"),
    }.items():
        monkeypatch.setenv(name, value)
    assert latch.main(["--cell", "isf_dlhq_rh_1"]) == 0
    assert seen[0] == ("isf_dlhq_rh_1", str(tmp_path / "n.spice"), str(tmp_path / "run"), 1.08, 125.0, "ss",
                            str(tmp_path / "header.spice"), 1)


def test_command_line_without_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert latch.main(["--netlist", "n.spice"]) != 0
    assert "no corner" in capsys.readouterr().err
