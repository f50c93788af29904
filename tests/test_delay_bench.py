import math
from pathlib import Path

import pytest

import delay

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.2
GOOD = """\
delay_rise_s = 2.000000e-10
delay_fall_s = 2.500000e-10
energy_rise_j = 1.500000e-14
energy_fall_j = 3.000000e-15
settle_high_v = 1.199000e+00
settle_low_v = 1.000000e-06
"""


def measures(**changes):
    values = delay.parse_measures(GOOD)
    values.update(changes)
    return values


def simulate(tmp_path, cell, netlist):
    return delay.run(cell, CASES / netlist, tmp_path / cell, VDD, 25.0, process="tt")


# parser

def test_parser_reads_every_measure():
    values = delay.parse_measures(GOOD)
    assert values["delay_fall_s"] == pytest.approx(2.5e-10, rel=1e-9, abs=0)
    assert set(values) == set(delay.MEASURES)


def test_parser_ignores_meas_report_lines():
    text = "m_delay_rise        =  1.5e-10 targ=  1.2e-09 trig=  1.0e-09\n" + GOOD
    assert delay.parse_measures(text)["delay_rise_s"] == pytest.approx(2e-10, rel=1e-9, abs=0)


def test_parser_fails_on_empty_output():
    with pytest.raises(delay.BenchError, match="missing"):
        delay.parse_measures("")


@pytest.mark.parametrize("line", [
    "delay_rise_s = 2.0e-10 targ= 1e-9",
    "delay_rise_s = ",
    "delay_rise_s = 2,0e-10",
    "delay_rise_s = nan",
])
def test_parser_fails_on_garbled_line(line):
    text = GOOD.replace("delay_rise_s = 2.000000e-10", line)
    with pytest.raises(delay.BenchError):
        delay.parse_measures(text)


def test_parser_fails_on_repeated_measure():
    with pytest.raises(delay.BenchError, match="twice"):
        delay.parse_measures(GOOD + "energy_fall_j = 1e-15\n")


def test_missing_measure_is_not_zero():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("energy_fall_j"))
    with pytest.raises(delay.BenchError, match="energy_fall_j"):
        delay.parse_measures(text)


# figures

@pytest.mark.parametrize("rise, fall", [(180e-12, 270e-12), (270e-12, 180e-12)])
def test_delay_is_mean_of_both_edges(rise, fall):
    result = delay.figures(measures(delay_rise_s=rise, delay_fall_s=fall), VDD)
    assert result["delay_ps"] == pytest.approx(225.0)


@pytest.mark.parametrize("rise, fall", [(20e-15, 4e-15), (4e-15, 20e-15)])
def test_energy_is_mean_less_load_on_rising_output(rise, fall):
    result = delay.figures(measures(energy_rise_j=rise, energy_fall_j=fall), VDD)
    assert result["energy_fj"] == pytest.approx((24.0 - 5.0 * VDD**2) / 2)


def test_negative_delay_fails():
    with pytest.raises(delay.BenchError, match="delay"):
        delay.figures(measures(delay_fall_s=-4.9e-9), VDD)


@pytest.mark.parametrize("name, rail", [("settle_high_v", VDD), ("settle_low_v", 0.0)])
def test_settle_limit_is_five_percent_of_the_supply(name, rail):
    step = 0.001 * VDD
    inside = rail - 0.05 * VDD + step if rail else 0.05 * VDD - step
    past = rail - 0.05 * VDD - step if rail else 0.05 * VDD + step
    delay.figures(measures(**{name: inside}), VDD)
    with pytest.raises(delay.BenchError, match="settled"):
        delay.figures(measures(**{name: past}), VDD)


@pytest.mark.parametrize("name", ["delay_rise_s", "delay_fall_s"])
def test_delay_just_positive_passes_and_zero_fails(name):
    delay.figures(measures(**{name: 1e-15}), VDD)
    with pytest.raises(delay.BenchError, match="non-positive"):
        delay.figures(measures(**{name: 0.0}), VDD)


def test_unsettled_output_fails():
    with pytest.raises(delay.BenchError, match="settled"):
        delay.figures(measures(settle_high_v=0.9), VDD)


# simulation

def test_switched_capacitor_energy_matches_cv2(tmp_path):
    result = simulate(tmp_path, "switched_cap", "switched_cap.spice")
    expected = 20e-15 * VDD**2 / 2 * 1e15
    assert result["energy_fj"] == pytest.approx(expected, rel=0.005)


def test_input_pin_energy_is_counted(tmp_path):
    # 1 Meg from A to VSS draws V^2/R over the high part of both windows
    ramp = delay.SLEW / 0.6
    resistor = VDD**2 / 1e6 * (delay.WINDOW - ramp / 3) / 2
    expected = (20e-15 * VDD**2 / 2 + resistor) * 1e15
    result = simulate(tmp_path, "switched_cap_input", "switched_cap.spice")
    assert result["energy_fj"] == pytest.approx(expected, rel=0.005)


def test_delays_match_rc_charge_on_each_edge(tmp_path):
    # a switch closes when A passes 0.70 V rising or 0.50 V falling, 13.9 ps after A's 50%
    # point, then X (20 fF and the 5 fF load) crosses half the supply after RC ln 2
    ramp = delay.SLEW / 0.6
    lag = (0.70 / VDD - 0.5) * ramp
    capacitance = 20e-15 + delay.LOAD
    result = simulate(tmp_path, "switched_rc", "switched_rc.spice")
    assert result["delay_rise_ps"] == pytest.approx((lag + 10e3 * capacitance * math.log(2)) * 1e12, rel=0.02)
    assert result["delay_fall_ps"] == pytest.approx((lag + 5e3 * capacitance * math.log(2)) * 1e12, rel=0.02)


def test_output_that_never_moves_fails(tmp_path):
    with pytest.raises(delay.BenchError, match="missing"):
        simulate(tmp_path, "stuck_low", "stuck_low.spice")


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(delay.BenchError, match="ngspice failed"):
        simulate(tmp_path, "unknown_device", "unknown_device.spice")


def test_written_files_name_their_script(tmp_path):
    simulate(tmp_path, "switched_cap", "switched_cap.spice")
    for name in ("delay.sp", "models.spice", ".spiceinit"):
        assert "benches/delay.py" in (tmp_path / "switched_cap" / name).read_text().splitlines()[0]


def test_unset_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(delay.BenchError, match="PDK_ROOT is not set"):
        simulate(tmp_path, "switched_cap", "switched_cap.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(delay.BenchError, match="not found"):
        simulate(tmp_path, "switched_cap", "no_such_file.spice")


# command line

def test_command_line_reads_signoff_variables(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    library = delay.ngspice_folder() / "models" / "cornerMOSlv.lib"
    header.write_text(f'.lib "{library}" mos_tt\n')
    for name, value in {
        "SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
        "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(CASES / "switched_cap.spice"), "SIGNOFF_DIR": str(tmp_path / "run"),
    }.items():
        monkeypatch.setenv(name, value)

    assert delay.main(["--cell", "switched_cap"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["delay_ps", "energy_fj"]
    assert float(lines[1].split(" = ")[1]) == pytest.approx(14.4, rel=0.005)


def test_command_line_without_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code = delay.main(["--cell", "switched_cap", "--netlist", str(CASES / "switched_cap.spice")])
    assert code != 0
    assert "no corner" in capsys.readouterr().err
