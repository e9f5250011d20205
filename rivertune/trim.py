"""Production trim: the bias code of each band and the bank code and Vtune for a channel, from measured records."""

import csv
import math
import sys
from dataclasses import dataclass, field

import numpy as np

FIELDS = ("band", "bank", "bias", "vtune", "frequency_ghz", "outp_v", "swing_v")
REQUIRED = FIELDS[:-1]
BANDS = {0: (24.25, 27.5), 1: (37.0, 40.0)}
CODES = range(8)

# the specification's output power limit
TARGET_DBM = -10.0
# Drift of the weakest bank's output from 1.2 V and 27 C to the worst of 1.08 V at 85 C and at -20 C,
# by band. Near its threshold the core's output falls far faster than the tail current, so these come
# from sweeps of the tail over every process (doc/trim.rst), not from the output's slope.
ALLOWANCE_DB = {0: 4.0, 1: 6.0}
# Largest single-ended tank swing at the strongest bank, where the pair keeps 0.3 V of Vce. The PTAT tail
# swings the low band's tank about 13% harder at 85 C, and its pair reaches 0.3 V at about 0.31 V there.
SWING_LIMIT_V = {0: 0.27, 1: 0.33}

PLAUSIBLE_GHZ = (5.0, 100.0)
LOAD_OHM = 50.0

# 0.1 V works out at -9.999999999999998 dBm, so a record exactly at the limit is compared with this to spare
SLACK_DB = 1e-9


class TrimError(ValueError):
    """Records that can't be trimmed, or a trim that no code meets."""


@dataclass(frozen=True)
class Record:
    line: int | None = field(compare=False)
    band: int
    bank: int
    bias: int
    vtune: float
    frequency_ghz: float | None
    outp_v: float
    swing_v: float | None = None


@dataclass(frozen=True)
class Half:
    weakest_bank: int
    weakest_dbm: float
    strongest_bank: int | None
    strongest_swing_v: float | None


@dataclass(frozen=True)
class BiasChoice:
    band: int
    code: int
    weakest_bank: int
    weakest_dbm: float
    strongest_bank: int | None
    strongest_swing_v: float | None
    swing_measured: bool
    target_dbm: float
    allowance_db: float
    swing_limit_v: float
    # keyed by bank[2]: 0 for banks 0 to 3, 1 for banks 4 to 7
    halves: dict = field(default_factory=dict, compare=False)


@dataclass(frozen=True)
class Segment:
    """A stretch of one bank's tuning curve, with its frequencies at its lowest and highest Vtune."""
    vtune_low: float
    vtune_high: float
    at_low_ghz: float
    at_high_ghz: float

    @property
    def slope(self):
        return 1 if self.at_high_ghz > self.at_low_ghz else -1

    @property
    def bottom_ghz(self):
        return min(self.at_low_ghz, self.at_high_ghz)

    @property
    def top_ghz(self):
        return max(self.at_low_ghz, self.at_high_ghz)


@dataclass(frozen=True)
class BandTrim:
    band: int
    bias: BiasChoice
    ranges: dict


def dbm(amplitude):
    """Power of a peak amplitude into 50 ohm in dBm, -inf for no output."""
    if amplitude <= 0:
        return -math.inf
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)


# reading

def read_records(path):
    try:
        # utf-8-sig drops the byte-order mark that spreadsheet tools put before the first line
        with open(path, newline="", encoding="utf-8-sig") as handle:
            text = handle.read()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TrimError(f"{path} is not a text file") from None
    return parse_records(text, str(path))


