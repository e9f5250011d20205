import math

import numpy as np
import pytest

from rivertune import post
from rivertune.measure import MeasureError


def write(path, time, *columns):
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data)


def power_run(folder, band, current, swing=0.3):
    time = np.arange(0.0, 2.0e-9, 1e-12)
    wave = swing * np.sin(2 * math.pi * 26e9 * time)
    write(folder / f"power_{band}.data", time, -current * (1 + 0.2 * np.sin(2 * math.pi * 52e9 * time)),
          1.2 + wave, 1.2 - wave)


@pytest.mark.parametrize("low, high", [(10e-3, 15e-3), (15e-3, 10e-3)])
def test_power_takes_the_worse_band(tmp_path, monkeypatch, low, high):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    power_run(tmp_path, "low", low)
    power_run(tmp_path, "high", high)
    assert post.power(tmp_path)["pdc_mw"] == pytest.approx(18.0, rel=0.01)


@pytest.mark.parametrize("dead", ["low", "high"])
def test_power_needs_an_oscillating_core(tmp_path, monkeypatch, dead):
    # an idle core draws less, so its power would flatter the row
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    for band in ("low", "high"):
        power_run(tmp_path, band, 10e-3, 0.002 if band == dead else 0.3)
    with pytest.raises(MeasureError, match=f"power_{dead}"):
        post.power(tmp_path)


def test_power_needs_the_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    power_run(tmp_path, "low", 10e-3)
    power_run(tmp_path, "high", 10e-3)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        post.power(tmp_path)


def osc_run(folder, band, frequency, amplitude, ripple, swing=0.3):
    time = np.arange(0.0, 2.0005e-9, 0.4e-12)
    phase = 2 * math.pi * frequency * time
    write(folder / f"osc_{band}.data", time, amplitude * np.sin(phase), 1.2 + swing * np.sin(phase),
          1.2 - swing * np.sin(phase), np.full_like(time, 0.4), 0.55 + ripple / 2 * np.sin(2 * phase))


@pytest.mark.parametrize("dead", ["low", "high"])
def test_osc_needs_an_oscillating_core(tmp_path, dead):
    # 2 mV of ringing still has a frequency, and next to no ripple on vtune
    for band, frequency in (("low", 25.5e9), ("high", 38.5e9)):
        osc_run(tmp_path, band, frequency, 0.001 if band == dead else 0.2, 0.0005, 0.002 if band == dead else 0.3)
    with pytest.raises(MeasureError, match=f"osc_{dead}.data"):
        post.osc(tmp_path)


@pytest.mark.parametrize("low, high", [((0.2, 0.010), (0.1, 0.004)), ((0.1, 0.004), (0.2, 0.010))])
def test_osc_takes_the_worse_band(tmp_path, low, high):
    osc_run(tmp_path, "low", 25.5e9, *low)
    osc_run(tmp_path, "high", 38.5e9, *high)
    figures = post.osc(tmp_path)
    assert figures["low_ghz"] == pytest.approx(25.5, rel=1e-3)
    assert figures["high_ghz"] == pytest.approx(38.5, rel=1e-3)
    assert figures["pout_min_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert figures["vtune_ripple_mv"] == pytest.approx(10.0, rel=0.02)
    assert figures["pair_vce_min_v"] == pytest.approx(0.5, abs=1e-3)


def vce_run(folder, run, swing, stop=8.0005e-9, vtune=0.55, off_plate=0.6):
    # pair collectors about the 1.2 V tank, tail at 0.4 V, buffers idle, switch gates at their rails,
    # bank bit 0 on and bit 2 off with its plates at the mid-rail, varactor gates at vtune with 0.8 of
    # the swing
    time = np.arange(0.0, stop, 0.4e-12)
    wave = swing * np.sin(2 * math.pi * 26e9 * time)
    flat = np.zeros_like(time)
    columns = {"tankp": 1.2 + wave, "tankn": 1.2 - wave, "tail": flat + 0.4, "loadp": flat + 1.2,
               "emitp": flat + 0.35, "loadn": flat + 1.2, "emitn": flat + 0.35, "tapp": flat + 1.2,
               "tapn": flat + 1.2, "bandgate": flat, "bankgate0": flat + 1.2, "platep0": flat, "platen0": flat,
               "bankgate2": flat, "platep2": off_plate + wave / 2, "platen2": off_plate - wave / 2,
               "vtune": flat + vtune, "matchgate": flat, "shunt": flat + 0.6,
               "gatep": vtune + 0.8 * wave, "gaten": vtune - 0.8 * wave}
    write(folder / f"vce_{run}.data", time, *(columns[name] for name in post.STRESS))


def vce_runs(folder, **changes):
    for run in post.STRESS_RUNS:
        vce_run(folder, run, **({"swing": 0.2} | changes.get(run, {})))


@pytest.mark.parametrize("big, small", [("low", "high_bank7"), ("high_bank7", "low")])
def test_vce_takes_the_larger_swing(tmp_path, big, small):
    vce_runs(tmp_path, **{big: {"swing": 0.3}, small: {"swing": 0.25}})
    figures = post.vce(tmp_path)
    # 1.2 + 0.3 - 0.4 on the pair
    assert figures["vce_max_v"] == pytest.approx(1.1, abs=1e-3)
    assert figures["vce_pair_min_v"] == pytest.approx(0.5, abs=1e-3)
    # 1.2 V from tapp to the band switch's gate, and from bit 0's gate to its plates
    assert figures["gate_max_v"] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("stressed, other", [("high_bank0", "low_bank0"), ("low_bank0", "high_bank0")])
def test_vce_sees_the_varactor_at_high_vtune(tmp_path, stressed, other):
    # 0.9 + 0.8 x 0.5 from the varactor's gate to its channel at vss, above the switches' 1.2 V
    vce_runs(tmp_path, **{stressed: {"swing": 0.5, "vtune": 0.9}, other: {"swing": 0.3, "vtune": 0.9}})
    assert post.vce(tmp_path)["gate_max_v"] == pytest.approx(1.3, abs=1e-3)


def test_vce_sees_an_off_bank_bit(tmp_path):
    # the off bit's plates ride 0.2 V about 1.5 V with its gate at 0 V
    vce_runs(tmp_path, high_bank0={"swing": 0.4, "off_plate": 1.5})
    assert post.vce(tmp_path)["gate_max_v"] == pytest.approx(1.7, abs=1e-3)


@pytest.mark.parametrize("dead", list(post.STRESS_RUNS))
def test_vce_needs_an_oscillating_core(tmp_path, dead):
    vce_runs(tmp_path, **{dead: {"swing": 0.01}})
    with pytest.raises(MeasureError, match=f"vce_{dead} "):
        post.vce(tmp_path)


def test_vce_needs_every_run(tmp_path):
    vce_runs(tmp_path)
    (tmp_path / "vce_high_bank7.data").unlink()
    with pytest.raises(MeasureError, match="vce_high_bank7"):
        post.vce(tmp_path)
