import math

import numpy as np
import pytest

from rivertune import biasbench, measure

TIME = np.linspace(0, 8e-9, 4001)


def write(path, *columns, times=TIME):
    with open(path, "w") as handle:
        for index, time in enumerate(times):
            handle.write(" ".join(f"{time:.6e} {column[index]:.9e}" for column in columns) + "\n")


def step(tau, final=0.7):
    after = np.clip(TIME - biasbench.EN_TIME, 0, None)
    return final * (1 - np.exp(-after / tau))


# settling of one node

def test_exponential_settles_at_tau_ln50():
    tau = 0.5e-9
    settle = biasbench.gate_settle(TIME, step(tau), "tgate")
    assert settle == pytest.approx(tau * math.log(50), rel=0.03)


def test_twice_the_time_constant_twice_the_settling():
    fast = biasbench.gate_settle(TIME, step(0.3e-9), "tgate")
    slow = biasbench.gate_settle(TIME, step(0.6e-9), "tgate")
    assert slow / fast == pytest.approx(2, rel=0.05)


def test_node_still_moving_reads_the_whole_run():
    ramp = 0.5 * TIME / TIME[-1] + 0.5
    assert biasbench.gate_settle(TIME, ramp, "tgate") == pytest.approx(8e-9 - biasbench.EN_TIME)


def test_dead_node_reads_the_whole_run():
    assert biasbench.gate_settle(TIME, np.zeros_like(TIME), "tgate") == pytest.approx(8e-9 - biasbench.EN_TIME)


def test_run_short_of_its_final_window_fails():
    short = TIME < 6e-9
    with pytest.raises(measure.MeasureError, match="before its final window"):
        biasbench.gate_settle(TIME[short], step(0.3e-9)[short], "tgate")


# worst over the states

def write_states(folder, slow_state, slow_gate, tau_slow=1.2e-9):
    for state in biasbench.STATES:
        taus = {"tgate": 0.3e-9, "vbuf": 0.4e-9}
        if state == slow_state:
            taus[slow_gate] = tau_slow
        write(folder / f"biasstep_{state}.data", step(taus["tgate"]), step(taus["vbuf"], 0.5))


@pytest.mark.parametrize("slow_state, slow_gate", [(3, "tgate"), (5, "vbuf")])
def test_slowest_gate_and_state_is_taken(tmp_path, slow_state, slow_gate):
    write_states(tmp_path, slow_state, slow_gate)
    result = biasbench.biasstep(tmp_path)
    assert result["bias_settle_ns"] == pytest.approx(1.2 * math.log(50), rel=0.03)
    assert result[f"{slow_gate}_settle_{slow_state}_ns"] == result["bias_settle_ns"]


def test_slow_state_in_either_order(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    write_states(first, 1, "tgate", 1.0e-9)
    write_states(second, 6, "vbuf", 1.0e-9)
    assert biasbench.biasstep(first)["bias_settle_ns"] == pytest.approx(biasbench.biasstep(second)["bias_settle_ns"])


def test_missing_state_fails(tmp_path):
    write_states(tmp_path, 3, "tgate")
    (tmp_path / "biasstep_7.data").unlink()
    with pytest.raises(measure.MeasureError, match="cannot read"):
        biasbench.biasstep(tmp_path)


def test_garbled_state_fails(tmp_path):
    write_states(tmp_path, 3, "tgate")
    (tmp_path / "biasstep_2.data").write_text("0 0.1 0 0.2\nnot numbers here\n")
    with pytest.raises(measure.MeasureError):
        biasbench.biasstep(tmp_path)


# currents against the supply

def write_supply(folder, band, level, vcc, tail, bufferp, buffern):
    ones = np.ones_like(TIME)
    write(folder / f"supply_{level}_{band}.data", ones * tail, ones * bufferp, ones * buffern, ones * vcc, times=5 * TIME)


def test_supply_change_in_percent_of_the_lower(tmp_path):
    for band in (0, 1):
        write_supply(tmp_path, band, "low", 1.15, 2.0e-3, 2.5e-3, 2.5e-3)
        write_supply(tmp_path, band, "high", 1.25, 2.02e-3, 2.5e-3, 2.5e-3)
    result = biasbench.supply(tmp_path)
    assert result["supply_current_pct"] == pytest.approx(1.0, rel=1e-6)
    assert result["tail_0_pct"] == pytest.approx(1.0, rel=1e-6)


def test_a_falling_current_counts_by_its_size(tmp_path):
    for band in (0, 1):
        write_supply(tmp_path, band, "low", 1.08, 2.0e-3, 2.5e-3, 2.5e-3)
        write_supply(tmp_path, band, "high", 1.18, 2.0e-3, 2.5e-3, 2.45e-3)
    result = biasbench.supply(tmp_path)
    assert result["buffern_0_pct"] == pytest.approx(-2.0, rel=1e-6)
    assert result["supply_current_pct"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("worse_band", [0, 1])
def test_worse_band_in_either_order(tmp_path, worse_band):
    for band in (0, 1):
        write_supply(tmp_path, band, "low", 1.22, 5.0e-3, 2.5e-3, 2.5e-3)
        write_supply(tmp_path, band, "high", 1.32, 5.4e-3 if band == worse_band else 5.1e-3, 2.5e-3, 2.5e-3)
    assert biasbench.supply(tmp_path)["supply_current_pct"] == pytest.approx(8.0, rel=1e-6)


def test_supplies_not_100_mv_apart_fail(tmp_path):
    for band in (0, 1):
        write_supply(tmp_path, band, "low", 1.15, 2.0e-3, 2.5e-3, 2.5e-3)
        write_supply(tmp_path, band, "high", 1.35, 2.0e-3, 2.5e-3, 2.5e-3)
    with pytest.raises(measure.MeasureError, match="100 mV apart"):
        biasbench.supply(tmp_path)


def test_dead_load_fails(tmp_path):
    for band in (0, 1):
        write_supply(tmp_path, band, "low", 1.15, 0.0, 2.5e-3, 2.5e-3)
        write_supply(tmp_path, band, "high", 1.25, 2.0e-3, 2.5e-3, 2.5e-3)
    with pytest.raises(measure.MeasureError, match="draws no current"):
        biasbench.supply(tmp_path)


def test_missing_supply_file_fails(tmp_path):
    write_supply(tmp_path, 0, "low", 1.15, 2.0e-3, 2.5e-3, 2.5e-3)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        biasbench.supply(tmp_path)