def parse_records(text, source="records"):
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TrimError(f"{source} holds no records")

    header_line, header_text = lines[0]
    header = [name.strip() for name in next(csv.reader([header_text]))]
    for name in header:
        if header.count(name) > 1:
            raise TrimError(f"{source} line {header_line}: column {name} appears twice")
    missing = [name for name in REQUIRED if name not in header]
    if missing:
        raise TrimError(f"{source} line {header_line}: missing column {', '.join(missing)}")
    if len(lines) == 1:
        raise TrimError(f"{source} has a header but no records")

    records = []
    for number, line in lines[1:]:
        values = [value.strip() for value in next(csv.reader([line]))]
        where = f"{source} line {number}"
        if len(values) != len(header):
            raise TrimError(f"{where}: {len(values)} fields under a header of {len(header)}")
        row = dict(zip(header, values))
        swing = _number(row, "swing_v", where) if "swing_v" in row else None
        records.append(Record(line=number,
                              band=_code(row, "band", where, (0, 1)),
                              bank=_code(row, "bank", where, CODES),
                              bias=_code(row, "bias", where, CODES),
                              vtune=_number(row, "vtune", where),
                              frequency_ghz=_number(row, "frequency_ghz", where, empty=True),
                              outp_v=_number(row, "outp_v", where),
                              swing_v=swing))
    check_records(records, source)
    return records


def _number(row, name, where, empty=False):
    text = row[name]
    if not text:
        if empty:
            return None
        if name == "swing_v":
            raise TrimError(f"{where}: swing_v is empty (leave the column out when the tank is not probed)")
        raise TrimError(f"{where}: {name} is empty")
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{where}: {name} {text!r} is not a number") from None
    # float() takes 'nan' and 'inf' as numbers
    if not math.isfinite(value):
        raise TrimError(f"{where}: {name} {text!r} is not a finite number")
    return value


def _code(row, name, where, allowed):
    value = _number(row, name, where)
    if value != int(value) or int(value) not in allowed:
        raise TrimError(f"{where}: {name} {row[name]} is not {_allowed(name)}")
    return int(value)


def _allowed(name):
    return "0 or 1" if name == "band" else "an integer from 0 to 7"


def _name(record, index=None):
    if record.line is not None:
        return f"line {record.line}"
    return f"record {index + 1}" if index is not None else f"the record at {record.vtune:g} V"


def check_records(records, source="records"):
    """The checks of parse_records that look at values, for records that were never in a file."""
    low, high = PLAUSIBLE_GHZ
    for index, record in enumerate(records):
        where = f"{source} {_name(record, index)}"
        if record.band not in (0, 1):
            raise TrimError(f"{where}: band {record.band} is not {_allowed('band')}")
        for name in ("bank", "bias"):
            if getattr(record, name) not in CODES:
                raise TrimError(f"{where}: {name} {getattr(record, name)} is not {_allowed(name)}")
        for name in ("vtune", "frequency_ghz", "outp_v", "swing_v"):
            value = getattr(record, name)
            if value is not None and not math.isfinite(value):
                raise TrimError(f"{where}: {name} {value} is not a finite number")
        frequency = record.frequency_ghz
        if frequency is not None and frequency >= 1000:
            raise TrimError(f"{where}: frequency_ghz {frequency:g} looks like MHz (or Hz), not GHz")
        if frequency is not None and not low <= frequency <= high:
            raise TrimError(f"{where}: frequency_ghz {frequency:g} is outside the plausible {low:g} to {high:g} GHz")
        if record.outp_v < 0:
            raise TrimError(f"{where}: outp_v {record.outp_v:g} is negative")
        if record.swing_v is not None and record.swing_v < 0:
            raise TrimError(f"{where}: swing_v {record.swing_v:g} is negative")

    seen = {}
    for index, record in enumerate(records):
        key = (record.band, record.bank, record.bias, record.vtune)
        if key in seen:
            raise TrimError(f"{source}: {_name(record, index)} duplicates {_name(records[seen[key]], seen[key])} "
                            f"(band {record.band}, bank {record.bank}, bias {record.bias}, vtune {record.vtune:g} V)")
        seen[key] = index

    groups = {}
    for index, record in enumerate(records):
        if record.frequency_ghz is not None:
            groups.setdefault((record.band, record.bias, record.vtune), []).append((record.bank, index, record))
    for (band, bias, vtune), group in groups.items():
        group.sort()
        for (_, first, lower), (_, second, higher) in zip(group[:-1], group[1:]):
            if higher.frequency_ghz >= lower.frequency_ghz:
                raise TrimError(f"{source}: frequency must fall as the bank code rises, but {_name(higher, second)} "
                                f"(bank {higher.bank}, {higher.frequency_ghz:g} GHz) is not below {_name(lower, first)} "
                                f"(bank {lower.bank}, {lower.frequency_ghz:g} GHz) at band {band}, bias {bias}, "
                                f"vtune {vtune:g} V")


