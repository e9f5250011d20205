"""Figures of the deck benches, from the waveforms that each deck writes into its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from rivertune import measure

# last part of each oscillator run that is measured
WINDOW = (1.5e-9, 2.0e-9)
TANK = ["outp", "tankp", "tankn", "tail"]


def tone(path, start=WINDOW[0], stop=WINDOW[1]):
    """(frequency, outp amplitude, smallest pair Vce) of one steady run."""
    table = measure.window(measure.read_table(path, TANK), start, stop)
    frequency = measure.frequency(table["time"], table["tankp"] - table["tankn"])
    amplitude = measure.fundamental(table["time"], table["outp"], frequency)
    vce = min(np.min(table["tankp"] - table["tail"]), np.min(table["tankn"] - table["tail"]))
    return frequency, amplitude, vce


def osc(folder):
    low, high = tone(folder / "osc_low.data"), tone(folder / "osc_high.data")
    pout = [measure.dbm(low[1]), measure.dbm(high[1])]
    return {"low_ghz": low[0] / 1e9, "high_ghz": high[0] / 1e9, "pout_low_dbm": pout[0], "pout_high_dbm": pout[1],
            "pout_min_dbm": min(pout), "pair_vce_min_v": min(low[2], high[2])}


# start-up: en rises at 0.1 ns, the amplitude is read 5 ns later against 30 to 31 ns
EN_TIME = 0.1e-9


def startup(folder):
    errors = []
    for band in ("low", "high"):
        table = measure.read_table(folder / f"startup_{band}.data", ["outp"])
        errors.append(measure.settle_pct(table["time"], table["outp"], EN_TIME + 5e-9, 30e-9, 31e-9))
    return {"settle_low_pct": errors[0], "settle_high_pct": errors[1], "settle_pct": max(errors)}


STRESS = ["tankp", "tankn", "tail", "loadp", "emitp", "loadn", "emitn", "tapp", "tapn", "bandgate",
          "bankgate", "platep", "platen", "vtune", "matchgate", "shunt"]


def vce(folder):
    collector, gate = [], []
    for band in ("low", "high"):
        table = measure.read_table(folder / f"vce_{band}.data", STRESS)
        collector += [table["tankp"] - table["tail"], table["tankn"] - table["tail"],
                      table["loadp"] - table["emitp"], table["loadn"] - table["emitn"]]
        gate += [table["bandgate"] - table["tapp"], table["bandgate"] - table["tapn"],
                 table["bankgate"] - table["platep"], table["bankgate"] - table["platen"],
                 table["tankp"] - table["vtune"], table["tankn"] - table["vtune"],
                 table["matchgate"] - table["shunt"]]
    return {"vce_max_v": max(np.max(v) for v in collector), "vce_pair_min_v": min(np.min(v) for v in collector[0::4] + collector[1::4]),
            "gate_max_v": max(np.max(np.abs(v)) for v in gate)}


# power is averaged over the last nanosecond of each run
POWER_WINDOW = (1.0e-9, 2.0e-9)


def power(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd) or vdd <= 0:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    result = {}
    for band in ("low", "high"):
        table = measure.window(measure.read_table(folder / f"power_{band}.data", ["supply"]), *POWER_WINDOW)
        current = -np.trapz(table["supply"], table["time"]) / (table["time"][-1] - table["time"][0])
        if current <= 0:
            raise measure.MeasureError(f"the {band} band draws no supply current")
        result[f"pdc_{band}_mw"] = 1e3 * vdd * current
    result["pdc_mw"] = max(result.values())
    return result


# thermal noise density 4kT of the tank and the 1 ps hold time of the start-up current
BOLTZMANN = 1.380649e-23


def tank(folder):
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    result = {}
    for band in ("low", "high"):
        table = measure.read_table(folder / f"tank_{band}.data", ["z"])
        frequency, impedance = table["time"], table["z"]
        centre, peak = measure.resonance(frequency, impedance)
        quality = measure.quality(frequency, impedance)
        noise = measure.read_table(folder / f"noise_{band}.data", ["onoise"])
        density = float(np.interp(centre, noise["time"], noise["onoise"]))
        result |= {f"{band}_f0_ghz": centre / 1e9, f"{band}_rp_ohm": peak / 2, f"{band}_q": quality,
                   f"{band}_l_ph": 1e12 * peak / (quality * 2 * np.pi * centre) / 2,
                   f"{band}_kick_ua": 1e6 * density / peak * np.sqrt(1 / (2 * 1e-12)),
                   f"{band}_thermal_ua": 1e6 * np.sqrt(4 * BOLTZMANN * temperature / peak / (2 * 1e-12))}
    return result


# refstart: vcc settles at 100 ns and the current is read over 195 to 200 ns
def refstart(folder):
    ramp = measure.window(measure.read_table(folder / "refstart_ramp.data", ["supply"]), 195e-9, 200e-9)
    final = measure.window(measure.read_table(folder / "refstart_final.data", ["supply"]), 2e-9, 5e-9)
    late, settled = -float(np.mean(ramp["supply"])), -float(np.mean(final["supply"]))
    if settled <= 0:
        raise measure.MeasureError("the macro draws no current from its operating point")
    return {"start_pct": 100 * late / settled, "supply_ma": 1e3 * settled}


BENCHES = {"refstart": refstart, "osc": osc, "startup": startup, "vce": vce, "power": power, "tank": tank}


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
