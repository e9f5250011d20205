import math

import pytest

from rivertune import runner, tester, trim
from rivertune.measure import MeasureError
from rivertune.runner import Tone


@pytest.mark.parametrize("threshold", range(8))
def test_lowest_passing_finds_each_code(threshold):
    asked = []

    def passes(code):
        asked.append(code)
        return code >= threshold

    assert tester.lowest_passing(range(8), passes) == threshold
    assert len(asked) == (4 if threshold < 2 else 3)


def test_lowest_passing_when_none_passes():
    asked = []
    assert tester.lowest_passing(range(8), lambda code: asked.append(code) or False) is None
    assert asked == [4, 6, 7]


def test_lowest_passing_needs_codes():
    with pytest.raises(MeasureError):
        tester.lowest_passing([], lambda code: True)


@pytest.mark.parametrize("count", [0, 1, 3, 5, 7])
def test_highest_passing_finds_each_code(count):
    codes = range(8 - count, 8)
    for top in [None, *codes]:
        asked = []

        def passes(code):
            asked.append(code)
            return top is not None and code <= top

        assert tester.highest_passing(codes, passes) == top
        # log2(count + 1) rounded up: 3 for seven codes
        assert len(asked) <= math.ceil(math.log2(count + 1))


def test_highest_passing_asks_each_code_once():
    asked = []
    tester.highest_passing(range(1, 8), lambda code: asked.append(code) or code <= 4)
    assert len(asked) == len(set(asked)) == 3


def bench(amplitudes, swings, asked):
    """A simulate() of the tester: amplitude and swing rise by 0.02 V and 0.01 V a code from each bank's base."""
    def simulate(header, band, bank, biascode, vt):
        asked.append((bank, biascode))
        frequency = (40.0 if band else 27.0) - 0.3 * bank
        return Tone(frequency * 1e9, amplitudes[bank] + 0.02 * biascode, swings[bank] + 0.01 * biascode, 0.5)
    return simulate


# the high band's floor is -4 dBm, 0.1995 V, and its swing limit 0.33 V
SWINGS = {0: 0.20, 3: 0.15, 4: 0.19, 7: 0.14}


def test_trim_band_bisects_on_the_weak_banks(capsys):
    # bank 3 reaches 0.1995 V at code 6 and bank 7 at code 5: the bisection asks codes 4, 6 and 5
    asked, records = [], []
    simulate = bench({0: 0.12, 3: 0.08, 4: 0.13, 7: 0.10}, SWINGS, asked)
    choice = tester.trim_band(simulate, "trim.spice", "high", 1, records)
    assert [bias for bank, bias in asked[::2]] == [4, 6, 5, 6]
    assert {bank for bank, bias in asked if bias != 6} == set(tester.WEAK_BANKS)
    assert sorted(bank for bank, bias in asked if bias == 6) == [0, 3, 4, 7]
    assert len(asked) == len(records) == 8
    assert (choice.code, choice.weakest_bank, choice.strongest_bank) == (6, 3, 0)
    # bank 3 at 0.20 V is -3.98 dBm, bank 7 at 0.22 V -3.15 dBm; banks 0 and 4 swing 0.26 and 0.25 V
    assert (choice.halves[0].weakest_bank, choice.halves[0].strongest_bank) == (3, 0)
    assert (choice.halves[1].weakest_bank, choice.halves[1].strongest_bank) == (7, 4)
    out = capsys.readouterr().out
    assert "# high trim: bias code 6 after 8 runs, bank 3 -3.98 dBm (target -4 dBm), bank 0 swing 0.260 V" in out
    assert ("banks 0 to 3: weakest bank 3 at -3.98 dBm, strongest bank 0 at 0.260 V; "
            "banks 4 to 7: weakest bank 7 at -3.15 dBm, strongest bank 4 at 0.250 V") in out


def test_trim_band_moves_up_when_bank_0_is_short():
    # bank 0 reaches the floor only at code 7, which the bisection never ran, so it runs all four banks there
    asked = []
    simulate = bench({0: 0.06, 3: 0.08, 4: 0.13, 7: 0.10}, SWINGS, asked)
    choice = tester.trim_band(simulate, "trim.spice", "high", 1, [])
    assert asked[6:] == [(0, 6), (4, 6), (0, 7), (3, 7), (4, 7), (7, 7)]
    assert (choice.code, choice.weakest_bank) == (7, 0)


