import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rivertune import tank
from rivertune.measure import MeasureError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23

# 26.85 C is 300 K
CELSIUS = "26.85"


def write_table(path, sweep, *columns):
    # wrdata repeats the sweep before every vector
    rows = np.column_stack([part for column in columns for part in (sweep, column)])
    np.savetxt(path, rows, fmt="%.12e")


def parallel_tank(frequency, centre, rp, quality):
    detune = frequency / centre - centre / frequency
    return rp / np.abs(1 + 1j * quality * detune)


SWEEP = np.linspace(15e9, 55e9, 801)


GATE_SWEEP = np.linspace(0.9e6, 1.1e6, 9)


def noise_bench(folder, f0=26e9, amplitude=0.6, rp=300.0, quality=6.5, ratio=3.0, kvco=-2e9, gates=(7e-9, 7e-9)):
    time = np.arange(0, 2.0003e-9, 0.4e-12)
    for name, frequency in (("noise_tran", f0), ("noise_kvco_low", f0 - kvco * tank.KVCO_STEP),
                            ("noise_kvco_high", f0 + kvco * tank.KVCO_STEP)):
        swing = 0.5 * amplitude * np.sin(2 * math.pi * frequency * time + 0.4)
        write_table(folder / f"{name}.data", time, 1.2 + swing, 1.2 - swing)
    for side, density in zip("pn", gates):
        write_table(folder / f"noise_gate{side}.data", GATE_SWEEP, np.full_like(GATE_SWEEP, density))
    write_table(folder / "noise_tank.data", SWEEP, parallel_tank(SWEEP, 26.3e9, rp, quality))
    losses = np.full_like(SWEEP, math.sqrt(4 * BOLTZMANN * 300 / rp))
    write_table(folder / "noise_off.data", SWEEP, losses)
    write_table(folder / "noise_on.data", SWEEP, ratio * losses)
    return folder


# Leeson arithmetic

def test_leeson_against_hand_case():
    # Ps = 0.6^2 / 600 = 0.6 mW, f0 / (2 Q df) = 26e9 / 13e6 = 2000,
    # 2 F k T / Ps = 3.3135576e-20 / 6e-4 = 5.5225960e-17, times 4000001 = 2.2090390e-10
    assert tank.leeson(26e9, 6.5, 300.0, 0.6, 4.0, 300.0) == pytest.approx(-96.5580, abs=1e-3)


def test_leeson_shows_a_factor_of_two_in_q():
    assert tank.leeson(26e9, 13.0, 300.0, 0.6, 4.0, 300.0) == pytest.approx(-102.5786, abs=1e-3)


def test_leeson_shows_a_factor_of_two_in_amplitude():
    assert tank.leeson(26e9, 6.5, 300.0, 1.2, 4.0, 300.0) == pytest.approx(-102.5786, abs=1e-3)
    assert tank.leeson(26e9, 6.5, 600.0, 0.6, 4.0, 300.0) == pytest.approx(-96.5580 + 3.0103, abs=1e-3)


@pytest.mark.parametrize("field", ["f0", "quality", "rp", "amplitude", "temperature"])
def test_leeson_refuses_nonpositive_inputs(field):
    inputs = {"f0": 26e9, "quality": 6.5, "rp": 300.0, "amplitude": 0.6, "factor": 4.0, "temperature": 300.0}
    inputs[field] = 0.0
    with pytest.raises(MeasureError):
        tank.leeson(**inputs)


# noise factor

def test_noise_factor_is_the_power_ratio():
    assert tank.noise_factor(3e-11, 1e-11) == pytest.approx(9.0)
    assert tank.noise_factor(2e-11, 1e-11) == pytest.approx(4.0)


def test_noise_factor_refuses_swapped_densities():
    with pytest.raises(MeasureError, match="quieter"):
        tank.noise_factor(1e-11, 3e-11)


def test_noise_factor_refuses_zero():
    with pytest.raises(MeasureError):
        tank.noise_factor(3e-11, 0.0)


# varactor gates' FM

def test_gate_fm_against_hand_case():
    # Kvco/2 = 1 GHz/V on 7 nV/rtHz a gate: 2 (7 Hz)^2 / (2 1e12) = 4.9e-11, -103.098 dBc/Hz
    assert tank.gate_fm(-2e9, [7e-9, 7e-9]) == pytest.approx(-103.098, abs=1e-3)
    assert tank.gate_fm(2e9, [7e-9, 7e-9]) == pytest.approx(-103.098, abs=1e-3)


def test_gate_fm_shows_a_factor_of_two():
    assert tank.gate_fm(-4e9, [7e-9, 7e-9]) == pytest.approx(-103.098 + 6.0206, abs=1e-3)
    assert tank.gate_fm(-2e9, [14e-9, 14e-9]) == pytest.approx(-103.098 + 6.0206, abs=1e-3)
    # one quiet gate leaves half the noise power
    assert tank.gate_fm(-2e9, [7e-9, 1e-15]) == pytest.approx(-103.098 - 3.0103, abs=1e-3)


@pytest.mark.parametrize("kvco, gates", [(0.0, [7e-9]), (float("nan"), [7e-9]), (-2e9, []), (-2e9, [0.0]),
                                         (-2e9, [7e-9, -7e-9])])
def test_gate_fm_refuses_bad_inputs(kvco, gates):
    with pytest.raises(MeasureError):
        tank.gate_fm(kvco, gates)


# noise bench post

