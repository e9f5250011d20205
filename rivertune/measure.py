"""Waveform measurements for the rivertune benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that can't give the figure asked for."""


def read_table(path, columns):
    """Columns of an ngspice wrdata file, as arrays keyed by the given names.

    wrdata writes a time column before every vector, so a file of n vectors has 2 n columns.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path} holds no samples")
    if rows and not _numeric(rows[0]):
        rows = rows[1:]
    width = 2 * len(columns)
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError(f"{path} has {data.shape[-1]} columns, not {width} for {', '.join(columns)}")
    if len(data) < 8 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} is too short or holds a value that is not finite")
    # ngspice can write the last time point twice, so equal times keep the later sample
    keep = np.append(np.diff(data[:, 0]) != 0, True)
    data = data[keep]
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time that runs backwards")
    table = {"time": time}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


def crossings(time, value, level=0.0, edge="rise"):
    """Times at which value passes level, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float) - level
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def window(table, start, stop):
    """The samples of a table between start and stop, both inside the run."""
    time = table["time"]
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    keep = (time >= start) & (time <= stop)
    return {name: column[keep] for name, column in table.items()}


def frequency(time, value, least_cycles=5):
    """Mean frequency of a signal from its rising crossings of its own mean."""
    value = np.asarray(value, float)
    edges = crossings(time, value - np.mean(value))
    if len(edges) < least_cycles + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole cycles, {least_cycles} needed")
    periods = np.diff(edges)
    if np.max(periods) > 1.5 * np.min(periods):
        raise MeasureError("the period varies by more than half, so the signal is not one steady tone")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def fundamental(time, value, frequency_hz):
    """Peak amplitude of the component at frequency_hz, over the whole cycles in the samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    period = 1.0 / frequency_hz
    cycles = math.floor((time[-1] - time[0]) / period)
    if cycles < 2:
        raise MeasureError("fewer than two cycles to take the fundamental from")
    points = 64 * cycles
    grid = time[0] + np.arange(points) * (cycles * period / points)
    sampled = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency_hz * (grid - grid[0])
    in_phase = 2 * np.mean(sampled * np.cos(phase))
    quadrature = 2 * np.mean(sampled * np.sin(phase))
    return math.hypot(in_phase, quadrature)


def amplitude_drift(time, value, frequency_hz):
    """Change of the fundamental's amplitude from the first half of the samples to the second, as a share of
    the second half's. It is positive while the oscillation grows."""
    time = np.asarray(time, float)
    middle = (time[0] + time[-1]) / 2
    halves = [time <= middle, time >= middle]
    if min(np.count_nonzero(half) for half in halves) < 8:
        raise MeasureError("too few samples in a half of the window")
    value = np.asarray(value, float)
    first, second = (fundamental(time[half], value[half], frequency_hz) for half in halves)
    if second <= 0:
        raise MeasureError("no amplitude in the second half of the window")
    return (second - first) / second


def dbm(amplitude, load_ohm=50.0):
    """Power of a sine of the given peak amplitude into a resistive load, in dBm."""
    if amplitude <= 0:
        raise MeasureError("no output: the amplitude is zero")
    return 10 * math.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


def cycle_amplitudes(time, value):
    """(centre time, half peak-to-peak) for each whole cycle between rising crossings of the mean."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    edges = crossings(time, value - np.mean(value))
    result = []
    for first, last in zip(edges[:-1], edges[1:]):
        keep = (time >= first) & (time <= last)
        if np.count_nonzero(keep) >= 4:
            span = value[keep]
            result.append(((first + last) / 2, (np.max(span) - np.min(span)) / 2))
    return result


def cycle_means(time, value, edges):
    """(start, end, mean) of value over each interval between consecutive edges."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    result = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time > first) & (time < last)
        grid = np.concatenate(([first], time[inside], [last]))
        mean = np.trapezoid(np.interp(grid, time, value), grid) / (last - first)
        result.append((first, last, float(mean)))
    return result


def settled_start(time, reference, value, target, tolerance, earliest):
    """Time from which every cycle mean of value lies within tolerance of target, and not before earliest.

    Cycles run between rising crossings of the reference about its own mean.
    """
    reference = np.asarray(reference, float)
    edges = crossings(time, reference - np.mean(reference))
    means = [(end, mean) for _, end, mean in cycle_means(time, value, edges)]
    if not means:
        raise MeasureError("no whole cycle to average over")
    start = earliest
    for end, mean in means:
        if abs(mean - target) > tolerance and end > start:
            start = end
    return start


# amplitude under which a final window counts as no oscillation
NO_OSCILLATION = 1e-3

# single-ended tank swing under which a run counts as not oscillating: far above the start-up
# noise (about 1 mV) and far below the 0.2 to 0.33 V of a running core
OSCILLATION_V = 0.05