def write_records(path, records):
    swings = {record.swing_v is None for record in records}
    if len(swings) > 1:
        raise TrimError(f"cannot write {path}: swing_v is given for some records and not for others")
    columns = FIELDS if swings != {True} else REQUIRED
    lines = [",".join(columns)]
    for record in records:
        values = []
        for name in columns:
            value = getattr(record, name)
            if value is None:
                values.append("")
            elif name in ("band", "bank", "bias"):
                values.append(str(int(value)))
            else:
                # float() first, because repr of a numpy float is not a number
                values.append(repr(float(value)))
        lines.append(",".join(values))
    try:
        with open(path, "w", newline="") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        raise TrimError(f"cannot write {path}: {error.strerror}") from None


# bias code

def half(bank):
    """bank[2] of a bank code, which sets the tail mirror's reference."""
    return bank >> 2 & 1


def _weakest(records):
    return min(records, key=lambda record: (record.outp_v, record.bank))


def _strongest(records):
    """Probed record with the largest swing, or None when no record carries a swing."""
    probed = [record for record in records if record.swing_v is not None]
    if not probed:
        return None
    return max(probed, key=lambda record: (record.swing_v, -record.bank))


def _halves(records):
    result = {}
    for bit in (0, 1):
        own = [record for record in records if half(record.bank) == bit]
        if not own:
            continue
        weakest, strongest = _weakest(own), _strongest(own)
        result[bit] = Half(weakest.bank, dbm(weakest.outp_v), None if strongest is None else strongest.bank,
                           None if strongest is None else strongest.swing_v)
    return result


def bias_code(records, band, target_dbm=TARGET_DBM, allowance_db=None, swing_limit_v=None):
    """Lowest bias code whose weakest bank meets the power target and whose strongest bank keeps the swing limit.

    allowance_db and swing_limit_v default to the band's own ALLOWANCE_DB and SWING_LIMIT_V.
    """
    if allowance_db is None:
        allowance_db = ALLOWANCE_DB[band]
    if swing_limit_v is None:
        swing_limit_v = SWING_LIMIT_V[band]
    chosen = [record for record in records if record.band == band]
    if not chosen:
        raise TrimError(f"band {band} has no records")
    floor = target_dbm + allowance_db
    short_power, over_swing = [], []
    for code in sorted({record.bias for record in chosen}):
        at_code = [record for record in chosen if record.bias == code]

        weakest = _weakest(at_code)
        power = dbm(weakest.outp_v)
        if power < floor - SLACK_DB:
            short_power.append(f"bias {code} (bank {weakest.bank}, {_power_text(power)})")
            continue

        strongest = _strongest(at_code)
        if strongest is None:
            return BiasChoice(band, code, weakest.bank, power, None, None, False,
                              target_dbm, allowance_db, swing_limit_v, _halves(at_code))
        if strongest.swing_v > swing_limit_v:
            over_swing.append(f"bias {code} (bank {strongest.bank}, {strongest.swing_v:.3f} V)")
            continue
        return BiasChoice(band, code, weakest.bank, power, strongest.bank, strongest.swing_v, True,
                          target_dbm, allowance_db, swing_limit_v, _halves(at_code))

    message = (f"band {band}: no bias code gives {floor:.2f} dBm at its weakest bank with at most "
               f"{swing_limit_v:g} V of swing at its strongest.")
    if short_power:
        message += f" Short of power: {', '.join(short_power)}."
    if over_swing:
        message += f" Over the swing limit: {', '.join(over_swing)}."
    raise TrimError(message)


