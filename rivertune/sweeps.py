"""Sweeps for the datasheet that CI does not run, each a command bench under signoff."""

import csv
import os
import sys

from rivertune import datasheet, measure, post, runner

CODES = range(8)
BANDS = {"low": 0, "high": 1}

# supply and temperature of the pushing and drift sweep, at Vtune 0.55 V
CONDITIONS = [(1.2, 27), (1.08, 27), (1.32, 27), (1.2, -20), (1.2, 85)]
PUSHING_VTUNE = 0.55

# Vtune points of the tuning curve at 1.2 V and 27 C. The tune run at typical gives both ends at the same
# codes and conditions, and the pushing sweep gives 0.55 V, so neither is run again.
TUNING_VTUNE = datasheet.KVCO_VTUNE

# the power bench's own conditions: bank 3, Vtune 0.55 V through the loop filter, 2 ns
POWER_STOP = 2.0005e-9
POWER_PARAMS = {"bank": 3, "vt": 0.55, "tune_ohm": "10k"}

# en held low for the whole run; ten is the time of its rising edge
EN_LOW_STOP = 3.0005e-9
EN_LOW_PARAMS = {"bank": 3, "biascode": 4, "vt": 0.55, "tune_ohm": "10k", "enstart": 0, "ten": "1"}


def write_points(path, points):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(datasheet.POINT_FIELDS)
        for point in points:
            table.writerow(["" if value is None else f"{value:.9g}" for value in point])


def typical_process():
    process = os.environ.get("SIGNOFF_PROCESS")
    if process != "tt":
        raise measure.MeasureError(f"this sweep runs on the typical process, not {process!r}")


def tones(band, bias, conditions, vtunes):
    """Frequency of every bank code at each supply, temperature and Vtune, written to points.csv."""
    typical_process()
    where = runner.environment()
    folder = where["folder"]
    run = runner.Runner(where["header"], where["netlist"], folder)
    text = where["header"].read_text()
    points, dead = [], 0
    for vdd, temp in conditions:
        header = folder / f"header_{vdd:g}V_{temp:g}C.spice"
        header.write_text(runner.trim_header(text, vdd, temp))
        for bank in CODES:
            for vtune in vtunes:
                tone = run.tone(header=header, band=band, bank=bank, biascode=bias, vt=vtune)
                frequency = None if tone.frequency is None else tone.frequency / 1e9
                dead += frequency is None
                points.append((band, bank, bias, vdd, temp, vtune, frequency, tone.amplitude, tone.swing))
                shown = "no oscillation" if frequency is None else f"{frequency:.4f} GHz"
                print(f"# band {band} bank {bank} at {vdd:g} V, {temp:g} C, Vtune {vtune:g} V: {shown}", flush=True)
    write_points(folder / "points.csv", points)
    return {"points": len(points), "dead_points": dead}


def keep_as(run, params, stop, waves, name):
    """One transient of the macro, its waveforms kept in the run folder under name."""
    label, _ = run.run(params, stop, stop - 0.5e-12, waves=waves, keep=True)
    (run.folder / f"{label}.data").replace(run.folder / name)


def power_at(codes):
    """Supply power of both bands at the given bias codes of this corner, as the power bench measures it."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in codes:
        raise measure.MeasureError(f"no bias codes given for corner {corner!r}")
    where = runner.environment()
    run = runner.Runner(where["header"], where["netlist"], where["folder"])
    for name, band in BANDS.items():
        params = POWER_PARAMS | {"band": band, "biascode": codes[corner][band]}
        keep_as(run, params, POWER_STOP, ["supply", "tankp", "tankn"], f"power_{name}.data")
    figures = post.power(where["folder"])
    return figures | {f"{name}_bias_code": codes[corner][band] for name, band in BANDS.items()}


def en_low():
    """Supply current of both bands with en held low, from a transient."""
    where = runner.environment()
    run = runner.Runner(where["header"], where["netlist"], where["folder"])
    for name, band in BANDS.items():
        keep_as(run, EN_LOW_PARAMS | {"band": band}, EN_LOW_STOP, ["supply", "tankp", "tankn"], f"enlow_{name}.data")
    return datasheet.en_low_figures(where["folder"])


def parse_codes(words):
    """{corner: (low code, high code)} from words such as tt=2,3."""
    codes = {}
    for word in words:
        try:
            corner, pair = word.split("=")
            low, high = (int(code) for code in pair.split(","))
        except ValueError:
            raise measure.MeasureError(f"bias codes are written CORNER=LOW,HIGH, not {word!r}") from None
        codes[corner] = (low, high)
    return codes


USAGE = ("usage: python3 -m rivertune.sweeps pushing BAND BIAS | tuning BAND BIAS | "
         "power CORNER=LOW,HIGH ... | enlow")


def produce(argv):
    kind, arguments = argv[0], argv[1:]
    if kind in ("pushing", "tuning") and len(arguments) == 2:
        band, bias = (int(word) for word in arguments)
        if kind == "pushing":
            return lambda: tones(band, bias, CONDITIONS, (PUSHING_VTUNE,))
        return lambda: tones(band, bias, CONDITIONS[:1], TUNING_VTUNE)
    if kind == "power" and arguments:
        codes = parse_codes(arguments)
        return lambda: power_at(codes)
    if kind == "enlow" and not arguments:
        return en_low
    return None


def main(argv):
    try:
        work = produce(argv[1:]) if len(argv) > 1 else None
    except (ValueError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        work = None
    if work is None:
        print(USAGE, file=sys.stderr)
        return 2
    return runner.command(argv[1], work, (runner.SimulationError, measure.MeasureError, OSError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
