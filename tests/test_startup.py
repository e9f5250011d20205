import math

import numpy as np
import pytest

from rivertune import startup
from rivertune.measure import MeasureError


def en_step(overshoot, gate_tau, tank_overshoot=None, amplitude=0.3):
    time = np.arange(0.0, 31.2e-9, 2e-12)
    bump = np.exp(-((time - 8e-9) / 1.2e-9) ** 2)
    carrier = np.sin(2 * math.pi * 26e9 * time + 0.3)
    tank_overshoot = overshoot if tank_overshoot is None else tank_overshoot
    rise = np.where(time < startup.EN_TIME, 0.0, 1 - np.exp(-(time - startup.EN_TIME) / gate_tau))
    tank = amplitude * (1 + tank_overshoot * bump) * carrier
    return {"time": time, "outp": 0.2 * (1 + overshoot * bump) * carrier, "tankp": 1.2 + tank, "tankn": 1.2 - tank,
            "tgate": 0.5 * rise, "vbuf": 0.6 * rise}


def dead():
    # no oscillation and a bias that is still creeping up at the end of the run
    table = en_step(0.0, 1e-9, amplitude=0.0)
    creep = np.where(table["time"] < startup.EN_TIME, 0.0, 1e-3 * (table["time"] - startup.EN_TIME) / 1e-9)
    return table | {"outp": np.full_like(creep, 0.0), "tgate": creep, "vbuf": creep}


@pytest.mark.parametrize("outp, tank", [(0.12, 0.03), (0.03, 0.12)])
def test_band_takes_the_worse_of_outp_and_tank(outp, tank):
    result = startup.band_settle(en_step(outp, 0.3e-9, tank), "high")
    assert result["settle_high_pct"] == pytest.approx(12.0, abs=0.5)
    assert result["settle_outp_high_pct"] == pytest.approx(100 * outp, abs=0.5)
    assert result["settle_tank_high_pct"] == pytest.approx(100 * tank, abs=0.5)


@pytest.mark.parametrize("low, high", [((0.12, 0.3e-9), (0.04, 0.8e-9)), ((0.04, 0.8e-9), (0.12, 0.3e-9))])
def test_startup_takes_the_worse_band(low, high):
    figures = startup.combine({"low": startup.band_settle(en_step(*low), "low"),
                               "high": startup.band_settle(en_step(*high), "high")})
    assert figures["settle_pct"] == pytest.approx(12.0, abs=0.5)
    # 0.8 ns ln 50 = 3.13 ns against 0.3 ns ln 50 = 1.17 ns
    assert figures["tgate_settle_ns"] == pytest.approx(3.13, abs=0.1)
    assert figures["vbuf_settle_ns"] == pytest.approx(3.13, abs=0.1)


def test_startup_of_a_dead_core_is_total(capsys):
    figures = startup.combine({"low": startup.band_settle(en_step(0.04, 0.8e-9), "low"),
                               "high": startup.band_settle(dead(), "high")})
    assert figures["settle_pct"] == 100.0
    assert figures["tgate_settle_ns"] == pytest.approx(3.13, abs=0.1)
    assert "high band: no oscillation" in capsys.readouterr().out


def test_startup_of_a_running_core_needs_settled_gates():
    with pytest.raises(MeasureError, match="not settled"):
        startup.band_settle(en_step(0.04, 40e-9), "high")


def test_startup_needs_the_final_window():
    table = {name: column[:5000] for name, column in en_step(0.04, 0.8e-9).items()}
    with pytest.raises(MeasureError):
        startup.band_settle(table, "low")


def halted(table):
    # what ngspice wrote up to its halt, one step past the pause time
    keep = table["time"] <= startup.PAUSE.time + 2e-12
    return {name: column[keep] for name, column in table.items()}


def test_halted_dead_step_reads_total(capsys):
    result = startup.band_settle(halted(dead()), "high")
    assert result["settle_high_pct"] == 100.0
    assert result["settle_tank_high_pct"] == 100.0 and result["settle_outp_high_pct"] == 100.0
    assert "has not started" in capsys.readouterr().out


def test_halted_step_that_swings_fails():
    # a running core never halts, so a short run with a swinging tank (0.3 V single-ended) is a broken run
    with pytest.raises(MeasureError, match=r"swinging 30\d\.\d mV"):
        startup.band_settle(halted(en_step(0.04, 0.8e-9)), "low")


def test_halted_dead_band_makes_the_row_total():
    figures = startup.combine({"low": startup.band_settle(en_step(0.04, 0.8e-9), "low"),
                               "high": startup.band_settle(halted(dead()), "high")})
    assert figures["settle_pct"] == 100.0
    assert figures["settle_low_pct"] == pytest.approx(4.0, abs=0.5)
