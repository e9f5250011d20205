"""Tuning bench: the production trim, then coverage, overlap and edge power of both bands at one corner."""

import math
import sys

from rivertune import measure, runner, trim

BANDS = {"low": (0, (24.25e9, 27.5e9)), "high": (1, (37.0e9, 40.0e9))}
VTUNE = (0.2, 0.9)
CODES = range(8)
BIAS_CODES = range(8)
TRIM_VTUNE = 0.55
TRIM_BANKS = (0, 7)


def record(tone, band, bank, bias, vtune):
    """Trim record of one run, with no frequency when the tank did not swing."""
    frequency = None if tone.frequency is None else tone.frequency / 1e9
    return trim.Record(None, band, bank, bias, float(vtune), frequency, tone.amplitude, tone.swing)


def lowest_passing(codes, passes):
    """Lowest code for which passes(code) holds, by bisection over codes in rising order, or None.

    passes must be monotonic: once true, true for every higher code.
    """
    codes = list(codes)
    if not codes:
        raise measure.MeasureError("no bias code to search")
    low, high = 0, len(codes) - 1
    if not passes(codes[high]):
        return None
    while low < high:
        middle = (low + high) // 2
        if passes(codes[middle]):
            high = middle
        else:
            low = middle + 1
    return codes[low]


def trim_band(simulate, header, name, band, records):
    """Production trim of one band at 1.2 V and 27 C on the corner's process, adding the records it ran.

    Both bank ends are run at every bias code that the search tries, because the weaker end can change
    with the code. The search follows the power rule alone, which holds from some code upward, and the
    trim then applies both of its rules to what was run. It raises TrimError when no code meets them.
    """
    def meets(code):
        taken = [record(simulate(header=header, band=band, bank=bank, biascode=code, vt=TRIM_VTUNE),
                        band, bank, code, TRIM_VTUNE) for bank in TRIM_BANKS]
        records.extend(taken)
        try:
            trim.bias_code(taken, band, swing_limit_v=math.inf)
        except trim.TrimError:
            return False
        return True

    lowest_passing(BIAS_CODES, meets)
    choice = trim.bias_code(records, band)
    print(f"# {name} trim: bias code {choice.code}, bank {choice.weakest_bank} {choice.weakest_dbm:.2f} dBm "
          f"(target {choice.target_dbm + choice.allowance_db:g} dBm), bank {choice.strongest_bank} swing "
          f"{choice.strongest_swing_v:.3f} V (limit {choice.swing_limit_v:g} V)", flush=True)
    return choice


def trim_bands(run, folder):
    """The trim of both bands on the corner's process, its records written to trim_records.csv."""
    header = folder / "trim_header.spice"
    header.write_text(runner.trim_header(run.header.read_text()))
    records, choices = [], {}
    try:
        for name, (band, _) in BANDS.items():
            choices[name] = trim_band(run.tone, header, name, band, records)
    finally:
        if records:
            trim.write_records(folder / "trim_records.csv", records)
    return choices


class NoOscillation(Exception):
    """A run of the edge search whose tank did not swing."""


def describe(tone):
    if tone.frequency is None:
        return "no oscillation"
    return f"{tone.frequency / 1e9:.3f} GHz"


def band_figures(simulate, name, band, edges, bias):
    """Coverage, overlap, the smaller edge power and the smallest pair Vce of one band at the trimmed bias.

    A code whose tank does not swing at both Vtune ends covers nothing. Each edge is searched from the
    trim's channel lookup on this corner's own table, as the PLL would settle there.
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

        try:
            vtune, found = measure.secant_search(at, edge, VTUNE[0], VTUNE[1], guess, 0.001 * edge, 3)
        except NoOscillation as stop:
            vtune = stop.args[0]
        powers.append(measure.dbm(tones[vtune].amplitude))
        lowest_vce = min([lowest_vce] + [tone.vce for tone in tones.values()])
        print(f"# {name} edge {edge / 1e9:g} GHz: code {code}, Vtune {vtune:.3f} V, {describe(tones[vtune])}, "
              f"{powers[-1]:.2f} dBm, tank swing {tones[vtune].swing:.3f} V", flush=True)
    return {f"{name}_bottom_ghz": bottom / 1e9, f"{name}_top_ghz": top / 1e9, f"{name}_overlap_pct": overlap,
            f"{name}_pout_dbm": min(powers), f"{name}_bias_code": bias, f"{name}_pair_vce_min_v": lowest_vce}


def figures():
    where = runner.environment()
    run = runner.Runner(where["header"], where["netlist"], where["folder"])
    choices = trim_bands(run, where["folder"])
    result = {}
    for name, (band, edges) in BANDS.items():
        result |= band_figures(run.tone, name, band, edges, choices[name].code)
    result["pair_vce_min_v"] = min(result["low_pair_vce_min_v"], result["high_pair_vce_min_v"])
    return result


def main():
    return runner.command("tune", figures, (runner.SimulationError, measure.MeasureError, trim.TrimError, OSError))


if __name__ == "__main__":
    sys.exit(main())
