import math
from pathlib import Path

import numpy as np
import pytest

from rivertune import measure
from rivertune.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def tone(frequency, amplitude, stop, step=0.4e-12, offset=0.0, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


# frequency

def test_frequency_of_known_tone():
    time, value = tone(26e9, 0.3, 1e-9, offset=1.2)
    assert measure.frequency(time, value) == pytest.approx(26e9, rel=1e-4)


def test_frequency_tells_a_factor_of_two():
    time, value = tone(38.5e9, 0.1, 1e-9)
    assert measure.frequency(time, value) == pytest.approx(38.5e9, rel=1e-4)
    assert measure.frequency(time, value) != pytest.approx(19.25e9, rel=0.1)


def test_frequency_needs_cycles():
    time, value = tone(1e9, 0.3, 1e-9)
    with pytest.raises(MeasureError, match="whole cycles"):
        measure.frequency(time, value)


def test_frequency_of_flat_line_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.full_like(time, 1.2))


def test_crossing_edges_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([-1.0, 1.0, 1.0, -1.0, -1.0])
    assert measure.crossings(time, value, edge="rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, edge="fall") == pytest.approx([2.5])
    with pytest.raises(MeasureError):
        measure.crossings(time, value, edge="both")


# fundamental and power

def test_fundamental_of_known_tone():
    time, value = tone(26e9, 0.2, 0.5e-9, offset=0.7)
    assert measure.fundamental(time, value, 26e9) == pytest.approx(0.2, rel=2e-3)


def test_fundamental_ignores_harmonics():
    time, value = tone(26e9, 0.2, 0.5e-9)
    value = value + 0.1 * np.sin(2 * math.pi * 52e9 * time)
    assert measure.fundamental(time, value, 26e9) == pytest.approx(0.2, rel=2e-3)


def test_dbm_of_known_amplitude():
    assert measure.dbm(0.1) == pytest.approx(-10.0, abs=0.01)
    assert measure.dbm(0.2) == pytest.approx(-3.98, abs=0.01)
    with pytest.raises(MeasureError):
        measure.dbm(0.0)


# start-up settling

def test_settle_of_growing_tone():
    time, value = tone(26e9, 1.0, 31e-9, step=2e-12)
    envelope = 1 - 0.2 * np.exp(-time / 5e-9)
    error = measure.settle_pct(time, envelope * value, 5e-9, 30e-9, 30e-9, 31e-9)
    assert error == pytest.approx(100 * 0.2 * math.exp(-1) / (1 - 0.2 * math.exp(-6)), rel=0.05)


def test_settle_sees_a_late_overshoot():
    # 18% above final at 8 ns, while the cycle at 5 ns is within 1%
    time, value = tone(26e9, 1.0, 31e-9, step=2e-12)
    envelope = 1 + 0.18 * np.exp(-((time - 8e-9) / 1.2e-9) ** 2)
    error = measure.settle_pct(time, envelope * value, 5e-9, 30e-9, 30e-9, 31e-9)
    assert error == pytest.approx(18.0, abs=0.5)


def test_settle_of_a_late_start_is_total():
    time, value = tone(26e9, 0.3, 31e-9, step=2e-12)
    value = np.where(time < 7e-9, 0.0, value)
    assert measure.settle_pct(time, value, 5e-9, 30e-9, 30e-9, 31e-9) == 100.0


def test_settle_of_steady_tone_is_small():
    time, value = tone(38.5e9, 0.3, 31e-9, step=2e-12)
    assert measure.settle_pct(time, value, 5e-9, 30e-9, 30e-9, 31e-9) < 0.5


def test_settle_of_a_core_that_never_starts_is_total():
    time = np.arange(0.0, 31e-9, 2e-12)
    assert measure.settle_pct(time, np.full_like(time, 0.9), 5e-9, 30e-9, 30e-9, 31e-9) == 100.0


def test_settle_of_a_noise_floor_is_total():
    # 0.5 mV of steady tone stands for a core that never grew past its start-up kick
    time, value = tone(26e9, 0.5e-3, 31e-9, step=2e-12)
    assert measure.settle_pct(time, value, 5e-9, 30e-9, 30e-9, 31e-9) == 100.0
    time, value = tone(26e9, 2e-3, 31e-9, step=2e-12)
    assert measure.settle_pct(time, value, 5e-9, 30e-9, 30e-9, 31e-9) < 0.5


def test_settle_needs_final_window():
    time, value = tone(26e9, 0.3, 10e-9, step=2e-12)
    with pytest.raises(MeasureError, match="final window"):
        measure.settle_pct(time, value, 5e-9, 30e-9, 30e-9, 31e-9)


# settling of the bias nodes

def gate(stop=31.2e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    return time, np.where(time < 0.1e-9, 0.0, 1.0)


def test_settle_time_of_first_order_rise():
    time, on = gate()
    value = 0.5 * on * (1 - np.exp(-(time - 0.1e-9) / 0.5e-9)) + 0.01 * np.sin(2 * math.pi * 52e9 * time)
    settle, overshoot = measure.settle_time(time, value, 0.1e-9, 30e-9, 31e-9, 0.02, 0.1e-9)
    # 0.5 ln 50 = 1.96 ns, and a factor of 2 in the time constant would read 3.9 ns
    assert settle == pytest.approx(1.96e-9, abs=0.1e-9)
    assert overshoot < 0.2


def test_settle_time_sees_overshoot_of_either_direction():
    time, on = gate()
    ring = np.exp(-(time - 0.1e-9) / 2e-9) * np.cos(2 * math.pi * (time - 0.1e-9) / 4e-9)
    rising = on * 0.5 * (1 - ring)
    falling = 1.0 - on * 0.5 * (1 - ring)
    for value, final in ((rising, 0.5), (falling, 0.5)):
        settle, overshoot = measure.settle_time(time, value, 0.1e-9, 30e-9, 31e-9, 0.02, 0.1e-9)
        # first extreme where tan(pi t / 4 ns) = -1 / pi, 1.80 ns past en: exp(-0.902) cos(2.834) = -0.386
        assert overshoot == pytest.approx(38.6, abs=1.0)
        assert settle > 4e-9


def test_settle_time_needs_a_settled_node():
    time = np.arange(0.0, 31.2e-9, 2e-12)
    value = time / 31e-9
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(time, value, 0.1e-9, 30e-9, 31e-9, 0.02, 0.1e-9)


def test_settle_time_needs_the_final_window():
    time, on = gate(stop=10e-9)
    with pytest.raises(MeasureError, match="don't fit"):
        measure.settle_time(time, on, 0.1e-9, 30e-9, 31e-9, 0.02, 0.1e-9)


# coverage and overlap

LOW = {0: (27.9e9, 29.4e9), 1: (27.0e9, 28.5e9), 2: (26.2e9, 27.5e9)}


def turned(ranges, falling):
    """The same table with each live code's ends swapped when falling, as a tank whose frequency falls with Vtune."""
    if not falling:
        return ranges
    return {code: None if ends is None else ends[::-1] for code, ends in ranges.items()}


@pytest.mark.parametrize("falling", [False, True])
def test_coverage_of_known_table(falling):
    bottom, top, overlap = measure.coverage(turned(LOW, falling))
    assert bottom == 26.2e9
    assert top == 29.4e9
    assert overlap == pytest.approx(100 * (27.5 - 27.0) / 27.0)


@pytest.mark.parametrize("falling", [False, True])
def test_overlap_picks_the_smaller_in_both_orders(falling):
    first = {0: (27.9e9, 29.4e9), 1: (27.0e9, 28.0e9), 2: (26.2e9, 27.5e9)}
    second = {0: (27.9e9, 29.4e9), 1: (27.0e9, 28.5e9), 2: (26.2e9, 27.05e9)}
    assert measure.coverage(turned(first, falling))[2] == pytest.approx(100 * (28.0 - 27.9) / 27.9)
    assert measure.coverage(turned(second, falling))[2] == pytest.approx(100 * (27.05 - 27.0) / 27.0)


@pytest.mark.parametrize("falling", [False, True])
def test_gap_gives_negative_overlap(falling):
    gap = {0: (28.0e9, 29.0e9), 1: (26.0e9, 27.5e9)}
    assert measure.coverage(turned(gap, falling))[2] == pytest.approx(100 * (27.5 - 28.0) / 28.0)


@pytest.mark.parametrize("falling", [False, True])
def test_coverage_refuses_codes_out_of_order(falling):
    with pytest.raises(MeasureError, match="code 1 is not below code 0"):
        measure.coverage(turned({0: (26.0e9, 27.0e9), 1: (27.0e9, 28.0e9)}, falling))


def test_coverage_refuses_codes_tuning_both_ways():
    # code 0 falls with Vtune and code 1 rises, which no tank does
    with pytest.raises(MeasureError, match="frequency rises with Vtune at code 1 and falls at code 0"):
        measure.coverage({0: (28.0e9, 27.0e9), 1: (26.0e9, 27.0e9)})
    with pytest.raises(MeasureError, match="rises with Vtune at codes 0 and 2 and falls at code 1"):
        measure.coverage({0: (27.9e9, 29.4e9), 1: (28.5e9, 27.0e9), 2: (26.2e9, 27.5e9)})


@pytest.mark.parametrize("ends", [(27.0e9, 27.0e9), (math.nan, 28.0e9), (27.0e9, math.inf), (-27.0e9, 28.0e9)])
def test_coverage_refuses_a_code_without_a_range(ends):
    with pytest.raises(MeasureError, match="code 1 has no tuning range"):
        measure.coverage({0: (28.0e9, 29.0e9), 1: ends, 2: (25.0e9, 26.0e9)})


@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("dead", [1, 2])
def test_dead_code_covers_nothing(dead, falling):
    ranges = {0: (27.9e9, 29.4e9), 1: (27.0e9, 28.5e9), 2: (26.2e9, 27.5e9), 3: (25.5e9, 26.6e9)}
    ranges[dead] = None
    bottom, top, overlap = measure.coverage(turned(ranges, falling))
    assert (bottom, top) == (25.5e9, 29.4e9)
    # the neighbours of the dead code are held against each other
    if dead == 1:
        assert overlap == pytest.approx(100 * (27.5 - 27.9) / 27.9)
    else:
        assert overlap == pytest.approx(100 * (26.6 - 27.0) / 27.0)


@pytest.mark.parametrize("falling", [False, True])
def test_dead_end_code_shrinks_the_band(falling):
    ranges = {0: (27.9e9, 29.4e9), 1: (27.0e9, 28.5e9), 2: None}
    bottom, top, overlap = measure.coverage(turned(ranges, falling))
    assert bottom == 27.0e9 and top == 29.4e9
    assert overlap == pytest.approx(100 * (28.5 - 27.9) / 27.9)


def test_coverage_needs_two_live_codes():
    with pytest.raises(MeasureError, match="only 1 of 3"):
        measure.coverage({0: None, 1: (27.0e9, 28.5e9), 2: None})


def test_tank_swing_is_a_quarter_of_the_differential():
    time, value = tone(26e9, 0.3, 1e-9)
    assert measure.tank_swing(1.2 + value, 1.2 - value) == pytest.approx(0.3, rel=1e-3)


def test_coverage_refuses_missing_code():
    with pytest.raises(MeasureError):
        measure.coverage({0: (28.0e9, 29.0e9), 2: (26.0e9, 27.0e9)})


# edge search

@pytest.mark.parametrize("slope", [None, 1])
def test_secant_search_finds_known_root(slope):
    calls = []

    def simulate(vtune):
        calls.append(vtune)
        return 25e9 + 4e9 * vtune ** 2

    vtune, found = measure.secant_search(simulate, 26.0e9, 0.2, 0.9, 0.55, 1e6, 8, slope)
    assert vtune == pytest.approx(0.5, abs=1e-3)
    assert len(calls) <= 8


@pytest.mark.parametrize("slope", [None, -1])
def test_secant_search_finds_known_root_on_a_falling_curve(slope):
    calls = []

    def simulate(vtune):
        calls.append(vtune)
        return 28e9 - 4e9 * vtune ** 2

    vtune, found = measure.secant_search(simulate, 27.0e9, 0.2, 0.9, 0.55, 1e6, 8, slope)
    assert vtune == pytest.approx(0.5, abs=1e-3)
    assert len(calls) <= 8


@pytest.mark.parametrize("slope", [None, -1])
def test_secant_search_moves_the_bracket_up_a_falling_line(slope):
    # 28 - 4 v: 27.2 GHz at 0.2 V is over 26 GHz, so the root lies above; the middle, 0.55 V, gives 25.8 GHz,
    # and the secant through both lands on 0.5 V
    calls = []

    def simulate(vtune):
        calls.append(vtune)
        return 28e9 - 4e9 * vtune

    vtune, found = measure.secant_search(simulate, 26.0e9, 0.2, 0.9, 0.2, 1e3, 3, slope)
    assert calls == pytest.approx([0.2, 0.55, 0.5])
    assert (vtune, found) == (pytest.approx(0.5), pytest.approx(26.0e9))


def test_secant_search_learns_the_slope_from_a_start_in_the_middle():
    # the first call sits at the bracket's middle, so the second looks halfway up before the sign is known
    calls = []

    def simulate(vtune):
        calls.append(vtune)
        return 28e9 - 4e9 * vtune

    vtune, _ = measure.secant_search(simulate, 26.4e9, 0.2, 0.9, 0.55, 1e3, 3)
    assert calls == pytest.approx([0.55, 0.725, 0.4])
    assert vtune == pytest.approx(0.4)


@pytest.mark.parametrize("line, slope", [(lambda v: 25e9 + 4e9 * v, 1), (lambda v: 28.6e9 - 4e9 * v, -1)])
def test_secant_search_keeps_the_closest_when_out_of_steps(line, slope):
    vtune, found = measure.secant_search(line, 26.0e9, 0.2, 0.9, 0.9, 1.0, 1, slope)
    assert vtune == 0.9
    assert found == pytest.approx(28.6e9 if slope > 0 else 25.0e9)


@pytest.mark.parametrize("arguments, words", [
    ({"low": 0.9, "high": 0.2}, "bracket is empty"),
    ({"target": math.nan}, "target nan"),
    ({"slope": 0}, "slope is 1 or -1, not 0"),
    ({"slope": math.nan}, "slope is 1 or -1"),
    ({"slope": "falling"}, "slope is 1 or -1"),
])
def test_secant_search_refuses_garbled_arguments(arguments, words):
    given = {"target": 26.0e9, "low": 0.2, "high": 0.9, "slope": None} | arguments
    with pytest.raises(MeasureError, match=words):
        measure.secant_search(lambda v: 25e9 + 4e9 * v, given["target"], given["low"], given["high"], 0.55, 1e6, 3,
                              given["slope"])


def test_secant_search_refuses_a_curve_that_is_not_a_number():
    with pytest.raises(MeasureError, match="gives nan at Vtune 0.55 V"):
        measure.secant_search(lambda v: math.nan, 26.0e9, 0.2, 0.9, 0.55, 1e6, 3)


@pytest.mark.parametrize("first, last, slope", [(26.0e9, 27.0e9, 1), (27.0e9, 26.0e9, -1)])
def test_tuning_slope_of_both_ways(first, last, slope):
    assert measure.tuning_slope(first, last) == slope


@pytest.mark.parametrize("first, last", [(26.0e9, 26.0e9), (math.nan, 27.0e9), (26.0e9, math.inf)])
def test_tuning_slope_needs_two_different_finite_ends(first, last):
    with pytest.raises(MeasureError, match="has no slope"):
        measure.tuning_slope(first, last)


# files

def test_read_table_of_case_file():
    table = measure.read_table(CASES / "two_vectors.data", ["outp", "tankp"])
    assert list(table) == ["time", "outp", "tankp"]
    assert table["outp"][1] == pytest.approx(0.05)
    assert table["outp"][2] == pytest.approx(0.10)
    assert table["tankp"][-1] == pytest.approx(1.3)


def test_read_table_refuses_garbled_file():
    with pytest.raises(MeasureError, match="not numbers"):
        measure.read_table(CASES / "garbled.data", ["outp", "tankp"])


def test_read_table_refuses_wrong_width():
    with pytest.raises(MeasureError, match="columns"):
        measure.read_table(CASES / "two_vectors.data", ["outp"])


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_table(tmp_path / "absent.data", ["outp"])


def test_read_table_keeps_the_later_of_equal_times(tmp_path):
    path = tmp_path / "repeat.data"
    rows = [f"{i * 1e-12:e} {i:e} {i * 1e-12:e} {2 * i:e}" for i in range(10)] + ["9e-12 42 9e-12 43"]
    path.write_text("\n".join(rows) + "\n")
    table = measure.read_table(path, ["a", "b"])
    assert len(table["time"]) == 10
    assert table["a"][-1] == 42


def test_read_table_refuses_time_running_backwards(tmp_path):
    path = tmp_path / "backwards.data"
    rows = [f"{t:e} 0 {t:e} 0" for t in (0, 1e-12, 2e-12, 1.5e-12, 3e-12, 4e-12, 5e-12, 6e-12, 7e-12)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="backwards"):
        measure.read_table(path, ["a", "b"])


# tank resonance

def parallel_rlc(frequency, resistance, inductance, capacitance):
    omega = 2 * np.pi * frequency
    return np.abs(1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance))


def test_resonance_and_q_of_known_tank():
    frequency = np.linspace(15e9, 55e9, 801)
    impedance = parallel_rlc(frequency, 200.0, 150e-12, 250e-15)
    centre = 1 / (2 * np.pi * np.sqrt(150e-12 * 250e-15))
    found, peak = measure.resonance(frequency, impedance)
    assert found == pytest.approx(centre, rel=1e-3)
    assert peak == pytest.approx(200.0, rel=1e-3)
    assert measure.quality(frequency, impedance) == pytest.approx(200.0 / (2 * np.pi * centre * 150e-12), rel=0.01)


def test_quality_tells_half_the_resistance():
    frequency = np.linspace(15e9, 55e9, 801)
    high = measure.quality(frequency, parallel_rlc(frequency, 200.0, 150e-12, 250e-15))
    low = measure.quality(frequency, parallel_rlc(frequency, 100.0, 150e-12, 250e-15))
    assert high / low == pytest.approx(2.0, rel=0.02)


def test_resonance_outside_sweep_fails():
    frequency = np.linspace(15e9, 20e9, 101)
    with pytest.raises(MeasureError, match="edge"):
        measure.resonance(frequency, parallel_rlc(frequency, 200.0, 150e-12, 250e-15))


# vtune settling

def test_cycle_means_of_known_ripple():
    time, reference = tone(25e9, 0.3, 1e-9, step=0.1e-12, phase=0.0)
    value = 0.55 + 0.02 * np.sin(2 * math.pi * 50e9 * time)
    edges = measure.crossings(time, reference)
    means = measure.cycle_means(time, value, edges)
    assert len(means) == len(edges) - 1
    assert all(mean == pytest.approx(0.55, abs=1e-5) for _, _, mean in means)


def test_settled_start_waits_for_the_pin():
    time, reference = tone(25e9, 0.3, 1.5e-9, step=0.1e-12)
    value = 0.55 + 0.05 * np.exp(-time / 0.2e-9)
    start = measure.settled_start(time, reference, value, 0.55, 2e-3, 0.1e-9)
    # 50 mV decays to 2 mV at 0.2 ln(25) = 0.644 ns, and the first good cycle is centred just past it
    assert abs(start + 0.5 / 25e9 - 0.644e-9) < 0.5 / 25e9


def test_settled_start_keeps_the_earliest_time_when_settled():
    time, reference = tone(25e9, 0.3, 1.5e-9, step=0.1e-12)
    value = np.full_like(time, 0.9)
    assert measure.settled_start(time, reference, value, 0.9, 2e-3, 1.0e-9) == 1.0e-9


def test_settled_start_sees_an_offset_of_either_sign():
    time, reference = tone(25e9, 0.3, 1.5e-9, step=0.1e-12)
    for offset in (+3e-3, -3e-3):
        value = np.full_like(time, 0.2 + offset)
        assert measure.settled_start(time, reference, value, 0.2, 2e-3, 1.0e-9) > 1.4e-9


def test_settled_start_needs_cycles():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError, match="no whole cycle"):
        measure.settled_start(time, np.zeros_like(time), np.zeros_like(time), 0.0, 2e-3, 0.0)


