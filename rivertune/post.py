"""Figures of the deck benches, from the waveforms that each deck writes into its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from rivertune import measure
from rivertune import biasbench, refstart, tank

# last part of each oscillator run that is measured
WINDOW = (1.5e-9, 2.0e-9)
TANK = ["outp", "tankp", "tankn", "tail", "vtune"]


def tone(path, start=WINDOW[0], stop=WINDOW[1]):
    """(frequency, outp amplitude, smallest pair Vce, vtune ripple peak to peak) of one steady run."""
    table = measure.window(measure.read_table(path, TANK), start, stop)
    # a tank rung only by the start-up noise would give its resonance and a flattering ripple
    swing = measure.tank_swing(table["tankp"], table["tankn"])
    if swing < measure.OSCILLATION_V:
        raise measure.MeasureError(f"{Path(path).name}: the tank swings {1e3 * swing:.1f} mV, so the core is not oscillating")
    frequency = measure.frequency(table["time"], table["tankp"] - table["tankn"])
    amplitude = measure.fundamental(table["time"], table["outp"], frequency)
    vce = min(np.min(table["tankp"] - table["tail"]), np.min(table["tankn"] - table["tail"]))
    return frequency, amplitude, vce, float(np.ptp(table["vtune"]))


def osc(folder):
    low, high = tone(folder / "osc_low.data"), tone(folder / "osc_high.data")
    pout = [measure.dbm(low[1]), measure.dbm(high[1])]
    return {"low_ghz": low[0] / 1e9, "high_ghz": high[0] / 1e9, "pout_low_dbm": pout[0], "pout_high_dbm": pout[1],
            "pout_min_dbm": min(pout), "pair_vce_min_v": min(low[2], high[2]),
            "vtune_ripple_mv": 1e3 * max(low[3], high[3])}


STRESS = ["tankp", "tankn", "tail", "loadp", "emitp", "loadn", "emitn", "tapp", "tapn", "bandgate",
          "bankgate0", "platep0", "platen0", "bankgate2", "platep2", "platen2", "vtune", "matchgate", "shunt",
          "gatep", "gaten"]

# band, bank and Vtune of each vce run, all at the highest bias code
STRESS_RUNS = {"low": "low band, bank 4, Vtune 0.55 V", "low_bank0": "low band, bank 0, Vtune 0.9 V",
               "high": "high band, bank 4, Vtune 0.55 V", "high_bank0": "high band, bank 0, Vtune 0.9 V",
               "high_bank7": "high band, bank 7, Vtune 0.9 V"}


def last_swing(table, what):
    """Tank swing over the last nanosecond of a run, which must show a running core."""
    last = table["time"] >= table["time"][-1] - 1e-9
    swing = measure.tank_swing(table["tankp"][last], table["tankn"][last])
    if swing < measure.OSCILLATION_V:
        raise measure.MeasureError(f"{what}: the tank swings {1e3 * swing:.1f} mV in the last nanosecond, "
                                   f"so the core is not oscillating")
    return swing


def vce(folder):
    collector, pair, gate = [], [], []
    for run, what in STRESS_RUNS.items():
        table = measure.read_table(folder / f"vce_{run}.data", STRESS)
        last_swing(table, f"vce_{run} ({what})")
        pair += [table["tankp"] - table["tail"], table["tankn"] - table["tail"]]
        collector += pair[-2:] + [table["loadp"] - table["emitp"], table["loadn"] - table["emitn"]]
        gate += [table["bandgate"] - table["tapp"], table["bandgate"] - table["tapn"],
                 table["gatep"], table["gaten"],
                 table["matchgate"] - table["shunt"]]
        gate += [table[f"bankgate{bit}"] - table[f"plate{side}{bit}"] for bit in (0, 2) for side in "pn"]
    return {"vce_max_v": max(np.max(v) for v in collector), "vce_pair_min_v": min(np.min(v) for v in pair),
            "gate_max_v": max(np.max(np.abs(v)) for v in gate)}


# power is averaged over the last nanosecond of each run
POWER_WINDOW = (1.0e-9, 2.0e-9)


def power(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd) or vdd <= 0:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    result = {}
    for band in ("low", "high"):
        table = measure.read_table(folder / f"power_{band}.data", ["supply", "tankp", "tankn"])
        last_swing(table, f"power_{band}")
        table = measure.window(table, *POWER_WINDOW)
        current = -np.trapezoid(table["supply"], table["time"]) / (table["time"][-1] - table["time"][0])
        if current <= 0:
            raise measure.MeasureError(f"the {band} band draws no supply current")
        result[f"pdc_{band}_mw"] = 1e3 * vdd * current
    result["pdc_mw"] = max(result.values())
    return result


BENCHES = {"osc": osc, "vce": vce, "power": power,
           "refstart": lambda folder: refstart.refstart(folder), "tank": lambda folder: tank.tank(folder),
           "noise": lambda folder: tank.noise(folder), "biasstep": biasbench.biasstep, "supply": biasbench.supply}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m rivertune.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