def test_noise_bench_end_to_end(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", CELSIUS)
    figures = tank.noise(noise_bench(tmp_path))
    assert figures["f0_ghz"] == pytest.approx(26.0, rel=1e-4)
    assert figures["amplitude_v"] == pytest.approx(0.6, rel=2e-3)
    assert figures["rp_ohm"] == pytest.approx(300.0, rel=1e-3)
    assert figures["q"] == pytest.approx(6.5, rel=5e-3)
    assert figures["noise_factor"] == pytest.approx(9.0, rel=1e-6)
    # as the hand case with F = 9: 10 log10(9 / 4) = 3.522 dB above -96.558
    assert figures["pn_tank_dbc"] == pytest.approx(-93.036, abs=0.05)
    assert figures["kvco_ghz_v"] == pytest.approx(-2.0, rel=2e-3)
    assert figures["pn_gates_dbc"] == pytest.approx(-103.098, abs=0.05)
    # the two add as powers
    assert figures["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(10 ** -9.3036 + 10 ** -10.3098), abs=0.05)


@pytest.mark.parametrize("quiet, loud", [((7e-9, 7e-9), (7e-9, 70e-9)), ((7e-9, 7e-9), (70e-9, 7e-9))])
def test_noise_bench_sees_a_loud_gate_on_either_side(tmp_path, monkeypatch, quiet, loud):
    monkeypatch.setenv("SIGNOFF_TEMP", CELSIUS)
    (tmp_path / "quiet").mkdir()
    (tmp_path / "loud").mkdir()
    calm = tank.noise(noise_bench(tmp_path / "quiet", gates=quiet))
    noisy = tank.noise(noise_bench(tmp_path / "loud", gates=loud))
    # 70 nV on one gate: (49 + 4900) / 98 = 50.5 times the gates' power, 17.033 dB more
    assert noisy["pn_gates_dbc"] - calm["pn_gates_dbc"] == pytest.approx(17.033, abs=0.01)
    assert noisy["gate_noise_nv"] == pytest.approx(70.0, rel=1e-6)


def test_noise_bench_refuses_swapped_noise_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", CELSIUS)
    folder = noise_bench(tmp_path)
    (folder / "noise_on.data").rename(folder / "swap.data")
    (folder / "noise_off.data").rename(folder / "noise_on.data")
    (folder / "swap.data").rename(folder / "noise_off.data")
    with pytest.raises(MeasureError, match="quieter"):
        tank.noise(folder)


@pytest.mark.parametrize("name", ["noise_tran.data", "noise_tank.data", "noise_on.data", "noise_off.data",
                                  "noise_kvco_low.data", "noise_kvco_high.data", "noise_gatep.data", "noise_gaten.data"])
def test_noise_bench_refuses_missing_file(tmp_path, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_TEMP", CELSIUS)
    (noise_bench(tmp_path) / name).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        tank.noise(tmp_path)


def test_noise_bench_refuses_garbled_spectrum(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", CELSIUS)
    shutil.copy(CASES / "noise_garbled.data", noise_bench(tmp_path) / "noise_off.data")
    with pytest.raises(MeasureError, match="not numbers"):
        tank.noise(tmp_path)


def test_noise_bench_refuses_f0_outside_the_sweep(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", CELSIUS)
    folder = noise_bench(tmp_path)
    narrow = np.linspace(30e9, 40e9, 201)
    write_table(folder / "noise_on.data", narrow, np.full_like(narrow, 2e-11))
    with pytest.raises(MeasureError, match="outside"):
        tank.noise(folder)


def test_noise_bench_needs_the_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        tank.noise(noise_bench(tmp_path))


# tank bench post

def tank_bench(folder):
    # 100 pH a side (200 pH differential) at 25 GHz with Q 8, and 40 pH a side at 38 GHz with Q 4
    for band, centre, side, quality, density in (("low", 25e9, 100e-12, 8.0, 7e-12), ("high", 38e9, 40e-12, 4.0, 1.4e-11)):
        rp = quality * 2 * math.pi * centre * 2 * side
        write_table(folder / f"tank_{band}.data", SWEEP, parallel_tank(SWEEP, centre, rp, quality))
        write_table(folder / f"noise_{band}.data", SWEEP, np.full_like(SWEEP, density))
    return folder


def test_tank_bench_figures(tmp_path):
    figures = tank.tank(tank_bench(tmp_path))
    assert figures["low_f0_ghz"] == pytest.approx(25.0, rel=1e-4)
    assert figures["low_rp_ohm"] == pytest.approx(251.327, rel=1e-3)
    assert figures["low_q"] == pytest.approx(8.0, rel=5e-3)
    assert figures["low_l_ph"] == pytest.approx(100.0, rel=5e-3)
    assert figures["high_f0_ghz"] == pytest.approx(38.0, rel=1e-4)
    assert figures["high_l_ph"] == pytest.approx(40.0, rel=5e-3)
    # 7 pA/rtHz held 1 ps a sample is 7e-12 / sqrt(2e-12) = 4.95 uA rms
    assert figures["low_kick_ua"] == pytest.approx(4.9497, rel=1e-3)
    assert figures["high_kick_ua"] == pytest.approx(9.8995, rel=1e-3)


def test_tank_bench_refuses_missing_noise(tmp_path):
    (tank_bench(tmp_path) / "noise_high.data").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        tank.tank(tmp_path)


def test_tank_bench_refuses_garbled_noise(tmp_path):
    shutil.copy(CASES / "noise_garbled.data", tank_bench(tmp_path) / "noise_low.data")
    with pytest.raises(MeasureError):
        tank.tank(tmp_path)
