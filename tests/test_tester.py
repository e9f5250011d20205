import pytest

from rivertune import tester, trim
from rivertune.measure import MeasureError
from rivertune.runner import Tone


@pytest.mark.parametrize("threshold", range(8))
def test_lowest_passing_finds_each_code(threshold):
    asked = []

    def passes(code):
        asked.append(code)
        return code >= threshold

    assert tester.lowest_passing(range(8), passes) == threshold
    assert len(asked) <= 4


def test_lowest_passing_when_none_passes():
    assert tester.lowest_passing(range(8), lambda code: False) is None


def test_lowest_passing_needs_codes():
    with pytest.raises(MeasureError):
        tester.lowest_passing([], lambda code: True)


@pytest.mark.parametrize("thresholds, above, trimmed, weaker", [
    ({0: 3, 7: 5}, {0: 0.335, 7: 0.2}, 5, 7),
    ({0: 6, 7: 2}, {0: 0.2, 7: 0.335}, 6, 0),
    # bank 0 is the weaker end at the top code, yet bank 7 is the one that fails at code 2
    ({0: 2, 7: 3}, {0: 0.2, 7: 0.335}, 3, 0),
])
def test_trim_band_holds_both_ends(thresholds, above, trimmed, weaker, capsys):
    # under its threshold a bank end gives -30 dBm, over it -3.98 dBm or +0.50 dBm into 50 ohm
    def simulate(header, band, bank, biascode, vt):
        amplitude = above[bank] if biascode >= thresholds[bank] else 0.01
        return Tone(38e9, amplitude, 0.3 if bank == 0 else 0.2, 0.5)

    records = []
    choice = tester.trim_band(simulate, "trim.spice", "high", 1, records)
    assert (choice.code, choice.weakest_bank, choice.strongest_bank) == (trimmed, weaker, 0)
    assert f"bank {weaker} -3.98 dBm" in capsys.readouterr().out
    # both ends at every code that the bisection tried: 7, then 3, then 5 or 1, then one more
    assert {record.bank for record in records} == {0, 7}
    assert len(records) == 2 * len({record.bias for record in records}) <= 8


def test_trim_band_fails_when_no_code_meets():
    def simulate(header, band, bank, biascode, vt):
        return Tone(38e9, 0.01, 0.2, 0.5)

    with pytest.raises(trim.TrimError, match="band 1: no bias code"):
        tester.trim_band(simulate, "trim.spice", "high", 1, [])


def test_trim_band_fails_on_the_swing_limit():
    # every code meets the power, but the strong end swings 0.35 V, over the pair's 0.33 V
    def simulate(header, band, bank, biascode, vt):
        return Tone(26e9, 0.2, 0.35 if bank == 0 else 0.25, 0.5)

    with pytest.raises(trim.TrimError, match="bank 0, 0.350 V"):
        tester.trim_band(simulate, "trim.spice", "low", 0, [])


def test_record_of_a_dead_run_has_no_frequency():
    assert tester.record(Tone(None, 0.001, 0.002, 0.9), 1, 7, 3, 0.55).frequency_ghz is None
    assert tester.record(Tone(38.5e9, 0.1, 0.3, 0.5), 1, 7, 3, 0.55).frequency_ghz == pytest.approx(38.5)
