"""Model parameter extraction"""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise as ch  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"


def first_order(corner_hz, points_per_decade=20, start=1e3, stop=1e9):
    count = int(round(points_per_decade * math.log10(stop / start))) + 1
    frequencies = [start * 10 ** (index / points_per_decade) for index in range(count)]
    gains = [1.0 / math.sqrt(1.0 + (frequency / corner_hz) ** 2) for frequency in frequencies]
    return frequencies, gains


# corner frequency

@pytest.mark.parametrize("corner_hz", [2.3e5, 3.58e7])
def test_corner_of_a_first_order_roll_off(corner_hz):
    frequencies, gains = first_order(corner_hz)
    assert ch.corner_frequency(frequencies, gains) == pytest.approx(corner_hz, rel=0.02)


def test_corner_tells_a_factor_of_two():
    low = ch.corner_frequency(*first_order(1e6))
    high = ch.corner_frequency(*first_order(2e6))
    assert high / low == pytest.approx(2.0, rel=0.03)


def test_corner_is_relative_to_the_low_frequency_gain():
    frequencies, gains = first_order(1e6)
    scaled = [0.5 * gain for gain in gains]
    assert ch.corner_frequency(frequencies, scaled) == pytest.approx(1e6, rel=0.02)


def test_corner_fails_when_the_gain_never_falls():
    frequencies, _ = first_order(1e6)
    with pytest.raises(ch.CharacterisationError):
        ch.corner_frequency(frequencies, [1.0] * len(frequencies))


# attenuation

def test_attenuation_of_a_known_ratio():
    frequencies = [100.0, 1e3, 1e4]
    assert ch.attenuation_db(frequencies, [0.01, 0.01, 0.01], 1e3) == pytest.approx(40.0)
    assert ch.attenuation_db(frequencies, [0.1, 0.1, 0.1], 1e3) == pytest.approx(20.0)


def test_attenuation_of_a_gain_is_negative():
    assert ch.attenuation_db([100.0, 1e4], [10.0, 10.0], 1e3) == pytest.approx(-20.0)


def test_attenuation_interpolates_between_points():
    value = ch.attenuation_db([100.0, 1e4], [0.01, 0.03], 1e3)
    assert -20 * math.log10(0.03) < value < -20 * math.log10(0.01)
    assert value == pytest.approx(-20 * math.log10(0.02))


def test_attenuation_outside_the_sweep_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.attenuation_db([1e4, 1e5], [0.01, 0.01], 1e3)


# slew

def ramp(start, stop, slope, step=1e-9, first=0.0, last=10e-6):
    times, values = [], []
    time = first
    while time <= last:
        times.append(time)
        values.append(slope * (min(max(time, start), stop) - start))
        time += step
    return times, values


def test_steepest_rise_of_a_known_ramp():
    times, values = ramp(2e-6, 3e-6, 3e3)
    assert ch.steepest_rise(times, values, 0.0, 10e-6, 5e-9) == pytest.approx(3e3, rel=0.01)


def test_steepest_rise_picks_the_faster_of_two_ramps_in_either_order():
    for slopes in ((2e3, 5e3), (5e3, 2e3)):
        times, first = ramp(1e-6, 2e-6, slopes[0])
        _, second = ramp(5e-6, 6e-6, slopes[1])
        values = [a + b for a, b in zip(first, second)]
        assert ch.steepest_rise(times, values, 0.0, 10e-6, 5e-9) == pytest.approx(5e3, rel=0.01)


def test_steepest_rise_of_a_fall_fails():
    times, values = ramp(2e-6, 3e-6, -3e3)
    with pytest.raises(ch.CharacterisationError):
        ch.steepest_rise(times, values, 0.0, 10e-6, 5e-9)


def test_steepest_rise_keeps_to_its_window():
    times, first = ramp(1e-6, 2e-6, 9e3)
    _, second = ramp(5e-6, 6e-6, 2e3)
    values = [a + b for a, b in zip(first, second)]
    assert ch.steepest_rise(times, values, 4e-6, 10e-6, 5e-9) == pytest.approx(2e3, rel=0.01)