# amplitude drift over a tone's window

def stepped_tone(first, second, frequency=24e9, cycles=6, step=0.4e-12):
    # whole cycles at one amplitude, then as many at another
    half = cycles / frequency
    time = np.arange(0.0, 2 * half, step)
    amplitude = np.where(time < half, first, second)
    return time, amplitude * np.sin(2 * math.pi * frequency * time)


def test_drift_of_a_growing_tone():
    time, value = stepped_tone(0.10, 0.11)
    assert measure.amplitude_drift(time, value, 24e9) == pytest.approx(0.01 / 0.11, rel=0.02)


def test_drift_of_a_falling_tone_is_negative():
    time, value = stepped_tone(0.11, 0.10)
    assert measure.amplitude_drift(time, value, 24e9) == pytest.approx(-0.01 / 0.10, rel=0.02)


def test_drift_tells_a_factor_of_two():
    small = measure.amplitude_drift(*stepped_tone(0.100, 0.101), 24e9)
    large = measure.amplitude_drift(*stepped_tone(0.100, 0.102), 24e9)
    assert large == pytest.approx(2 * small, rel=0.05)


def test_drift_of_a_steady_tone_is_nil():
    time, value = tone(26.1e9, 0.2, 0.5e-9, offset=1.2)
    assert abs(measure.amplitude_drift(time, value, 26.1e9)) < 1e-3


def test_drift_needs_cycles_in_each_half():
    time, value = tone(26e9, 0.2, 0.05e-9)
    with pytest.raises(MeasureError):
        measure.amplitude_drift(time, value, 26e9)


def test_drift_of_a_dead_second_half_fails():
    time, value = stepped_tone(0.1, 0.0)
    with pytest.raises(MeasureError, match="no amplitude"):
        measure.amplitude_drift(time, value, 24e9)