def halves_lines(choice):
    """Weakest and strongest bank of each bank[2] half at the chosen code, a line for each half."""
    lines = []
    for bit, figures in sorted(choice.halves.items()):
        line = (f"banks {4 * bit} to {4 * bit + 3}: weakest bank {figures.weakest_bank} at "
                f"{_power_text(figures.weakest_dbm)}")
        if figures.strongest_bank is not None:
            line += f", strongest bank {figures.strongest_bank} at {figures.strongest_swing_v:.3f} V"
        lines.append(line)
    return lines


# trim window

def trim_window(records, band, target_dbm=TARGET_DBM, allowance_db=None, swing_limit_v=None):
    """Bias codes from the chosen code upward that meet both rules, as a range whose length is the window.

    Power and swing both rise with the code, so a code with no records counts when a higher code that was
    run meets both rules. The window ends below the first code that was run and fails.
    """
    choice = bias_code(records, band, target_dbm, allowance_db, swing_limit_v)
    if not choice.swing_measured:
        raise TrimError(f"band {band}: the records carry no tank swing, so the trim window is not known")
    floor = choice.target_dbm + choice.allowance_db
    top = choice.code
    for code in CODES:
        at_code = [record for record in records if record.band == band and record.bias == code]
        if code <= choice.code or not at_code:
            continue
        strongest = _strongest(at_code)
        if strongest is None:
            raise TrimError(f"band {band}, bias {code}: no record carries a tank swing, so the trim window "
                            f"is not known")
        if dbm(_weakest(at_code).outp_v) < floor - SLACK_DB or strongest.swing_v > choice.swing_limit_v:
            break
        top = code
    return range(choice.code, top + 1)


def _power_text(power):
    return "no output" if power == -math.inf else f"{power:.2f} dBm"


# channel lookup

def bank_ranges(records, band, bias):
    """Tuning segments of each bank code at one band and bias, split wherever a record gives no frequency.

    Each segment may rise or fall with Vtune, as its own ends show, but every segment of the band and bias
    must go the same way.
    """
    banks = {}
    for record in records:
        if record.band == band and record.bias == bias:
            banks.setdefault(record.bank, []).append(record)
    ranges, first = {}, None
    for bank, group in sorted(banks.items()):
        group.sort(key=lambda record: record.vtune)
        runs, run = [], []
        for record in group + [None]:
            if record is not None and record.frequency_ghz is not None:
                run.append(record)
                continue
            if len(run) >= 2:
                runs.append(run)
            run = []
        ranges[bank] = [_segment(run) for run in runs]

        # one slope for the whole table, taken from its first segment
        for run, segment in zip(runs, ranges[bank]):
            if first is None:
                first = (run, segment)
            elif segment.slope != first[1].slope:
                raise TrimError(f"band {band}, bias {bias}: frequency {_way(first[1])} with Vtune at bank "
                                f"{first[0][0].bank}, {_span(first[0])}, but {_way(segment)} at bank {bank}, "
                                f"{_span(run)}, and every bank of a band must tune the same way")
    return ranges


def _segment(run):
    """The segment of a run of live records in rising Vtune, which must follow the slope of its own ends."""
    first, last = run[0], run[-1]
    if last.frequency_ghz == first.frequency_ghz:
        raise TrimError(f"bank {first.bank} at bias {first.bias}: the frequency is the same at both ends of its "
                        f"range, {_span(run)}, so the bank does not tune")
    segment = Segment(first.vtune, last.vtune, first.frequency_ghz, last.frequency_ghz)
    for lower, higher in zip(run[:-1], run[1:]):
        if (higher.frequency_ghz - lower.frequency_ghz) * segment.slope <= 0:
            raise TrimError(f"bank {higher.bank} at bias {higher.bias}: {_name(higher)} ({_at(higher)}) is not "
                            f"{'above' if segment.slope > 0 else 'below'} {_name(lower)} ({_at(lower)}), but "
                            f"frequency {_way(segment)} with Vtune over the bank's range, {_span(run)}")
    return segment