def tank_swing(tankp, tankn):
    """Single-ended tank swing, a quarter of the differential peak to peak."""
    return float(np.ptp(np.asarray(tankp, float) - np.asarray(tankn, float))) / 4


def settle_pct(time, value, start, stop, final_start, final_stop):
    """Largest error of any cycle amplitude centred from start to stop, against the mean over the final window, in percent.

    A stretch of more than two final periods with no whole cycle counts as no oscillation, an error of 100%.
    So does a final window with fewer than five cycles or under 1 mV of amplitude, because then the
    oscillator has not started by the end of the run.
    """
    time = np.asarray(time, float)
    if time[-1] < final_stop - 0.05 * (final_stop - final_start):
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the final window ends at {final_stop:g} s")
    amplitudes = cycle_amplitudes(time, value)
    final = [amplitude for centre, amplitude in amplitudes if final_start <= centre <= final_stop]
    if len(final) < 5 or float(np.mean(final)) < NO_OSCILLATION:
        return 100.0
    reference = float(np.mean(final))
    centres = [centre for centre, _ in amplitudes if final_start <= centre <= final_stop]
    period = (centres[-1] - centres[0]) / (len(centres) - 1)
    inside = [(centre, amplitude) for centre, amplitude in amplitudes if start <= centre <= stop]
    marks = [start] + [centre for centre, _ in inside] + [stop]
    if max(np.diff(marks)) > 2 * period:
        return 100.0
    return 100 * max(abs(amplitude - reference) for _, amplitude in inside) / reference


