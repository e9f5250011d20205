"""Figures of the bias cell's own benches: settling after an en step, and the currents against the supply."""

import numpy as np

from rivertune import measure

# biasstep: en rises at 0.1 ns and each run ends at 8 ns
EN_TIME = 0.1e-9
FINAL = (7.5e-9, 8e-9)
GATES = ("tgate", "vbuf")
TOLERANCE = 0.02
AVERAGE = 0.02e-9

# state n of the deck: band n // 4, bank[2] (n // 2) % 2, bias code 7 (n odd) or 0 (n even)
STATES = range(8)


def describe(state):
    return f"band {state // 4}, bank[2] {(state // 2) % 2}, bias code {7 * (state % 2)}"


def gate_settle(time, value, name):
    """Settling time of one gate node after en, in seconds.

    A node that is still moving in its final window, or that never leaves zero, has not settled within
    the run, and reads as the whole run after en.
    """
    try:
        settle, _ = measure.settle_time(time, value, EN_TIME, *FINAL, TOLERANCE, AVERAGE)
    except measure.MeasureError as error:
        if time[-1] < FINAL[1] * (1 - 1e-9):
            raise measure.MeasureError(f"{name}: the run ends at {time[-1]:g} s, before its final window") from None
        print(f"# {name}: {error}; read as the whole run", flush=True)
        return FINAL[1] - EN_TIME
    return settle


def biasstep(folder):
    result, worst = {}, (-1.0, "")
    for state in STATES:
        table = measure.read_table(folder / f"biasstep_{state}.data", list(GATES))
        for gate in GATES:
            settle = gate_settle(table["time"], table[gate], f"{gate} at {describe(state)}")
            result[f"{gate}_settle_{state}_ns"] = 1e9 * settle
            if settle > worst[0]:
                worst = (settle, f"{gate} at {describe(state)}")
    print(f"# slowest: {worst[1]}, {1e9 * worst[0]:.3f} ns", flush=True)
    return {"bias_settle_ns": 1e9 * worst[0]} | result


# supply: the currents are averaged over the second half of each 40 ns run
SUPPLY_WINDOW = (20e-9, 40e-9)
LOADS = ("tail", "bufferp", "buffern")
STEP_V = 0.1


def mean_current(path):
    table = measure.read_table(path, [*LOADS, "vcc"])
    window = measure.window(table, *SUPPLY_WINDOW)
    currents = {name: float(np.mean(window[name])) for name in LOADS}
    for name, current in currents.items():
        if current <= 0:
            raise measure.MeasureError(f"{path.name}: the {name} draws no current")
    return currents, float(np.mean(window["vcc"]))


def supply(folder):
    """Largest change of the tail and buffer currents between the two supplies, in percent of the lower one."""
    result, changes = {}, []
    for band in (0, 1):
        low, low_v = mean_current(folder / f"supply_low_{band}.data")
        high, high_v = mean_current(folder / f"supply_high_{band}.data")
        if abs(high_v - low_v - STEP_V) > 1e-3:
            raise measure.MeasureError(f"band {band}: the supplies are {low_v:.4f} and {high_v:.4f} V, "
                                       f"not {1e3 * STEP_V:g} mV apart")
        for name in LOADS:
            change = 100 * (high[name] - low[name]) / low[name]
            result[f"{name}_{band}_pct"] = change
            result[f"{name}_{band}_ma"] = 1e3 * low[name]
            changes.append(abs(change))
        result[f"vlow_{band}_v"] = low_v
    return {"supply_current_pct": max(changes)} | result
