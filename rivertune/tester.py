"""Simulated tester: the production trim run on the whole macro at 1.2 V and 27 C on the corner's process."""

import math

from rivertune import measure, runner, trim

BANDS = {"low": (0, (24.25e9, 27.5e9)), "high": (1, (37.0e9, 40.0e9))}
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


def write_header(run, folder):
    """The corner's header moved to the trim's supply and temperature, written into the run folder."""
    header = folder / "trim_header.spice"
    header.write_text(runner.trim_header(run.header.read_text()))
    return header


def trim_bands(run, folder, names=tuple(BANDS)):
    """(choices, records) of the trim of the named bands, its records also written to trim_records.csv."""
    header = write_header(run, folder)
    records, choices = [], {}
    try:
        for name in names:
            choices[name] = trim_band(run.tone, header, name, BANDS[name][0], records)
    finally:
        if records:
            trim.write_records(folder / "trim_records.csv", records)
    return choices, records