def settle_time(time, value, start, final_start, final_stop, tolerance, average):
    """(settling time after start, overshoot in percent) of a slow node against its mean over the final window.

    The node is first averaged over `average` seconds, so that the ripple of the oscillation drops out. It has
    settled once it stays within tolerance (a fraction) of its final value. Overshoot is the largest excursion
    past the final value, away from where the node stood at start, as a share of the final value.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < final_start < final_stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"start {start:g} s and final window {final_start:g} to {final_stop:g} s don't fit the run")
    grid = np.arange(start, final_stop - average / 2, average / 8)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    smooth = (np.interp(grid + average / 2, time, integral) - np.interp(grid - average / 2, time, integral)) / average
    tail = smooth[grid >= final_start]
    final = float(np.mean(tail))
    if final == 0:
        raise MeasureError("the final value is zero")
    if np.ptp(tail) > tolerance * abs(final):
        raise MeasureError(f"the node has not settled within {100 * tolerance:g}% in its final window")
    outside = np.nonzero(np.abs(smooth - final) > tolerance * abs(final))[0]
    settled = grid[outside[-1] + 1] if len(outside) else grid[0]
    if settled >= final_start:
        raise MeasureError(f"the node has not settled within {100 * tolerance:g}% before {final_start:g} s")
    direction = np.sign(final - np.interp(start, time, value)) or 1.0
    overshoot = max(0.0, float(np.max(direction * (smooth - final)))) / abs(final)
    return settled - start, 100 * overshoot


def coverage(ranges):
    """(bottom, top, smallest overlap in percent) of a band's codes.

    ranges maps each bank code to (frequency at the lowest Vtune, frequency at the highest Vtune), or to
    None for a code whose tank did not swing at both ends. Such a code covers nothing, so its neighbours
    are held against each other and a gap shows as a negative overlap. A code covers from the smaller of
    its two ends to the larger, so the tuning curve may rise or fall with Vtune, but every live code of
    the band must go the same way. Frequency falls as the code rises, so code k and the next live code
    overlap where the top of the latter lies above the bottom of k. The overlap is taken against the
    bottom of code k.
    """
    codes = sorted(ranges)
    if len(codes) < 2 or codes != list(range(len(codes))):
        raise MeasureError(f"codes {codes} are not 0 to N with N of 1 or more")
    live = [code for code in codes if ranges[code] is not None]
    if len(live) < 2:
        raise MeasureError(f"only {len(live)} of {len(codes)} codes oscillate at both Vtune ends")

    spans, slopes = {}, {}
    for code in live:
        first, last = ranges[code]
        if not (math.isfinite(first) and math.isfinite(last)) or first <= 0 or last <= 0 or first == last:
            raise MeasureError(f"code {code} has no tuning range: {first} at the lowest Vtune, {last} at the highest")
        spans[code] = (min(first, last), max(first, last))
        slopes[code] = 1 if last > first else -1
    if len(set(slopes.values())) > 1:
        rising = [code for code in live if slopes[code] > 0]
        falling = [code for code in live if slopes[code] < 0]
        raise MeasureError(f"the codes of one band tune both ways: frequency rises with Vtune at "
                           f"{_listed(rising)} and falls at {_listed(falling)}")

    pairs = list(zip(live[:-1], live[1:]))
    for code, after in pairs:
        if spans[after][0] >= spans[code][0]:
            raise MeasureError(f"code {after} is not below code {code}")
    bottom = min(spans[code][0] for code in live)
    top = max(spans[code][1] for code in live)
    overlap = min(100 * (spans[after][1] - spans[code][0]) / spans[code][0] for code, after in pairs)
    return bottom, top, overlap


def _listed(codes):
    if len(codes) == 1:
        return f"code {codes[0]}"
    return f"codes {', '.join(str(code) for code in codes[:-1])} and {codes[-1]}"


def tuning_slope(first, last):
    """+1 when a curve runs from first to last upward, -1 when downward, from its own two end values."""
    if not (math.isfinite(first) and math.isfinite(last)) or first == last:
        raise MeasureError(f"a tuning curve from {first} to {last} has no slope")
    return 1 if last > first else -1


def secant_search(simulate, target, low, high, start, tolerance, steps, slope=None):
    """Vtune in [low, high] at which simulate(vtune) gives target, within tolerance, in at most `steps` calls.

    simulate is monotonic and may rise or fall. slope is +1 for a rising curve and -1 for a falling one,
    as the caller knows it from the curve's ends. Without it the sign is taken from the first two calls
    that differ, and until then the bracket stays whole. Returns (vtune, frequency) of the closest call.
    """
    if not low < high:
        raise MeasureError("the Vtune bracket is empty")
    if not math.isfinite(target):
        raise MeasureError(f"the target {target} is not a finite number")
    if slope is not None and slope not in (1, -1):
        raise MeasureError(f"slope is 1 or -1, not {slope!r}")
    points = []
    vtune = min(max(start, low), high)
    for _ in range(steps):
        found = simulate(vtune)
        if not math.isfinite(found):
            raise MeasureError(f"the curve gives {found} at Vtune {vtune:g} V")
        points.append((abs(found - target), vtune, found))
        if abs(found - target) <= tolerance:
            break

        # slope from the first two calls that differ, unless the caller gave it
        if slope is None:
            slope = _learned(points)
            if slope is not None:
                for _, earlier, value in points[:-1]:
                    low, high = _narrowed(low, high, earlier, value, target, slope)
        if slope is not None:
            low, high = _narrowed(low, high, vtune, found, target, slope)

        if len(points) >= 2 and points[-1][2] != points[-2][2]:
            (_, v1, f1), (_, v2, f2) = points[-2], points[-1]
            guess = v2 + (target - f2) * (v2 - v1) / (f2 - f1)
        elif vtune != (low + high) / 2:
            guess = (low + high) / 2
        else:
            # one call at the bracket's middle and no sign yet, so look halfway up
            guess = (vtune + high) / 2
        vtune = guess if low < guess < high else (low + high) / 2
    _, vtune, found = min(points)
    return vtune, found


def _learned(points):
    """Sign of the slope between the first call and the first later one at another Vtune and frequency."""
    _, first_vtune, first_found = points[0]
    for _, vtune, found in points[1:]:
        if vtune != first_vtune and found != first_found:
            return 1 if (found - first_found) * (vtune - first_vtune) > 0 else -1
    return None


def _narrowed(low, high, vtune, found, target, slope):
    """The bracket after one call: the target lies above vtune where the curve is still short of it."""
    if (found - target) * slope < 0:
        return max(low, vtune), high
    return low, min(high, vtune)


def resonance(frequency, impedance):
    """(frequency, magnitude) of the impedance peak, refined by a parabola through the three highest points."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, float)
    top = int(np.argmax(impedance))
    if top in (0, len(impedance) - 1):
        raise MeasureError("the impedance peak lies at the edge of the sweep")
    left, middle, right = impedance[top - 1:top + 2]
    shift = 0.5 * (left - right) / (left - 2 * middle + right)
    step = frequency[top + 1] - frequency[top]
    return frequency[top] + shift * step, middle - 0.25 * (left - right) * shift


def quality(frequency, impedance):
    """Q of a parallel resonance: centre frequency over the bandwidth between its -3 dB points."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, float)
    centre, peak = resonance(frequency, impedance)
    level = peak / math.sqrt(2)
    top = int(np.argmax(impedance))
    below = np.nonzero(impedance[:top] < level)[0]
    above = np.nonzero(impedance[top:] < level)[0]
    if not len(below) or not len(above):
        raise MeasureError("the sweep does not reach both -3 dB points")
    low_index, high_index = below[-1], top + above[0]
    low = np.interp(level, impedance[low_index:low_index + 2], frequency[low_index:low_index + 2])
    high = np.interp(level, impedance[high_index - 1:high_index + 1][::-1], frequency[high_index - 1:high_index + 1][::-1])
    return centre / (high - low)
