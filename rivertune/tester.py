"""Simulated tester: the production trim run on the whole macro at 1.2 V and 27 C on the corner's process."""

import math

from rivertune import measure, runner, trim

BANDS = {"low": (0, (24.25e9, 27.5e9)), "high": (1, (37.0e9, 40.0e9))}
BIAS_CODES = range(8)
TRIM_VTUNE = 0.55
# Likely weakest (for power) and strongest (for swing) bank of each bank[2] half. The tail is cut at banks
# 0 to 3 and the tank impedance falls with the bank code, so these are the candidates, but the trim reads
# the real ones from its records.
WEAK_BANKS = (3, 7)
STRONG_BANKS = (0, 4)
TRIM_BANKS = (0, 3, 4, 7)


def record(tone, band, bank, bias, vtune):
    """Trim record of one run, with no frequency when the tank did not swing."""
    frequency = None if tone.frequency is None else tone.frequency / 1e9
    return trim.Record(None, band, bank, bias, float(vtune), frequency, tone.amplitude, tone.swing)


def lowest_passing(codes, passes):
    """Lowest code for which passes(code) holds, by bisection over codes in rising order, or None.

    passes must be monotonic: once true, true for every higher code. The search bisects the codes and
    the case of none together, so the top code is not asked first, and eight codes take three asks
    unless the answer is one of the two lowest.
    """
    codes = list(codes)
    if not codes:
        raise measure.MeasureError("no bias code to search")
    low, high = 0, len(codes)
    while low < high:
        middle = (low + high) // 2
        if passes(codes[middle]):
            high = middle
        else:
            low = middle + 1
    return codes[low] if low < len(codes) else None


def highest_passing(codes, passes):
    """Highest code for which passes(code) holds, by bisection over codes in rising order, or None.

    passes must hold up to some code and fail above it. It is asked at most log2(len(codes) + 1) times,
    rounded up, because the code at the top is not asked first.
    """
    codes = list(codes)
    low, high = 0, len(codes)
    while low < high:
        middle = (low + high + 1) // 2
        if passes(codes[middle - 1]):
            low = middle
        else:
            high = middle - 1
    return codes[low - 1] if low else None


def run_banks(simulate, header, band, code, banks, records):
    """The band's records at one bias code, after running those of banks that it does not hold yet."""
    done = {entry.bank for entry in records if entry.band == band and entry.bias == code}
    for bank in banks:
        if bank not in done:
            tone = simulate(header=header, band=band, bank=bank, biascode=code, vt=TRIM_VTUNE)
            records.append(record(tone, band, bank, code, TRIM_VTUNE))
    return [entry for entry in records if entry.band == band and entry.bias == code]


def trim_band(simulate, header, name, band, records):
    """Production trim of one band at 1.2 V and 27 C on the corner's process, adding the records it ran.

    A bisection on the power rule alone runs the weakest candidate of each bank[2] half at every code it
    tries. The code it lands on is then run at the strongest candidates too and both rules are applied to
    all four banks, moving up a code at a time until one meets them. It raises TrimError when none does.
    """
    before = len(records)

    def powered(code):
        try:
            trim.bias_code(run_banks(simulate, header, band, code, WEAK_BANKS, records), band,
                           swing_limit_v=math.inf)
        except trim.TrimError:
            return False
        return True

    landing = lowest_passing(BIAS_CODES, powered)
    if landing is not None:
        for code in BIAS_CODES[BIAS_CODES.index(landing):]:
            try:
                trim.bias_code(run_banks(simulate, header, band, code, TRIM_BANKS, records), band)
                break
            except trim.TrimError:
                continue
    choice = trim.bias_code(records, band)
    print(f"# {name} trim: bias code {choice.code} after {len(records) - before} runs, bank {choice.weakest_bank} "
          f"{choice.weakest_dbm:.2f} dBm (target {choice.target_dbm + choice.allowance_db:g} dBm), bank "
          f"{choice.strongest_bank} swing {choice.strongest_swing_v:.3f} V (limit {choice.swing_limit_v:g} V); "
          f"{'; '.join(trim.halves_lines(choice))}", flush=True)
    return choice


def search_window(simulate, header, name, band, choice, records):
    """Runs the strongest candidates above the trimmed code up to the highest code that keeps the swing limit.

    The records it adds let trim.trim_window count the band's window.
    """
    before = len(records)

    def keeps(code):
        at_code = run_banks(simulate, header, band, code, STRONG_BANKS, records)
        return max(record.swing_v for record in at_code) <= choice.swing_limit_v

    top = highest_passing(BIAS_CODES[BIAS_CODES.index(choice.code) + 1:], keeps)
    top = choice.code if top is None else top
    print(f"# {name} trim window search: swing kept up to bias code {top} after {len(records) - before} runs",
          flush=True)
    return top


def write_header(run, folder):
    """The corner's header moved to the trim's supply and temperature, written into the run folder."""
    header = folder / "trim_header.spice"
    header.write_text(runner.trim_header(run.header.read_text()))
    return header


def trim_bands(run, folder, names=tuple(BANDS), window=False):
    """(choices, records) of the trim of the named bands, its records also written to trim_records.csv.

    With window, each band's trim is followed by the search for the top of its trim window.
    """
    header = write_header(run, folder)
    records, choices = [], {}
    try:
        for name in names:
            choices[name] = trim_band(run.tone, header, name, BANDS[name][0], records)
            if window:
                search_window(run.tone, header, name, BANDS[name][0], choices[name], records)
    finally:
        if records:
            trim.write_records(folder / "trim_records.csv", records)
    return choices, records
