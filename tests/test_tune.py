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