def test_trim_band_moves_up_over_a_code_never_run():
    # banks 3 and 7 meet the floor from code 4, bank 4 only from code 6; the bisection asks 4, 2 and 3,
    # so code 4 adds banks 0 and 4 and codes 5 and 6 run all four
    asked = []
    simulate = bench({0: 0.20, 3: 0.12, 4: 0.08, 7: 0.14}, SWINGS, asked)
    choice = tester.trim_band(simulate, "trim.spice", "high", 1, [])
    assert [bias for bank, bias in asked[:6:2]] == [4, 2, 3]
    assert asked[6:] == [(0, 4), (4, 4), (0, 5), (3, 5), (4, 5), (7, 5), (0, 6), (3, 6), (4, 6), (7, 6)]
    assert (choice.code, choice.weakest_bank) == (6, 4)


def test_trim_band_names_every_code_when_the_swing_fails():
    # bank 4 swings 0.36 V at the landing code 6 and 0.37 V at 7
    asked = []
    simulate = bench({0: 0.12, 3: 0.08, 4: 0.13, 7: 0.10}, SWINGS | {4: 0.30}, asked)
    with pytest.raises(trim.TrimError) as caught:
        tester.trim_band(simulate, "trim.spice", "high", 1, [])
    message = str(caught.value)
    assert message.startswith("band 1: no bias code gives -4.00 dBm")
    assert "Short of power: bias 4 (bank 3, -5.92 dBm), bias 5 (bank 3, -4.89 dBm)." in message
    assert "Over the swing limit: bias 6 (bank 4, 0.360 V), bias 7 (bank 4, 0.370 V)." in message
    assert len(asked) == 12


@pytest.mark.parametrize("top", range(3, 8))
def test_window_search_runs_the_strong_banks(top, capsys):
    # bank 0 swings 0.325 V at the top code and 0.335 V above it; the trim lands on code 3 after codes 4, 2
    # and 3
    asked, records = [], []
    swings = SWINGS | {0: 0.325 - 0.01 * top, 4: 0.315 - 0.01 * top}
    simulate = bench({0: 0.16, 3: 0.14, 4: 0.16, 7: 0.15}, swings, asked)
    choice = tester.trim_band(simulate, "trim.spice", "high", 1, records)
    assert choice.code == 3
    trimmed = len(asked)
    assert tester.search_window(simulate, "trim.spice", "high", 1, choice, records) == top
    searched = asked[trimmed:]
    assert {bank for bank, bias in searched} <= set(tester.STRONG_BANKS)
    assert all(bias > 3 for bank, bias in searched)
    assert len(searched) <= 6
    assert len(trim.trim_window(records, 1)) == top - 2
    assert f"swing kept up to bias code {top} after {len(searched)} runs" in capsys.readouterr().out


def test_window_search_at_the_top_code_runs_nothing():
    asked, records = [], []
    simulate = bench({0: 0.06, 3: 0.08, 4: 0.13, 7: 0.10}, SWINGS, asked)
    choice = tester.trim_band(simulate, "trim.spice", "high", 1, records)
    count = len(asked)
    assert tester.search_window(simulate, "trim.spice", "high", 1, choice, records) == 7
    assert len(asked) == count
    assert len(trim.trim_window(records, 1)) == 1


class FakeRun:
    def __init__(self, header, simulate):
        self.header, self.simulate = header, simulate

    def tone(self, header=None, band=0, bank=0, biascode=0, vt=0.55):
        return self.simulate(header, band, bank, biascode, vt)


def test_trim_bands_write_the_window_records(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* tt\n.temp 85\n.param vdd=1.08\n")
    # low band: floor -6 dBm (0.1585 V), limit 0.27 V; bank 0 swings 0.265 V at code 5 and 0.275 V at 6
    simulate = bench({0: 0.12, 3: 0.10, 4: 0.13, 7: 0.11}, SWINGS | {0: 0.215, 4: 0.20}, [])
    run = FakeRun(header, simulate)
    choices, records = tester.trim_bands(run, tmp_path, names=("low",), window=True)
    assert choices["low"].code == 3
    assert trim.read_records(tmp_path / "trim_records.csv") == records
    assert trim.trim_window(records, 0) == range(3, 6)
    assert (tmp_path / "trim_header.spice").read_text() == runner.trim_header(header.read_text())

    # without the window search the records hold only the trim's own runs
    plain = tmp_path / "plain"
    plain.mkdir()
    _, trimmed = tester.trim_bands(run, plain, names=("low",))
    assert trimmed == [record for record in records if record.bias <= 3 or record.bank in tester.WEAK_BANKS]
    assert len(trimmed) < len(records)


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
