"""Tuning bench: first-cut trim, then coverage, overlap and edge power of both bands at one corner."""

import sys

from rivertune import measure, runner

BANDS = {"low": (0, (24.25e9, 27.5e9)), "high": (1, (37.0e9, 40.0e9))}
VTUNE = (0.2, 0.9)
CODES = range(8)
BIAS_CODES = range(8)
DEFAULT_BIAS = 4
TRIM_VTUNE = 0.55

# -10 dBm, with 3 dB for the drift from the trim's 1.2 V and 27 C to 1.08 V and -20 C
TRIM_TARGET_DBM = -7.0
# largest single-ended tank swing at the trimmed code, where the on device keeps 0.1 V of internal Vce
SWING_LIMIT = 0.33


def pick_banks(tones):
    """(weakest, strongest) bank code: the smallest output amplitude and the largest tank swing."""
    if not tones:
        raise measure.MeasureError("no bank code to pick from")
    weakest = min(tones, key=lambda code: tones[code].amplitude)
    strongest = max(tones, key=lambda code: tones[code].swing)
    return weakest, strongest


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


def trim_band(simulate, header, name, band):
    """Bias code of one band at the trim's supply and temperature on the corner's process."""
    ends = (CODES[0], CODES[-1])
    tones = {}

    # The weaker end can change with the bias code, because the lossier code nears its threshold
    # first, so both ends are run at every code that the search tries.
    def meets(code):
        tones[code] = {bank: simulate(header=header, band=band, bank=bank, biascode=code, vt=TRIM_VTUNE)
                       for bank in ends}
        return min(measure.dbm(tone.amplitude) for tone in tones[code].values()) >= TRIM_TARGET_DBM

    code = lowest_passing(BIAS_CODES, meets)
    if code is None:
        code = BIAS_CODES[-1]
        print(f"# {name} trim: no bias code gives {TRIM_TARGET_DBM:g} dBm at both bank ends; code {code} is used",
              flush=True)
    weakest, strongest = pick_banks(tones[code])
    power, swing = measure.dbm(tones[code][weakest].amplitude), tones[code][strongest].swing
    print(f"# {name} trim: bias code {code}, bank {weakest} {power:.2f} dBm, "
          f"bank {strongest} swing {swing:.3f} V (limit {SWING_LIMIT:g} V)", flush=True)
    if swing > SWING_LIMIT:
        print(f"# {name} trim: bank {strongest} swings past {SWING_LIMIT:g} V at bias code {code}", flush=True)
    return code


class NoOscillation(Exception):
    """A run of the edge search whose tank did not swing."""


def describe(tone):
    if tone.frequency is None:
        return "no oscillation"
    return f"{tone.frequency / 1e9:.3f} GHz"


def band_figures(simulate, name, band, edges, bias):
    """Coverage, overlap, the smaller edge power and the smallest pair Vce of one band.

    A code whose tank does not swing at both Vtune ends covers nothing.
    """
    table, lowest_vce = {}, float("inf")
    for code in CODES:
        ends = [simulate(band=band, bank=code, biascode=bias, vt=vtune) for vtune in VTUNE]
        live = all(tone.frequency is not None for tone in ends)
        table[code] = tuple(zip(VTUNE, (tone.frequency for tone in ends))) if live else None
        lowest_vce = min([lowest_vce] + [tone.vce for tone in ends])
        print(f"# {name} code {code}: {describe(ends[0])} to {describe(ends[1])}, outp "
              f"{measure.dbm(ends[0].amplitude):.2f} / {measure.dbm(ends[1].amplitude):.2f} dBm, tank swing "
              f"{ends[0].swing:.3f} / {ends[1].swing:.3f} V, pair Vce {min(t.vce for t in ends):.3f} V", flush=True)
    bottom, top, overlap = measure.coverage({code: None if ends is None else (ends[0][1], ends[1][1])
                                             for code, ends in table.items()})
    live = {code: ends for code, ends in table.items() if ends is not None}
    powers = []
    for edge in edges:
        try:
            code, guess = measure.edge_setting(live, edge)
        except measure.MeasureError:
            # the coverage rows already fail here, so the power is taken at the nearest end
            code, guess = min(((code, vtune) for code, ends in live.items() for vtune, _ in ends),
                              key=lambda pair: abs(dict(live[pair[0]])[pair[1]] - edge))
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
            vtune, found = stop.args[0], None
        powers.append(measure.dbm(tones[vtune].amplitude))
        lowest_vce = min([lowest_vce] + [tone.vce for tone in tones.values()])
        print(f"# {name} edge {edge / 1e9:g} GHz: code {code}, Vtune {vtune:.3f} V, {describe(tones[vtune])}, "
              f"{powers[-1]:.2f} dBm, tank swing {tones[vtune].swing:.3f} V", flush=True)
    return {f"{name}_bottom_ghz": bottom / 1e9, f"{name}_top_ghz": top / 1e9, f"{name}_overlap_pct": overlap,
            f"{name}_pout_dbm": min(powers), f"{name}_bias_code": bias, f"{name}_pair_vce_min_v": lowest_vce}


def main():
    try:
        where = runner.environment()
        run = runner.Runner(where["header"], where["netlist"], where["folder"])
        trim = where["folder"] / "trim_header.spice"
        trim.write_text(runner.trim_header(where["header"].read_text()))
        figures = {}
        for name, (band, edges) in BANDS.items():
            code = trim_band(run.tone, trim, name, band)
            figures |= band_figures(run.tone, name, band, edges, code)
        figures["pair_vce_min_v"] = min(figures["low_pair_vce_min_v"], figures["high_pair_vce_min_v"])
    except (runner.SimulationError, measure.MeasureError, OSError) as error:
        print(f"error: tune: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
