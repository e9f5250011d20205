"""Start-up of the self-biased reference after a slow supply ramp."""

import numpy as np

from rivertune import measure

LOADS = ["tail", "buffer"]

# vcc settles at 1 ms; the current is read 95 to 105 ns later and from 100 to 200 ns of the operating-point run
SETTLED = 1e-3
RAMP_WINDOW = (SETTLED + 95e-9, SETTLED + 105e-9)
FINAL_WINDOW = (100e-9, 200e-9)


def mean_current(table, name, start, stop):
    """Mean of one current over a window, interpolated, because the adaptive steps can be longer than the window."""
    time = table["time"]
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.linspace(start, stop, 101)
    return float(np.mean(np.interp(grid, time, table[name])))


def start_share(late, final):
    """Share of the final current in percent; a current at or below zero reads 0."""
    if final <= 0:
        raise measure.MeasureError("a load draws no current from the operating point at full supply")
    return 100 * max(late, 0.0) / final


def refstart(folder):
    ramp = measure.read_table(folder / "refstart_ramp.data", LOADS)
    final = measure.read_table(folder / "refstart_final.data", LOADS)
    result, shares = {}, []
    for name in LOADS:
        late = mean_current(ramp, name, *RAMP_WINDOW)
        settled = mean_current(final, name, *FINAL_WINDOW)
        shares.append(start_share(late, settled))
        result[f"{name}_start_pct"] = shares[-1]
        result[f"{name}_ma"] = 1e3 * settled
    return {"start_pct": min(shares)} | result
