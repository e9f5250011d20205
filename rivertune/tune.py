"""Tuning bench: the production trim, then coverage, overlap and edge power of both bands at one corner."""

import os
import sys

from rivertune import measure, runner, tester, trim
from rivertune.tester import BANDS, record

VTUNE = (0.2, 0.9)
CODES = range(8)

# trim window aimed at, in bias codes; the trimwindow bench prints it, and no row holds it
WINDOW_AIM = 3


class NoOscillation(Exception):
    """A run of the edge search whose tank did not swing."""


def describe(tone):
    if tone.frequency is None:
        return "no oscillation"
    return f"{tone.frequency / 1e9:.3f} GHz"


def band_figures(simulate, name, band, edges, bias):
    """Coverage, overlap, the smaller edge power and the smallest pair Vce of one band at the trimmed bias.

    A code whose tank does not swing at both Vtune ends covers nothing. Each edge is searched from the
    trim's channel lookup on this corner's own table, as the PLL would settle there, and the search's
    bracket moves the way that code's own two ends tune. With no edges the search is left out and so is
    the edge power.
    """
    records, ranges, lowest_vce = [], {}, float("inf")
    for code in CODES:
        ends = [simulate(band=band, bank=code, biascode=bias, vt=vtune) for vtune in VTUNE]
        records += [record(tone, band, code, bias, vtune) for tone, vtune in zip(ends, VTUNE)]
        live = all(tone.frequency is not None for tone in ends)
        ranges[code] = (ends[0].frequency, ends[1].frequency) if live else None
        lowest_vce = min([lowest_vce] + [tone.vce for tone in ends])
        print(f"# {name} code {code}: {describe(ends[0])} to {describe(ends[1])}, outp "
              f"{measure.dbm(ends[0].amplitude):.2f} / {measure.dbm(ends[1].amplitude):.2f} dBm, tank swing "
              f"{ends[0].swing:.3f} / {ends[1].swing:.3f} V, pair Vce {min(t.vce for t in ends):.3f} V", flush=True)
    trim.check_records(records, f"{name} band table")
    bottom, top, overlap = measure.coverage(ranges)
    ends = [(code, vtune, frequency) for code, pair in ranges.items() if pair is not None
            for vtune, frequency in zip(VTUNE, pair)]
    powers = []
    for edge in edges:
        try:
            code, guess = trim.channel(records, band, bias, edge / 1e9)
        except trim.TrimError:
            # the coverage rows already fail here, so the power is taken at the nearest end
            code, guess, _ = min(ends, key=lambda end: abs(end[2] - edge))
            print(f"# {name} edge {edge / 1e9:g} GHz is not reached; its power is taken at the nearest end", flush=True)
        tones = {}

        def at(vtune, code=code):
            tones[vtune] = simulate(band=band, bank=code, biascode=bias, vt=f"{vtune:.4f}")
            if tones[vtune].frequency is None:
                raise NoOscillation(vtune)
            return tones[vtune].frequency

        slope = measure.tuning_slope(*ranges[code])
        try:
            vtune, found = measure.secant_search(at, edge, VTUNE[0], VTUNE[1], guess, 0.001 * edge, 3, slope)
        except NoOscillation as stop:
            vtune = stop.args[0]
        powers.append(measure.dbm(tones[vtune].amplitude))
        lowest_vce = min([lowest_vce] + [tone.vce for tone in tones.values()])
        print(f"# {name} edge {edge / 1e9:g} GHz: code {code}, Vtune {vtune:.3f} V, {describe(tones[vtune])}, "
              f"{powers[-1]:.2f} dBm, tank swing {tones[vtune].swing:.3f} V", flush=True)
    result = {f"{name}_bottom_ghz": bottom / 1e9, f"{name}_top_ghz": top / 1e9, f"{name}_overlap_pct": overlap}
    if powers:
        result[f"{name}_pout_dbm"] = min(powers)
    return result | {f"{name}_bias_code": bias, f"{name}_pair_vce_min_v": lowest_vce}


def window_figures(records, names=tuple(BANDS)):
    """Each band's trim window, the number of bias codes from the trimmed code up that meet both trim rules."""
    result = {}
    for name in names:
        window = trim.trim_window(records, BANDS[name][0])
        print(f"# {name} trim window: bias codes {window[0]} to {window[-1]}, {len(window)} codes "
              f"(aim {WINDOW_AIM})", flush=True)
        result[f"{name}_trim_window"] = len(window)
    return result


def is_sample(environ=os.environ):
    """True in a mismatch sample, which signoff runs with a seed. Only the overlap rows are held over
    mismatch, so a sample skips the edge search."""
    return bool(environ.get("SIGNOFF_SEED", "").strip())


def band_job(run, name, sample):
    """One band's trim, then its table, coverage and, unless in a sample, its edges."""
    band, edges = BANDS[name]
    choices, _ = tester.trim_bands(run, run.folder, names=(name,))
    return band_figures(run.tone, name, band, () if sample else edges, choices[name].code)


def figures():
    where = runner.environment()
    sample = is_sample()
    if sample:
        print("# mismatch sample: no edge search, so no edge power", flush=True)
    # both bands at once, each in its own folder
    runners = runner.band_runners(where, BANDS)
    results = runner.side_by_side({name: lambda name=name, run=run: band_job(run, name, sample)
                                   for name, run in runners.items()})
    result = {}
    for name in BANDS:
        result |= results[name]
    result["pair_vce_min_v"] = min(result["low_pair_vce_min_v"], result["high_pair_vce_min_v"])
    print(f"# {sum(run.count for run in runners.values())} transients, "
          f"{sum(run.simulated for run in runners.values()):.1f} ns simulated", flush=True)
    return result


def window_bench():
    """Each band's trim and the search for the top of its trim window, and nothing else."""
    where = runner.environment()
    runners = runner.band_runners(where, BANDS)
    results = runner.side_by_side({
        name: lambda name=name, run=run: window_figures(
            tester.trim_bands(run, run.folder, names=(name,), window=True)[1], (name,))
        for name, run in runners.items()})
    print(f"# {sum(run.count for run in runners.values())} transients, "
          f"{sum(run.simulated for run in runners.values()):.1f} ns simulated", flush=True)
    return results["low"] | results["high"]


def coverage_figures(name):
    """One band's trim and coverage alone: no trim window, no edge search and so no edge power."""
    where = runner.environment()
    run = runner.Runner(where["header"], where["netlist"], where["folder"])
    choices, _ = tester.trim_bands(run, where["folder"], names=(name,))
    band, _ = BANDS[name]
    result = band_figures(run.tone, name, band, (), choices[name].code)
    print(f"# {run.count} transients, {run.simulated:.1f} ns simulated", flush=True)
    return result


def main(args=()):
    failures = (runner.SimulationError, measure.MeasureError, trim.TrimError, OSError)
    if not args:
        return runner.command("tune", figures, failures)
    if len(args) == 1 and args[0] in BANDS:
        return runner.command(f"tune {args[0]}", lambda: coverage_figures(args[0]), failures)
    if list(args) == ["window"]:
        return runner.command("tune window", window_bench, failures)
    print(f"error: tune takes no argument, one band ({', '.join(BANDS)}) or 'window', not {' '.join(args)}",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
