"""Start-up bench: the production trim on the corner's process, then the en step at the trimmed codes in each band."""

import sys

from rivertune import measure, runner, tester, trim

# en rises at 0.1 ns; every cycle from 5 ns after en to 15 ns is held against 15 to 16 ns
# The HBTs' thermal time constant is about 5 ns, so the final window was once 30 to 31 ns. In the en
# steps at every corner at commit 82aad20 the mean amplitude over 15 to 16 ns stood within 0.28% of
# that over 30 to 31 ns (worst: the high band's tank at slow_hot), and the settling figures moved by
# 0.12 points at most, so the runs stop at 16 ns.
EN_TIME = 0.1e-9
STOP = 16.2005e-9
FINAL = (15e-9, 16e-9)
WAVES = ["outp", "tankp", "tankn", "tgate", "vbuf"]
GATES = {"tgate": 0.02, "vbuf": 0.02}
GATE_AVERAGE = 0.1e-9
VTUNE = 0.55

# an en step whose tank does not swing 10 ns after en ends there and reads 100%
PAUSE = runner.Pause(EN_TIME + 10e-9, 1e-9)


def unstarted(table, band):
    """Figures of an en step that halted because its tank had not started, or None for a whole run."""
    time = table["time"]
    if time[-1] >= FINAL[1]:
        return None
    last = time >= time[-1] - PAUSE.span
    swing = measure.tank_swing(table["tankp"][last], table["tankn"][last])
    if time[-1] < PAUSE.time or swing >= measure.OSCILLATION_V:
        raise measure.MeasureError(f"the {band} band's en step ends at {time[-1] * 1e9:.3f} ns with the tank "
                                   f"swinging {swing * 1e3:.1f} mV, short of its final window")
    print(f"# {band} band: the tank swings {swing * 1e3:.1f} mV {(time[-1] - EN_TIME) * 1e9:.1f} ns after en, "
          f"so the core has not started and the run ends there", flush=True)
    return {f"settle_outp_{band}_pct": 100.0, f"settle_tank_{band}_pct": 100.0, f"settle_{band}_pct": 100.0}


def band_settle(table, band):
    """Settling figures of one band's en step: the worse of outp and the differential tank, and the bias gates."""
    dead = unstarted(table, band)
    if dead is not None:
        return dead
    start = EN_TIME + 5e-9
    outp = measure.settle_pct(table["time"], table["outp"], start, FINAL[0], *FINAL)
    tank = measure.settle_pct(table["time"], table["tankp"] - table["tankn"], start, FINAL[0], *FINAL)
    result = {f"settle_outp_{band}_pct": outp, f"settle_tank_{band}_pct": tank, f"settle_{band}_pct": max(outp, tank)}
    for gate, tolerance in GATES.items():
        try:
            settle, overshoot = measure.settle_time(table["time"], table[gate], EN_TIME, *FINAL, tolerance, GATE_AVERAGE)
        except measure.MeasureError as error:
            # With the core still dead at the end of the run the bias has not come up either, and
            # the startup row already fails at 100%.
            if max(outp, tank) < 100:
                raise
            print(f"# {band} band: no oscillation, and {gate} has no settling time: {error}", flush=True)
            continue
        result[f"{gate}_settle_{band}_ns"] = 1e9 * settle
        result[f"{gate}_overshoot_{band}_pct"] = overshoot
    return result


def combine(results):
    """Worse band of each figure."""
    figures = {}
    for result in results.values():
        figures |= result
    figures["settle_pct"] = max(result[f"settle_{band}_pct"] for band, result in results.items())
    for gate in GATES:
        times = [result[f"{gate}_settle_{band}_ns"] for band, result in results.items()
                 if f"{gate}_settle_{band}_ns" in result]
        if times:
            figures[f"{gate}_settle_ns"] = max(times)
    return figures


def figures():
    where = runner.environment()
    run = runner.Runner(where["header"], where["netlist"], where["folder"])
    choices, _ = tester.trim_bands(run, where["folder"])
    results = {}
    for name, (band, _) in tester.BANDS.items():
        # the trim's weakest bank over both bank[2] halves starts last
        choice = choices[name]
        params = {"band": band, "bank": choice.weakest_bank, "biascode": choice.code, "vt": VTUNE,
                  "enstart": 0, "ten": f"{EN_TIME:g}", "tune_ohm": "10k"}
        print(f"# {name} en step: bias code {choice.code}, bank {choice.weakest_bank}, Vtune {VTUNE:g} V", flush=True)
        _, table = run.run(params, STOP, FINAL[1], waves=WAVES, keep=True, pause=PAUSE)
        results[name] = band_settle(table, name)
        print(f"# {name}: outp {results[name][f'settle_outp_{name}_pct']:.2f}%, tank "
              f"{results[name][f'settle_tank_{name}_pct']:.2f}%", flush=True)
    return combine(results)


def main():
    return runner.command("startup", figures, (runner.SimulationError, measure.MeasureError, trim.TrimError, OSError))


if __name__ == "__main__":
    sys.exit(main())