def _at(record):
    return f"{record.frequency_ghz:g} GHz at {record.vtune:g} V"


def _span(run):
    """The ends of a run, each with its line when it came from a file."""
    ends = [_at(record) + ("" if record.line is None else f" (line {record.line})") for record in (run[0], run[-1])]
    return f"from {ends[0]} to {ends[1]}"


def _way(segment):
    return "rises" if segment.slope > 0 else "falls"


def channel(records, band, bias, frequency_ghz):
    """(bank, vtune) that reaches frequency_ghz with the most margin to the ends of the bank's range."""
    if not math.isfinite(frequency_ghz):
        raise TrimError(f"frequency {frequency_ghz} GHz is not a finite number")
    if not any(record.band == band and record.bias == bias for record in records):
        raise TrimError(f"band {band} has no records at bias code {bias}")
    best = None
    for bank, segments in bank_ranges(records, band, bias).items():
        for segment in segments:
            if segment.bottom_ghz <= frequency_ghz <= segment.top_ghz:
                span = segment.top_ghz - segment.bottom_ghz
                margin = min(frequency_ghz - segment.bottom_ghz, segment.top_ghz - frequency_ghz) / span
                if best is None or margin > best[0]:
                    best = (margin, bank, segment)
    if best is None:
        raise TrimError(f"band {band}, bias {bias}: no bank code reaches {frequency_ghz:.3f} GHz")

    # Only the segment's own records, so that the line never bridges a dead record. They are sorted by
    # frequency for np.interp, which a monotonic segment allows whichever way it tunes.
    _, bank, segment = best
    curve = sorted((record.frequency_ghz, record.vtune) for record in records
                   if (record.band, record.bias, record.bank) == (band, bias, bank)
                   and record.frequency_ghz is not None and segment.vtune_low <= record.vtune <= segment.vtune_high)
    frequencies, vtunes = zip(*curve)
    return bank, float(np.interp(frequency_ghz, frequencies, vtunes))


# whole trim

def trim(records, bands=tuple(BANDS), target_dbm=TARGET_DBM, allowance_db=None,
         swing_limit_v=None):
    results = {}
    for band in bands:
        choice = bias_code(records, band, target_dbm, allowance_db, swing_limit_v)
        results[band] = BandTrim(band, choice, bank_ranges(records, band, choice.code))
    return results


def report(results):
    lines = []
    for band, result in results.items():
        choice = result.bias
        low, high = BANDS[band]
        floor = choice.target_dbm + choice.allowance_db
        lines.append(f"band {band} ({low:g} to {high:g} GHz): bias code {choice.code}")
        lines.append(f"  weakest bank {choice.weakest_bank}: {_power_text(choice.weakest_dbm)}, target {floor:.2f} dBm "
                     f"({choice.target_dbm:g} dBm with {choice.allowance_db:g} dB allowance)")
        if choice.swing_measured:
            lines.append(f"  strongest bank {choice.strongest_bank}: swing {choice.strongest_swing_v:.3f} V, "
                         f"limit {choice.swing_limit_v:g} V")
        else:
            lines.append(f"  swing not measured, the {choice.swing_limit_v:g} V limit is not checked")
        lines += [f"  {line}" for line in halves_lines(choice)]
        lines.append("  bank   from GHz     to GHz   Vtune V")
        for bank, segments in result.ranges.items():
            if not segments:
                lines.append(f"  {bank:4d}   no tuning range")
            for segment in segments:
                lines.append(f"  {bank:4d} {segment.at_low_ghz:10.3f} {segment.at_high_ghz:10.3f}   "
                             f"{segment.vtune_low:.2f} to {segment.vtune_high:.2f}")
        lines.append("")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m rivertune.trim RECORDS.csv", file=sys.stderr)
        return 2
    try:
        results = trim(read_records(argv[1]))
    except TrimError as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1
    print(report(results), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