# averages, dropout and error

def test_average_of_a_step_inside_the_window():
    times = [0.0, 1.0, 1.0 + 1e-9, 3.0]
    values = [1.0, 1.0, 3.0, 3.0]
    assert ch.average_between(times, values, 0.0, 2.0) == pytest.approx(2.0, rel=1e-6)


def test_average_outside_the_run_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.average_between([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_dropout_resistance_of_a_known_drop():
    assert ch.dropout_resistance(1.2, 1.14, 2e-3) == pytest.approx(30.0)


@pytest.mark.parametrize("vin, vout, current", [(1.2, 1.25, 2e-3), (1.2, 1.1, 0.0)])
def test_dropout_without_a_drop_fails(vin, vout, current):
    with pytest.raises(ch.CharacterisationError):
        ch.dropout_resistance(vin, vout, current)


def test_error_is_a_magnitude_of_the_transistors_share():
    assert ch.error_pct(180.0, 200.0) == pytest.approx(10.0)
    assert ch.error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert ch.error_pct(100.0, 200.0) == pytest.approx(50.0)


def test_error_against_no_undershoot_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.error_pct(100.0, 0.0)


# files and printed figures

def test_table_reads_named_columns():
    table = ch.read_table(CASES / "bandwidth.txt", ["frequency", "tracking"])
    assert table["frequency"][:2] == [1e3, 2e3]
    assert table["tracking"][2] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "not_increasing.txt", "missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(ch.CharacterisationError):
        ch.read_table(CASES / name, ["frequency", "tracking"])


def test_table_without_the_column_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.read_table(CASES / "bandwidth.txt", ["frequency", "ratio"])


def test_figure_takes_the_last_printed_value():
    assert ch.figure("undershoot_mv = 1\nundershoot_mv = 216.5\n", "undershoot_mv") == 216.5


@pytest.mark.parametrize("text", ["", "undershoot_mv = $&undershoot_mv\n", "undershoot_mv = nan\n",
                                  "other_mv = 3\n"])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(ch.CharacterisationError):
        ch.figure(text, "undershoot_mv")


# slew at a dip

def dip_and_exponential(rate, fall_v_per_s, edge=2e-6, step=1e-9, stop=3e-6, level=1.2):
    times = [index * step for index in range(int(stop / step) + 1)]
    vout = [level - fall_v_per_s * max(time - edge, 0.0) for time in times]
    currents = [10e-6 * math.exp(rate * max(time - edge, 0.0)) for time in times]
    return times, vout, currents


def test_rate_at_dip_of_a_known_exponential():
    times, vout, currents = dip_and_exponential(2.3e7, 1e6)
    assert ch.rate_at_dip(times, vout, currents, 2e-6, 0.15, 10e-9) == pytest.approx(2.3e7, rel=0.01)


def test_rate_at_dip_is_taken_at_the_dip():
    # the rate doubles 150 ns after the edge, where a 1 V/us fall reaches 150 mV
    times = [index * 1e-9 for index in range(3001)]
    vout = [1.2 - 1e6 * max(time - 2e-6, 0.0) for time in times]
    currents = []
    for time in times:
        late = max(time - 2e-6, 0.0)
        exponent = 1e7 * min(late, 140e-9) + 2e7 * max(late - 140e-9, 0.0)
        currents.append(10e-6 * math.exp(exponent))
    assert ch.rate_at_dip(times, vout, currents, 2e-6, 0.15, 10e-9) == pytest.approx(2e7, rel=0.01)
    assert ch.rate_at_dip(times, vout, currents, 2e-6, 0.10, 10e-9) == pytest.approx(1e7, rel=0.01)


def test_rate_at_dip_of_a_rising_output_fails():
    times, vout, currents = dip_and_exponential(2.3e7, -1e6)
    with pytest.raises(ch.CharacterisationError):
        ch.rate_at_dip(times, vout, currents, 2e-6, 0.15, 10e-9)


def test_rate_at_dip_of_a_falling_current_is_negative():
    times, vout, currents = dip_and_exponential(-5e6, 1e6)
    assert ch.rate_at_dip(times, vout, currents, 2e-6, 0.15, 10e-9) == pytest.approx(-5e6, rel=0.01)


def test_rate_at_dip_without_the_time_before_the_edge_fails():
    times, vout, currents = dip_and_exponential(2.3e7, 1e6)
    with pytest.raises(ch.CharacterisationError):
        ch.rate_at_dip(times, vout, currents, 0.2e-6, 0.15, 10e-9)


def test_rate_at_the_model_dip_tells_a_factor_of_two():
    slow = ch.rate_at_dip(*dip_and_exponential(1.2e7, 1e6), 2e-6, ch.SLEW_DIP_V, ch.SLOPE_SPAN_S)
    fast = ch.rate_at_dip(*dip_and_exponential(2.4e7, 1e6), 2e-6, ch.SLEW_DIP_V, ch.SLOPE_SPAN_S)
    assert slow == pytest.approx(1.2e7, rel=0.01)
    assert fast / slow == pytest.approx(2.0, rel=0.01)


def test_rate_at_dip_is_relative_to_the_level_before_the_edge():
    times, vout, currents = dip_and_exponential(2e7, 1e6, level=1.25)
    assert ch.rate_at_dip(times, vout, currents, 2e-6, 0.05, 10e-9) == pytest.approx(2e7, rel=0.01)


@pytest.mark.parametrize("rates", [(1e7, 3e7), (3e7, 1e7)])
def test_rate_at_dip_takes_the_first_of_two_dips(rates):
    # two 80 mV dips, 1 us apart, with the pass current rising at a different rate in each
    times = [index * 1e-9 for index in range(4001)]
    vout, currents = [], []
    current = 10e-6
    for index, time in enumerate(times):
        first = 1e6 * min(max(time - 1e-6, 0.0), 80e-9) if time < 1.5e-6 else 0.0
        second = 1e6 * min(max(time - 2.5e-6, 0.0), 80e-9) if time < 3e-6 else 0.0
        vout.append(1.2 - first - second)
        if index:
            rate = rates[0] if time < 2e-6 else rates[1]
            current *= math.exp(rate * 1e-9)
        currents.append(current)
    assert ch.rate_at_dip(times, vout, currents, 1e-6, 0.05, 10e-9) == pytest.approx(rates[0], rel=0.01)


# slew tables

def test_slew_table_gives_its_known_rate():
    table = ch.read_table(CASES / "slew.txt", ["time", "v(vout)", "pass_current"])
    rate = ch.rate_at_dip(table["time"], table["v(vout)"], table["pass_current"], ch.SLEW_EDGE_S, ch.SLEW_DIP_V,
                          ch.SLOPE_SPAN_S)
    assert rate == pytest.approx(2.5e7, rel=0.01)


def test_slew_table_whose_dip_stops_short_fails():
    table = ch.read_table(CASES / "slew_shallow.txt", ["time", "v(vout)", "pass_current"])
    with pytest.raises(ch.CharacterisationError, match="never falls 50 mV"):
        ch.rate_at_dip(table["time"], table["v(vout)"], table["pass_current"], ch.SLEW_EDGE_S, ch.SLEW_DIP_V,
                       ch.SLOPE_SPAN_S)


def test_slew_table_without_the_pass_current_fails():
    with pytest.raises(ch.CharacterisationError, match="no column pass_current"):
        ch.read_table(CASES / "slew_no_current.txt", ["time", "v(vout)", "pass_current"])


def test_model_takes_the_slew_at_the_measured_dip():
    text = (Path(__file__).resolve().parent.parent / "model" / "livfold_model.sv").read_text()
    match = re.search(r"localparam real SLEW_DIP_V\s*=\s*([0-9.eE+-]+);", text)
    assert match, "the model declares no SLEW_DIP_V"
    assert float(match.group(1)) == ch.SLEW_DIP_V
