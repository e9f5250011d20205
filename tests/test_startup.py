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


def restarts(short_delay, long_delay, amplitude=0.3, stop=startup.RESTART_STOP):
    # a core that runs from 2 ns after the first en, stops while en is low, and comes back each delay
    # after en returns, growing as a first-order step with a 0.2 ns time constant
    time = np.arange(0.0, stop, 2e-12)
    (short_off, short_on), (long_off, long_on) = startup.RESTARTS.values()
    envelope = np.zeros_like(time)
    for rise, fall, delay in ((startup.EN_TIME, short_off, 2e-9), (short_on, long_off, short_delay),
                              (long_on, 1.0, long_delay)):
        on = (time > rise + delay) & (time < fall)
        envelope[on] = 1 - np.exp(-(time[on] - rise - delay) / 0.2e-9)
    carrier = np.sin(2 * math.pi * 37e9 * time + 0.3)
    tank = amplitude * envelope * carrier
    return {"time": time, "outp": 0.2 * envelope * carrier, "tankp": 1.2 + tank, "tankn": 1.2 - tank}


def test_restart_of_a_healthy_core_is_small():
    result = startup.restart_settle(restarts(2e-9, 2e-9), "high")
    assert result["restart_short_high_pct"] < 1.0 and result["restart_long_high_pct"] < 1.0


@pytest.mark.parametrize("short, long", [(4.8e-9, 2e-9), (2e-9, 4.8e-9)])
def test_each_restart_is_judged_on_its_own(short, long):
    # 0.2 ns after the core comes back at 4.8 ns, 5 ns after en: exp(-1) short of the final amplitude, less the
    # growth within the first cycle, which is read from its own peaks
    result = startup.restart_settle(restarts(short, long), "low")
    late, early = ("restart_short_low_pct", "restart_long_low_pct") if short > long else \
        ("restart_long_low_pct", "restart_short_low_pct")
    assert result[late] == pytest.approx(100 * math.exp(-1), abs=4.0)
    assert result[early] < 1.0


def test_restart_still_dead_5_ns_after_en_is_total():
    result = startup.restart_settle(restarts(2e-9, 6e-9), "high")
    assert result["restart_long_high_pct"] == 100.0


def test_halted_restart_reads_total(capsys):
    table = restarts(2e-9, 2e-9, amplitude=0.0)
    keep = table["time"] <= startup.PAUSE.time + 2e-12
    result = startup.restart_settle({name: column[keep] for name, column in table.items()}, "high")
    assert result == {"restart_short_high_pct": 100.0, "restart_long_high_pct": 100.0}
    assert "has not started" in capsys.readouterr().out


def test_restarts_end_5_and_3_ns_after_en_returns():
    # the last hold ends where the run does, and each restart's hold stops before the next fall
    (short_off, short_on), (long_off, long_on) = startup.RESTARTS.values()
    assert short_off > startup.FINAL[1] and short_on + startup.SETTLE_DELAY + startup.RESTART_HOLD <= long_off + 1e-15
    assert short_on - short_off == pytest.approx(2e-9) and long_on - long_off == pytest.approx(20e-9)
    assert startup.RESTART_END == pytest.approx(long_on + 8e-9) and startup.RESTART_STOP > startup.RESTART_END


def test_restart_run_cut_short_fails():
    table = restarts(2e-9, 2e-9)
    keep = table["time"] <= 30e-9
    with pytest.raises(MeasureError, match="short of its final window"):
        startup.restart_settle({name: column[keep] for name, column in table.items()}, "low")


@pytest.mark.parametrize("first, again", [(3.0, 40.0), (40.0, 3.0)])
def test_row_takes_the_worst_enable(first, again):
    figures = startup.combine({"low": {"settle_low_pct": first, "settle_outp_low_pct": 90.0,
                                       "restart_short_low_pct": 1.0, "restart_long_low_pct": again},
                               "high": {"settle_high_pct": 2.0, "restart_short_high_pct": 5.0,
                                        "restart_long_high_pct": 6.0}})
    # the outp and tank parts are already in each band's settle figure, and never count on their own
    assert figures["settle_pct"] == max(first, again)
    assert figures["restart_pct"] == max(again, 6.0)


def test_startup_takes_restart_or_nothing(capsys):
    assert startup.main(["again"]) == 2
    assert "not again" in capsys.readouterr().err
    assert startup.main(["first"]) == 2
