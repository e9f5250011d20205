import pytest

from rivertune import tune
from rivertune.measure import MeasureError
from rivertune.runner import Tone


@pytest.mark.parametrize("threshold", range(8))
def test_lowest_passing_finds_each_code(threshold):
    asked = []

    def passes(code):
        asked.append(code)
        return code >= threshold

    assert tune.lowest_passing(range(8), passes) == threshold
    assert len(asked) <= 4


def test_lowest_passing_when_none_passes():
    assert tune.lowest_passing(range(8), lambda code: False) is None


def test_lowest_passing_needs_codes():
    with pytest.raises(MeasureError):
        tune.lowest_passing([], lambda code: True)


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_pick_banks_in_both_orders(order):
    weak, strong = order
    tones = {weak: Tone(26e9, 0.10, 0.40, 0.5), strong: Tone(24e9, 0.20, 0.25, 0.6)}
    # the weakest output need not be where the tank swings least
    assert tune.pick_banks(tones) == (weak, weak)
    tones[strong] = Tone(24e9, 0.20, 0.45, 0.6)
    assert tune.pick_banks(tones) == (weak, strong)


def test_pick_banks_needs_tones():
    with pytest.raises(MeasureError):
        tune.pick_banks({})


@pytest.mark.parametrize("thresholds, above, trimmed, weaker", [
    ({0: 3, 7: 5}, {0: 0.335, 7: 0.2}, 5, 7),
    ({0: 6, 7: 2}, {0: 0.2, 7: 0.335}, 6, 0),
    # bank 0 is the weaker end at the default code 4, yet bank 7 is the one that fails at code 2
    ({0: 2, 7: 3}, {0: 0.2, 7: 0.335}, 3, 0),
])
def test_trim_band_holds_both_ends(thresholds, above, trimmed, weaker, capsys):
    # under its threshold a bank end gives -30 dBm, over it -4 dBm or +0.5 dBm into 50 ohm
    def simulate(header, band, bank, biascode, vt):
        amplitude = above[bank] if biascode >= thresholds[bank] else 0.01
        return Tone(38e9, amplitude, 0.3 if bank == 0 else 0.2, 0.5)

    assert tune.trim_band(simulate, "trim.spice", "high", 1) == trimmed
    assert f"bank {weaker} -3.98 dBm" in capsys.readouterr().out


def test_trim_band_uses_top_code_when_none_meets(capsys):
    def simulate(header, band, bank, biascode, vt):
        return Tone(38e9, 0.01, 0.2, 0.5)

    assert tune.trim_band(simulate, "trim.spice", "high", 1) == 7
    assert "no bias code" in capsys.readouterr().out


def test_band_figures_leave_a_dead_code_out(capsys):
    # codes step by 0.9 GHz and tune over 1.4 GHz; code 3 does not swing at Vtune 0.2 V
    def simulate(band, bank, biascode, vt):
        vtune = float(vt)
        if bank == 3 and vtune < 0.5:
            return Tone(None, 0.001, 0.002, 0.9)
        return Tone((28.0 - 0.9 * bank + 2.0 * (vtune - 0.2)) * 1e9, 0.2, 0.3, 0.5)

    figures = tune.band_figures(simulate, "low", 0, (24.25e9, 27.5e9), 2)
    # codes 2 and 4 are held against each other: (28.0 - 3.6 + 1.4) - (28.0 - 1.8) = -0.4 GHz over 26.2 GHz
    assert figures["low_overlap_pct"] == pytest.approx(100 * -0.4 / 26.2, abs=1e-3)
    assert figures["low_bottom_ghz"] == pytest.approx(28.0 - 6.3)
    assert figures["low_top_ghz"] == pytest.approx(29.4)
    assert "code 3: no oscillation" in capsys.readouterr().out


def test_band_figures_read_the_power_of_a_dead_edge(capsys):
    # the top code reaches the edge at both ends, but goes dead in between
    def simulate(band, bank, biascode, vt):
        vtune = float(vt)
        if bank == 0 and 0.3 < vtune < 0.8:
            return Tone(None, 0.001, 0.002, 0.9)
        return Tone((28.0 - 0.9 * bank + 2.0 * (vtune - 0.2)) * 1e9, 0.2, 0.3, 0.5)

    figures = tune.band_figures(simulate, "low", 0, (24.25e9, 28.5e9), 2)
    # 1 mV peak into 50 ohm is -50 dBm
    assert figures["low_pout_dbm"] == pytest.approx(-50.0, abs=0.01)
    assert "no oscillation, -50.00 dBm" in capsys.readouterr().out
