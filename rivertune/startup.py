"""Start-up bench: the production trim on the corner's process, then the en step at the trimmed codes in each band.

With 'restart' the same run turns the core off and on twice after its first enable (the restart bench).
"""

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
SETTLE_DELAY = 5e-9

# an en step whose tank does not swing 10 ns after en ends there and reads 100%; ngspice halts on
# its first time point past the pause, so a run that ends later than this past it was not halted
HALT_SLACK = 10e-12
PAUSE = runner.Pause(EN_TIME + 10e-9, 1e-9)

# Restarts, in the same run as the first enable: en falls at 16.1 ns, once the first enable's final
# window has passed, rises again after 2 ns low, falls 8 ns later and rises after 20 ns low. Each
# restart is held from 5 ns after en for 3 ns, to the next fall or the end of the run, against the first
# enable's final window, since the same codes settle to the same swing.
RESTARTS = {"restart_short": (16.1e-9, 18.1e-9), "restart_long": (26.1e-9, 46.1e-9)}
RESTART_HOLD = 3e-9
RESTART_END = RESTARTS["restart_long"][1] + SETTLE_DELAY + RESTART_HOLD
RESTART_STOP = RESTART_END + 0.1005e-9


def unstarted(table, band, pause=PAUSE, final=FINAL, names=None):
    """Figures of an en step that halted because its tank had not started, or None for a whole run."""
    time = table["time"]
    if time[-1] >= final[1]:
        return None
    last = time >= time[-1] - pause.span
    swing = measure.tank_swing(table["tankp"][last], table["tankn"][last])
    if not pause.time <= time[-1] <= pause.time + HALT_SLACK or swing >= measure.OSCILLATION_V:
        raise measure.MeasureError(f"the {band} band's en step ends at {time[-1] * 1e9:.3f} ns with the tank "
                                   f"swinging {swing * 1e3:.1f} mV, short of its final window")
    print(f"# {band} band: the tank swings {swing * 1e3:.1f} mV {(time[-1] - EN_TIME) * 1e9:.1f} ns after en, "
          f"so the core has not started and the run ends there", flush=True)
    names = names or [f"settle_outp_{band}_pct", f"settle_tank_{band}_pct", f"settle_{band}_pct"]
    return {name: 100.0 for name in names}


def worse(table, start, stop, final):
    """(outp, tank) errors of every cycle centred from start to stop against the final window, in percent."""
    outp = measure.settle_pct(table["time"], table["outp"], start, stop, *final)
    tank = measure.settle_pct(table["time"], table["tankp"] - table["tankn"], start, stop, *final)
    return outp, tank


def band_settle(table, band):
    """Settling figures of one band's en step: the worse of outp and the differential tank, and the bias gates."""
    dead = unstarted(table, band)
    if dead is not None:
        return dead
    outp, tank = worse(table, EN_TIME + SETTLE_DELAY, FINAL[0], FINAL)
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


def restart_settle(table, band):
    """The worse of outp and the tank over each restart's hold, against the first enable's final window."""
    names = [f"{restart}_{band}_pct" for restart in RESTARTS]
    dead = unstarted(table, band, PAUSE, (FINAL[0], RESTART_END), names)
    if dead is not None:
        return dead
    result = {}
    for restart, (_, rise) in RESTARTS.items():
        start = rise + SETTLE_DELAY
        outp, tank = worse(table, start, start + RESTART_HOLD, FINAL)
        result[f"{restart}_{band}_pct"] = max(outp, tank)
    return result


def combine(results):
    """Worse band of each figure; settle_pct is the worst enable of either band, restarts included."""
    figures = {}
    for result in results.values():
        figures |= result
    figures["settle_pct"] = max(value for result in results.values() for name, value in result.items()
                                if name.startswith(("settle_", "restart_")) and name.endswith("_pct")
                                and not name.startswith(("settle_outp_", "settle_tank_")))
    again = [value for result in results.values() for name, value in result.items() if name.startswith("restart_")]
    if again:
        figures["restart_pct"] = max(again)
    for gate in GATES:
        times = [result[f"{gate}_settle_{band}_ns"] for band, result in results.items()
                 if f"{gate}_settle_{band}_ns" in result]
        if times:
            figures[f"{gate}_settle_ns"] = max(times)
    return figures


def band_steps(run, folder, name, restarts):
    """Trim one band, then its en step, with the restarts in the same run when asked; the band's figures."""
    band = tester.BANDS[name][0]
    choices, _ = tester.trim_bands(run, folder, names=(name,))
    # the trim's weakest bank over both bank[2] halves starts last
    choice = choices[name]
    params = {"band": band, "bank": choice.weakest_bank, "biascode": choice.code, "vt": VTUNE,
              "enstart": 0, "ten": f"{EN_TIME:g}", "tune_ohm": "10k"}
    stop = STOP
    if restarts:
        (short_off, short_on), (long_off, long_on) = RESTARTS.values()
        times = {"toff": short_off, "ton": short_on, "toff2": long_off, "ton2": long_on}
        params |= {key: f"{value:g}" for key, value in times.items()}
        stop = RESTART_STOP
    print(f"# {name} en step: bias code {choice.code}, bank {choice.weakest_bank}, Vtune {VTUNE:g} V"
          + (", restarts after 2 and 20 ns of en low" if restarts else ""), flush=True)
    _, table = run.run(params, stop, FINAL[1], waves=WAVES, keep=True, pause=PAUSE)
    result = band_settle(table, name)
    print(f"# {name}: outp {result[f'settle_outp_{name}_pct']:.2f}%, tank {result[f'settle_tank_{name}_pct']:.2f}%",
          flush=True)
    if restarts:
        again = restart_settle(table, name)
        print(f"# {name} restarts: " + ", ".join(f"{key} {value:.2f}%" for key, value in again.items()), flush=True)
        result |= again
    return result


def figures(restarts=True):
    where = runner.environment()
    runners = runner.band_runners(where, tester.BANDS)

    # both bands at once, each in its own folder
    results = runner.side_by_side({name: lambda name=name, run=run: band_steps(run, run.folder, name, restarts)
                                   for name, run in runners.items()})
    print(f"# {sum(run.count for run in runners.values())} transients, "
          f"{sum(run.simulated for run in runners.values()):.1f} ns simulated", flush=True)
    return combine(results)


def main(args=()):
    failures = (runner.SimulationError, measure.MeasureError, trim.TrimError, OSError)
    if not args:
        return runner.command("startup", lambda: figures(restarts=False), failures)
    if list(args) == ["restart"]:
        return runner.command("startup restart", figures, failures)
    print(f"error: startup takes no argument or 'restart', not {' '.join(args)}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
