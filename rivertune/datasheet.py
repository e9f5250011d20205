"""Datasheet of rivertune: reads a whole sign-off run, runs the sweeps that CI does not, and writes the tables and plots.

Every figure names the run folder it came from, and the source of each transistor figure (extracted core
or schematic) is read from that folder's own netlist. Anything missing or unreadable stops the generator.
"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rivertune import measure, post, startup, tank

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
TABLES = "datasheet_tables.rst"
CONFIG = ROOT / "signoff" / "rivertune.toml"
LIMITS = ROOT / "signoff" / "rivertune.limits.toml"
PENDING = ROOT / "signoff" / "pending"
MODEL_PARAMS = ROOT / "model" / "params" / "tt.inc"
MODEL_CODE = ROOT / "rivertune" / "model.py"

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
BANDS = {0: "low", 1: "high"}
CODES = range(8)
CELLS = ["vco_core", "bias", "buffer", "out_match"]
POINT_FIELDS = ("band", "bank", "bias", "vdd", "temp", "vtune", "frequency_ghz", "outp_v", "swing_v")
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]

PUSHING_VDD = (1.08, 1.2, 1.32)
DRIFT_TEMP = (-20.0, 27.0, 85.0)
KVCO_VTUNE = (0.375, 0.725)
OFFSETS_HZ = (1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7)
HARMONICS = (2, 3)

# en-low current: the mean over the late window must agree with the early one to this share
EN_LOW_EARLY = (1.0e-9, 2.0e-9)
EN_LOW_LATE = (2.0e-9, 3.0e-9)
EN_LOW_SETTLED = 0.02

# The document includes the tables in two parts, split at this comment.
MARK = ".. open items and sweeps"

PLOT_BYTES = 100_000
PARALLEL = 2


class DatasheetError(RuntimeError):
    """A run folder, row or sweep that the datasheet needs is missing or can't be read."""


# measurements

def slope(x, y):
    """Least-squares slope of y against x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 2 or len(set(x.tolist())) < 2:
        raise DatasheetError(f"a slope needs two distinct points, not x = {x.tolist()}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise DatasheetError(f"a slope needs finite points, not {list(zip(x.tolist(), y.tolist()))}")
    centred = x - x.mean()
    return float(np.sum(centred * (y - y.mean())) / np.sum(centred ** 2))


def harmonic_amplitudes(time, value, frequency_hz, orders):
    """Peak amplitude of the fundamental and of each harmonic order, over whole cycles of the fundamental."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    period = 1.0 / frequency_hz
    cycles = math.floor((time[-1] - time[0]) / period * (1 + 1e-9))
    if cycles < 2:
        raise measure.MeasureError("fewer than two cycles to take the harmonics from")
    points = 256 * cycles
    grid = time[0] + np.arange(points) * (cycles * period / points)
    sampled = np.interp(grid, time, value)
    sampled = sampled - sampled.mean()
    result = {}
    for order in (1, *orders):
        phase = 2 * math.pi * order * frequency_hz * (grid - grid[0])
        result[order] = math.hypot(2 * np.mean(sampled * np.cos(phase)), 2 * np.mean(sampled * np.sin(phase)))
    return result


def harmonics_dbc(time, value, frequency_hz, orders=HARMONICS):
    """Level of each harmonic order against the fundamental, in dBc."""
    amplitudes = harmonic_amplitudes(time, value, frequency_hz, orders)
    if amplitudes[1] <= 0:
        raise measure.MeasureError("the fundamental is zero")
    # a harmonic below the interpolation's own error floor reads as that floor
    floor = 1e-9 * amplitudes[1]
    return {order: 20 * math.log10(max(amplitudes[order], floor) / amplitudes[1]) for order in orders}


def osc_harmonics(path, window=post.WINDOW):
    """(frequency in Hz, {order: dBc}) of outp in one osc run, whose tank must swing."""
    table = measure.window(measure.read_table(path, post.TANK), *window)
    swing = measure.tank_swing(table["tankp"], table["tankn"])
    if swing < measure.OSCILLATION_V:
        raise measure.MeasureError(f"{Path(path).name}: the tank swings {1e3 * swing:.1f} mV, "
                                   f"so the core is not oscillating")
    frequency = measure.frequency(table["time"], table["tankp"] - table["tankn"])
    return frequency, harmonics_dbc(table["time"], table["outp"], frequency)


def mean_over(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def idle_current(time, supply, early=EN_LOW_EARLY, late=EN_LOW_LATE, settled=EN_LOW_SETTLED):
    """Current drawn from vcc over the late window, in A. The supply source's current flows into its
    positive node, so the macro's draw is its negative. The late mean must agree with the early one."""
    first, last = -mean_over(time, supply, *early), -mean_over(time, supply, *late)
    if last <= 0:
        raise measure.MeasureError(f"the macro draws {last:.3g} A from vcc, not a positive current")
    if abs(last - first) > settled * last:
        raise measure.MeasureError(f"the current has not settled: {1e6 * first:.3f} uA, then {1e6 * last:.3f} uA")
    return last


def en_low_figures(folder):
    result = {}
    for name in BANDS.values():
        table = measure.read_table(Path(folder) / f"enlow_{name}.data", ["supply", "tankp", "tankn"])
        swing = measure.tank_swing(table["tankp"], table["tankn"])
        if swing >= measure.OSCILLATION_V:
            raise measure.MeasureError(f"enlow_{name}: the tank swings {1e3 * swing:.1f} mV with en low")
        result[f"enlow_{name}_ua"] = 1e6 * idle_current(table["time"], table["supply"])
    result["enlow_ua"] = max(result.values())
    return result


def worst(values, limits):
    """Worst of the values against a row's limits: the smallest for a min, the largest for a max, and the
    one nearest either bound for a row with both."""
    values = list(values)
    if not values:
        raise DatasheetError("no value to take the worst of")
    low, high = limits.get("min"), limits.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if low is not None:
        return min(values)
    if high is not None:
        return max(values)
    raise DatasheetError("a row without min or max has no worst")


def meets(value, limits):
    return (limits.get("min") is None or value >= limits["min"]) and (limits.get("max") is None or value <= limits["max"])


def kvco(vtunes, frequencies):
    """(midpoints, slopes) of a tuning curve from differences of neighbouring points, in the curve's units.

    Each slope keeps its sign, so a tank whose frequency falls with Vtune gives a negative Kvco.
    """
    vtunes, frequencies = np.asarray(vtunes, float), np.asarray(frequencies, float)
    if len(frequencies) != len(vtunes):
        raise DatasheetError(f"Kvco needs a frequency at each of the {len(vtunes)} Vtune points, not {len(frequencies)}")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(frequencies))):
        raise DatasheetError(f"Kvco needs finite points, not {list(zip(vtunes.tolist(), frequencies.tolist()))}")
    order = np.argsort(vtunes)
    vtunes, frequencies = vtunes[order], frequencies[order]
    if len(vtunes) < 2 or np.any(np.diff(vtunes) <= 0):
        raise DatasheetError(f"Kvco needs two or more distinct Vtune points, not {vtunes.tolist()}")
    return (vtunes[:-1] + vtunes[1:]) / 2, np.diff(frequencies) / np.diff(vtunes)


def leeson_curve(folder, temperature_c, offsets=OFFSETS_HZ):
    """Leeson estimate in dBc/Hz at each offset from the noise bench's data in one run folder."""
    folder = Path(folder)
    table = measure.window(measure.read_table(folder / "noise_tran.data", ["tankp", "tankn"]), *tank.WINDOW)
    swing = table["tankp"] - table["tankn"]
    f0 = measure.frequency(table["time"], swing)
    amplitude = measure.fundamental(table["time"], swing, f0)
    _, rp, quality = tank.impedance(folder / "noise_tank.data")
    factor = tank.noise_factor(tank.density_at(folder / "noise_on.data", f0), tank.density_at(folder / "noise_off.data", f0))
    kelvin = temperature_c + 273.15
    return f0, {offset: tank.leeson(f0, quality, rp, amplitude, factor, kelvin, offset) for offset in offsets}


# reading a run

def read_values(path):
    """Rows of a run's spec/values.csv as {row: {where: value}}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or [name.strip() for name in lines[0]] != VALUE_FIELDS:
        raise DatasheetError(f"{path} line 1: the header is not {','.join(VALUE_FIELDS)}")
    rows = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUE_FIELDS):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not {len(VALUE_FIELDS)}")
        row, where, value = fields[0].strip(), fields[1].strip(), fields[2].strip()
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number}: {value!r} is not a finite number")
        if not row or not where:
            raise DatasheetError(f"{path} line {number}: the row or its place is empty")
        if where in rows.setdefault(row, {}):
            raise DatasheetError(f"{path} line {number}: row {row} at {where} appears twice")
        rows[row][where] = number_value
    return rows


def source(folder):
    """What a run simulated as vco_core: the extracted core or the schematic, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    for index, line in enumerate(lines):
        if re.match(r"\.subckt\s+vco_core\s", line.strip() + " ", re.I):
            above = lines[index - 1].strip() if index else ""
            return "extracted core" if re.match(r"\*\s*vco_core, extracted by ", above) else "schematic"
    raise DatasheetError(f"{path} has no vco_core subcircuit, so its source can't be told")


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf|-inf)\s*$")


def figures_of(folder):
    """Figures printed by a run: post.log for a deck, command.log for a command."""
    folder = Path(folder)
    logs = [folder / name for name in ("post.log", "command.log") if (folder / name).exists()]
    if not logs:
        raise DatasheetError(f"{folder} has neither post.log nor command.log")
    result = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE.match(line.strip())
            if found:
                value = float(found.group(2))
                if not math.isfinite(value):
                    raise DatasheetError(f"{log}: {found.group(1)} is {found.group(2)}")
                result[found.group(1)] = value
    return result


def conditions(folder):
    """(vdd, temperature) of a run, from its deck or its command's header."""
    folder = Path(folder)
    for name in ("run.sp", "header.spice"):
        path = folder / name
        if path.exists():
            text = path.read_text(errors="replace")
            temp = re.search(r"^\.temp\s+(\S+)\s*$", text, re.M | re.I)
            vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
            if temp and vdd:
                return float(vdd.group(1)), float(temp.group(1))
            raise DatasheetError(f"{path} has no '.temp' or '.param vdd=' line")
    raise DatasheetError(f"{folder} has neither run.sp nor header.spice")


TRIM = re.compile(r"^# (low|high) trim: bias code (\d)\b")
CODE_LINE = re.compile(r"^# (low|high) code (\d): (no oscillation|[0-9.]+ GHz) to (no oscillation|[0-9.]+ GHz), "
                       r"outp ([-0-9.inf]+) / ([-0-9.inf]+) dBm")
EDGE_LINE = re.compile(r"^# (low|high) edge ([0-9.]+) GHz: code (\d), Vtune ([0-9.]+) V, (no oscillation|[0-9.]+ GHz), "
                       r"([-0-9.inf]+) dBm")


def command_log(folder):
    path = Path(folder) / "command.log"
    try:
        return path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def trim_codes(folder):
    """{band: bias code} that the production trim picked in a tune or startup run."""
    codes = {}
    for line in command_log(folder):
        found = TRIM.match(line)
        if found:
            codes[{"low": 0, "high": 1}[found.group(1)]] = int(found.group(2))
    if sorted(codes) != [0, 1]:
        raise DatasheetError(f"{folder}/command.log has no trim line for the {'low' if 0 not in codes else 'high'} band")
    return codes


def ghz(text):
    return None if text == "no oscillation" else float(text.split()[0])


def code_ends(folder):
    """{band: {bank: [(Vtune, GHz)]}} of the oscillating Vtune ends of every code in a tune run."""
    from rivertune.tune import VTUNE
    ends, seen = {0: {}, 1: {}}, {0: set(), 1: set()}
    for line in command_log(folder):
        code = CODE_LINE.match(line)
        if code:
            band, bank = {"low": 0, "high": 1}[code.group(1)], int(code.group(2))
            seen[band].add(bank)
            ends[band][bank] = [(vtune, ghz(text)) for vtune, text in zip(VTUNE, (code.group(3), code.group(4)))
                                if ghz(text) is not None]
    for band, codes in seen.items():
        if codes != set(CODES):
            raise DatasheetError(f"{folder}/command.log has {BANDS[band]}-band code lines for {sorted(codes)}, not 0 to 7")
    return ends


def band_power(folder):
    """{band: [(frequency in GHz, dBm)]} of a tune run: both Vtune ends of every code and the edges."""
    points, seen = {0: [], 1: []}, {0: set(), 1: set()}
    for line in command_log(folder):
        code = CODE_LINE.match(line)
        edge = EDGE_LINE.match(line)
        if code:
            band = {"low": 0, "high": 1}[code.group(1)]
            seen[band].add(int(code.group(2)))
            for frequency, power in ((code.group(3), code.group(5)), (code.group(4), code.group(6))):
                if ghz(frequency) is not None:
                    points[band].append((ghz(frequency), float(power)))
        elif edge and ghz(edge.group(5)) is not None:
            points[{"low": 0, "high": 1}[edge.group(1)]].append((ghz(edge.group(5)), float(edge.group(6))))
    for band, codes in seen.items():
        if codes != set(CODES):
            raise DatasheetError(f"{folder}/command.log has {BANDS[band]}-band code lines for {sorted(codes)}, not 0 to 7")
    return {band: sorted(found) for band, found in points.items()}


def simulated_ns(folder):
    """Simulated time of every transient in a run folder's decks, in ns."""
    total = 0.0
    for deck in sorted(Path(folder).glob("*.sp")):
        for found in re.finditer(r"^\s*tran\s+\S+\s+(\S+)", deck.read_text(errors="replace"), re.M | re.I):
            total += spice_number(found.group(1))
    return 1e9 * total


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.strip(), re.I)
    if not found:
        raise DatasheetError(f"{text!r} is not a SPICE time")
    return float(found.group(1)) * SUFFIX.get(found.group(2).lower(), 1.0)


def read_points(path):
    """Points of a tone sweep; a point whose tank did not swing has no frequency."""
    path = Path(path)
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not lines or tuple(lines[0]) != POINT_FIELDS:
        raise DatasheetError(f"{path} line 1: the header is not {','.join(POINT_FIELDS)}")
    points = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(POINT_FIELDS):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not {len(POINT_FIELDS)}")
        try:
            values = [None if (name == "frequency_ghz" and text == "") else float(text)
                      for name, text in zip(POINT_FIELDS, fields)]
        except ValueError:
            raise DatasheetError(f"{path} line {number}: a field is not a number") from None
        point = dict(zip(POINT_FIELDS, values))
        for name in ("band", "bank", "bias"):
            point[name] = int(point[name])
        points.append(point)
    if not points:
        raise DatasheetError(f"{path} holds no points")
    return points


def pick(points, band, bank, vdd=1.2, temp=27.0, vtune=0.55):
    """Frequency in GHz of one point of a sweep, which must be there and oscillate."""
    found = [point for point in points if point["band"] == band and point["bank"] == bank
             and math.isclose(point["vdd"], vdd) and math.isclose(point["temp"], temp)
             and math.isclose(point["vtune"], vtune)]
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} sweep points for band {band}, bank {bank}, {vdd:g} V, {temp:g} C, "
                             f"Vtune {vtune:g} V, not one")
    if found[0]["frequency_ghz"] is None:
        raise DatasheetError(f"band {band}, bank {bank} at {vdd:g} V, {temp:g} C, Vtune {vtune:g} V does not oscillate")
    return found[0]["frequency_ghz"]


def pushing_and_drift(points, band, bank):
    """(GHz/V at 27 C, MHz/C at 1.2 V) of one bank code at Vtune 0.55 V."""
    push = slope(PUSHING_VDD, [pick(points, band, bank, vdd=vdd) for vdd in PUSHING_VDD])
    drift = 1e3 * slope(DRIFT_TEMP, [pick(points, band, bank, temp=temp) for temp in DRIFT_TEMP])
    return push, drift


def read_pending(path=None):
    """(key, reason) of every open item, from signoff/pending unless a path is given."""
    try:
        lines = Path(PENDING if path is None else path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    items = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path} line {number}: an item needs its reason on the same line")
        items.append((parts[0], parts[1].strip()))
    return items


def spec_rows():
    """Every row of the macro's configuration, locked rows first, with its limits."""
    rows = []
    for path in (LIMITS, CONFIG):
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


class Run:
    """A whole sign-off run of the macro's configuration."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not (self.folder / "spec").is_dir():
            raise DatasheetError(f"{self.folder} holds no spec/ folder, so it is not a sign-off run's folder")
        self.values = read_values(self.folder / "spec" / "values.csv")
        report = self.folder / "report.json"
        try:
            self.report = json.loads(report.read_text())
        except OSError as error:
            raise DatasheetError(f"cannot read {report}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report} is not JSON: {error}") from None
        if not isinstance(self.report, dict) or "verdict" not in self.report:
            raise DatasheetError(f"{report} has no verdict")

    def bench(self, bench, where):
        # values.csv names a sample "tt sample 1", and its run folder is tt_sample_1
        folder = self.folder / "spec" / bench / where.replace(" ", "_")
        if not folder.is_dir():
            raise DatasheetError(f"the run has no folder {folder}")
        return folder

    def name(self, folder):
        return str(Path(folder).relative_to(self.folder))


# sweeps

class Sweep:
    """One signoff bench at one corner, run into its own folder under the sweeps folder."""

    def __init__(self, bench, corner, command, folder):
        self.bench, self.corner, self.command, self.base = bench, corner, command, Path(folder)
        self.out = self.base / f"{bench}.{corner}"
        self.wall = None

    @property
    def folder(self):
        return self.out / "spec" / self.bench / self.corner

    def finished(self):
        marker = self.out / "finished.json"
        try:
            record = json.loads(marker.read_text())
        except (OSError, json.JSONDecodeError):
            return False
        if record.get("command") != self.command:
            return False
        self.wall = record["wall_s"]
        return True

    def run(self, config):
        command = ["signoff", "sim", str(config), self.bench, "--corner", self.corner, "--samples", "0", "-j", "1",
                   "--out", str(self.out)]
        started = time.monotonic()
        log = self.base / f"{self.bench}.{self.corner}.log"
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        self.wall = time.monotonic() - started
        if done.returncode != 0:
            return f"{self.bench} at {self.corner} failed (exit {done.returncode}); see {log}"
        (self.out / "finished.json").write_text(json.dumps({"command": self.command, "wall_s": self.wall}) + "\n")
        return None


def sweep_benches(codes, typical_codes):
    """{bench: command} of the datasheet's own benches."""
    given = " ".join(f"{corner}={codes[corner][0]},{codes[corner][1]}" for corner in CORNERS)
    benches = {"power_trim": f"power {given}", "enlow": "enlow"}
    for band, name in BANDS.items():
        benches[f"pushing_{name}"] = f"pushing {band} {typical_codes[band]}"
        benches[f"tuning_{name}"] = f"tuning {band} {typical_codes[band]}"
    return {bench: f"python3 -m rivertune.sweeps {arguments}" for bench, arguments in benches.items()}


def write_config(folder, benches):
    """The macro's configuration under another name, with the datasheet's benches added."""
    lines = CONFIG.read_text().splitlines()
    text = "\n".join(lines[:1] + ['name = "datasheet"'] + lines[1:]) + "\n"
    for bench, command in benches.items():
        text += (f'\n[[bench]]\nname = "{bench}"\ncommand = "{command}"\n'
                 f'cell = [{", ".join(json.dumps(cell) for cell in CELLS)}]\n')
    # The power bench again under a name that no row uses, so that signoff's exit code tells only of failed
    # runs and not of the typical-only power row judged at the other corners.
    text += '\n[[bench]]\nname = "power_highest"\ndeck = "benches/power.sp"\npost = "python3 -m rivertune.post power"\n'
    path = Path(folder) / "datasheet.toml"
    path.write_text(text)
    return path


def plan_sweeps(run, folder):
    codes = {corner: trim_codes(run.bench("tune", corner)) for corner in CORNERS}
    benches = sweep_benches(codes, codes["tt"])
    config = write_config(folder, benches)
    sweeps = [Sweep("power_highest", corner, "deck benches/power.sp", folder) for corner in CORNERS]
    sweeps += [Sweep("power_trim", corner, benches["power_trim"], folder) for corner in CORNERS]
    sweeps += [Sweep("enlow", corner, benches["enlow"], folder) for corner in CORNERS]
    sweeps += [Sweep(bench, "tt", benches[bench], folder) for bench in benches if bench.startswith(("pushing", "tuning"))]
    # the long sweeps go first, so that the two workers end together
    sweeps.sort(key=lambda sweep: not sweep.bench.startswith(("pushing", "tuning")))
    return config, sweeps, codes


def run_sweeps(config, sweeps, reuse, jobs=PARALLEL):
    waiting = [sweep for sweep in sweeps if not (reuse and sweep.finished())]
    for sweep in sweeps:
        if sweep not in waiting:
            print(f"datasheet: {sweep.bench} at {sweep.corner} reused from {sweep.out}", flush=True)

    def one(sweep):
        print(f"datasheet: {sweep.bench} at {sweep.corner} ...", flush=True)
        problem = sweep.run(config)
        print(f"datasheet: {sweep.bench} at {sweep.corner} {'failed' if problem else 'done'} in {sweep.wall:.0f} s",
              flush=True)
        return problem

    with ThreadPoolExecutor(jobs) as pool:
        problems = [problem for problem in pool.map(one, waiting) if problem]
    if problems:
        raise DatasheetError("; ".join(problems))


# tables

def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        cells = [cell if cell != "" else "none" for cell in row]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def number(value, digits=4):
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"{row['min']:g} at least")
    if row.get("max") is not None:
        parts.append(f"{row['max']:g} at most")
    return " and ".join(parts)


# typical-only rows whose other corners the datasheet's own sweeps measure
OTHER_CORNERS = {"power": "the other corners under Supply power"}


def scope(row, wheres):
    if row.get("samples"):
        return f"typical only, worst of {len(wheres)} mismatch samples"
    if row.get("corners"):
        return "typical only" + (f", {OTHER_CORNERS[row['name']]}" if row["name"] in OTHER_CORNERS else "")
    return "every corner"


def bias_alone(folder):
    """Source of a refstart run, which simulates the bias cell with the pair and buffer devices and no core."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if re.search(r"^\.subckt\s+vco_core\s", text, re.M | re.I) or not re.search(r"^\.subckt\s+bias\s", text, re.M | re.I):
        raise DatasheetError(f"{path} is not the bias cell alone")
    return "bias cell schematic"


def one_source(folders):
    found = {source(folder) for folder in folders}
    if len(found) != 1:
        raise DatasheetError(f"the runs {', '.join(str(folder) for folder in folders)} simulated different cores")
    return found.pop()


def characteristics(run, pending):
    """Electrical characteristics: typical and worst of every row over its corners."""
    open_rows = {key.split(":spec:")[1]: reason for key, reason in pending if ":spec:" in key}
    table = []
    for row in spec_rows():
        name, bench = row["name"], row["figure"].split(".")[0]
        found = run.values.get(name, {})
        if row.get("samples"):
            wheres = sorted(where for where in found if re.fullmatch(r"tt sample \d+", where))
        else:
            wheres = list(row.get("corners") or CORNERS)
            missing = [where for where in wheres if where not in found]
            if missing and name not in open_rows:
                raise DatasheetError(f"row {name} has no value at {', '.join(missing)} in values.csv")
            wheres = [where for where in wheres if where in found]
        if not wheres:
            if name in open_rows:
                table.append([name, limit_text(row), row.get("unit", ""), "", "", "", "not run (open item)", ""])
                continue
            raise DatasheetError(f"row {name} has no mismatch samples in values.csv")
        values = [found[where] for where in wheres]
        bad = worst(values, row)
        where = wheres[values.index(bad)]
        typical = number(found["tt"]) if "tt" in found else ""
        status = "met" if meets(bad, row) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        if len(wheres) < len(row.get("corners") or CORNERS) and not row.get("samples"):
            status += f", no value at {', '.join(where for where in (row.get('corners') or CORNERS) if where not in found)} (open item)"
        folders = [run.bench(bench, place) for place in wheres]
        netlist = bias_alone(folders[0]) if bench == "refstart" else one_source(folders)
        table.append([name, limit_text(row), row.get("unit", ""), typical, number(bad), where, status,
                      f"{netlist}, {scope(row, wheres)}"])
    header = ["row", "limit", "unit", "typical", "worst", "at", "status", "source"]
    lines = list_table("Electrical characteristics", header, table)
    lines += [f"Each row is read from ``spec/values.csv`` of the run, and its source from the netlist of each "
              f"run folder ``spec/BENCH/CORNER``. The phase noise is a Leeson estimate. Rows marked typical only "
              f"are judged at typical by the specification, so their worst is the worst of that corner or its "
              f"samples.", ""]
    return lines


def power_table(sweeps, codes):
    rows, names = [], []
    for corner in CORNERS:
        highest = figures_of(sweeps[("power_highest", corner)].folder)
        trimmed = figures_of(sweeps[("power_trim", corner)].folder)
        for name in ("pdc_low_mw", "pdc_high_mw"):
            for figures, what in ((highest, "power_highest"), (trimmed, "power_trim")):
                if name not in figures:
                    raise DatasheetError(f"the {what} run at {corner} printed no {name}")
        rows.append([corner, f"{codes[corner][0]} / {codes[corner][1]}",
                     f"{trimmed['pdc_low_mw']:.2f}", f"{trimmed['pdc_high_mw']:.2f}",
                     f"{highest['pdc_low_mw']:.2f}", f"{highest['pdc_high_mw']:.2f}"])
        names += [sweeps[("power_highest", corner)].folder, sweeps[("power_trim", corner)].folder]
    header = ["corner", "trimmed codes (low / high)", "low, trimmed", "high, trimmed", "low, code 7", "high, code 7"]
    return list_table("Supply power in mW, both buffers included, bank 3, Vtune 0.55 V", header, rows) + [
        f"From the power bench's deck (code 7, run as power_highest) and the datasheet's power_trim bench (the trimmed codes of each corner's "
        f"tune run), each from a 2 ns transient of the oscillating macro with the {one_source(names)}.", ""]


def en_low_table(sweeps):
    rows, names = [], []
    for corner in CORNERS:
        folder = sweeps[("enlow", corner)].folder
        figures = figures_of(folder)
        for name in ("enlow_low_ua", "enlow_high_ua"):
            if name not in figures:
                raise DatasheetError(f"the enlow run at {corner} printed no {name}")
        vdd, _ = conditions(folder)
        rows.append([corner, f"{vdd:g}", f"{figures['enlow_low_ua']:.1f}", f"{figures['enlow_high_ua']:.1f}"])
        names.append(folder)
    return list_table("Supply current with en low, in uA", ["corner", "vcc (V)", "low band", "high band"], rows) + [
        f"Mean current from vcc over 2 to 3 ns of a transient with en held low, bank 3, bias code 4, "
        f"with the {one_source(names)}.", ""]


def tuning_tables(sweeps, typical_codes, model_note):
    pushing = {band: read_points(sweeps[(f"pushing_{name}", "tt")].folder / "points.csv") for band, name in BANDS.items()}
    tuning = {band: read_points(sweeps[(f"tuning_{name}", "tt")].folder / "points.csv") for band, name in BANDS.items()}
    lines = []
    for band, name in BANDS.items():
        rows = []
        for bank in CODES:
            push, drift = pushing_and_drift(pushing[band], band, bank)
            _, (gain,) = kvco(KVCO_VTUNE, [pick(tuning[band], band, bank, vtune=vtune) for vtune in KVCO_VTUNE])
            rows.append([str(bank), f"{pick(pushing[band], band, bank):.3f}", f"{gain:.2f}",
                         model_kvco(band, bank, typical_codes[band]) or model_note[0], f"{push:.2f}", f"{drift:.2f}"])
        lines += list_table(f"{name.capitalize()} band at bias code {typical_codes[band]}, typical process",
                            ["bank", "GHz at 0.55 V", "Kvco (GHz/V)", "Kvco, model", "pushing (GHz/V)", "drift (MHz/C)"],
                            rows)
    folders = [sweeps[(f"{kind}_{name}", "tt")].folder for kind in ("pushing", "tuning") for name in BANDS.values()]
    lines += [f"Kvco is the difference of the frequencies at Vtune {KVCO_VTUNE[0]} and {KVCO_VTUNE[1]} V at 1.2 V "
              f"and 27 C. Pushing is the least-squares slope over {', '.join(f'{v:g}' for v in PUSHING_VDD)} V at "
              f"27 C, and drift the slope over {', '.join(f'{t:g}' for t in DRIFT_TEMP)} C at 1.2 V, both at Vtune "
              f"0.55 V. Every point is a 1.5 ns transient of the macro with Vtune forced through 100 ohm, "
              f"with the {one_source(folders)}. "
              f"{model_note[1]}", ""]
    return lines


def harmonics_table(run):
    rows, folders = [], []
    for corner in CORNERS:
        folder = run.bench("osc", corner)
        folders.append(folder)
        cells = [corner]
        for name in BANDS.values():
            frequency, levels = osc_harmonics(folder / f"osc_{name}.data")
            cells += [f"{frequency / 1e9:.2f}"] + [f"{levels[order]:.1f}" for order in HARMONICS]
        rows.append(cells)
    header = ["corner", "low GHz", "low H2 (dBc)", "low H3 (dBc)", "high GHz", "high H2 (dBc)", "high H3 (dBc)"]
    return list_table("Harmonics of outp at the power-up codes", header, rows) + [
        f"From the osc bench's outp waveform over 1.5 to 2 ns, with the {one_source(folders)}.", ""]


def phase_noise_table(run):
    rows, folders, curves = [], [], {}
    for corner in CORNERS:
        folder = run.bench("noise", corner)
        folders.append(folder)
        _, temperature = conditions(folder)
        f0, curve = leeson_curve(folder, temperature)
        curves[corner] = curve
        rows.append([corner, f"{f0 / 1e9:.2f}"] + [f"{curve[offset]:.1f}" for offset in OFFSETS_HZ])
    header = ["corner", "GHz"] + [offset_text(offset) for offset in OFFSETS_HZ]
    lines = list_table("Phase noise in dBc/Hz against offset, Leeson estimate, low band at the power-up codes",
                       header, rows)
    lines += [f"A Leeson estimate from the tank's Q and Rp, the oscillating amplitude and the noise factor of the "
              f".noise run at the operating point (noise bench, {one_source(folders)}). It falls at 20 dB a "
              f"decade, because flicker noise upconversion is left out.", ""]
    return lines, curves


def offset_text(offset):
    return f"{offset / 1e6:g} MHz" if offset >= 1e6 else f"{offset / 1e3:g} kHz"


def startup_table(run):
    rows, folders = [], []
    found = run.values.get("startup", {})
    for corner in CORNERS:
        folder = run.bench("startup", corner)
        folders.append(folder)
        figures = figures_of(folder)
        if corner not in found:
            raise DatasheetError(f"row startup has no value at {corner}")
        settle = [f"{figures[name]:.2f}" if name in figures else "not printed"
                  for name in ("tgate_settle_ns", "vbuf_settle_ns")]
        codes = trim_codes(folder)
        rows.append([corner, f"{codes[0]} / {codes[1]}", f"{found[corner]:.2f}"] + settle)
    header = ["corner", "trimmed codes", "settle_pct (%)", "tail gate 2% (ns)", "vbuf 2% (ns)"]
    final = [1e9 * edge for edge in startup.FINAL]
    halt = 1e9 * (startup.PAUSE.time - startup.EN_TIME)
    return list_table("Start-up after en", header, rows) + [
        f"settle_pct is the largest error of any cycle's amplitude from 5 ns after en to {final[0]:g} ns against its "
        f"mean over {final[0]:g} to {final[1]:g} ns, the worse of outp and the tank, at each band's trimmed bias code "
        f"and weakest bank (startup bench, {one_source(folders)}). 100% means a core that has not started by 5 ns "
        f"after en, and an en step whose tank has not started {halt:g} ns after en ends there and reads 100%. The "
        f"bench prints no settling time for a bias node in a band whose core has not started by the end of its run.", ""]


def pending_table(pending):
    return list_table("Open items", ["item", "state and best figure"], [[key, reason] for key, reason in pending])


def sweep_cost(sweeps):
    rows, total_ns, total_s = [], 0.0, 0.0
    for sweep in sweeps:
        nanoseconds = simulated_ns(sweep.folder)
        total_ns += nanoseconds
        total_s += sweep.wall or 0.0
        rows.append([sweep.bench, sweep.corner, f"{sweep.wall:.0f}" if sweep.wall is not None else "", f"{nanoseconds:.1f}"])
    rows.append(["all sweeps", "all corners", f"{total_s:.0f}", f"{total_ns:.1f}"])
    return list_table("Datasheet sweeps", ["bench", "corner", "wall time (s)", "simulated (ns)"], rows)


# model hook

def model_available():
    return MODEL_PARAMS.exists() and MODEL_CODE.exists()


def model_kvco(band, bank, bias, params=MODEL_PARAMS):
    """The model's Kvco over the table's Vtune pair at 1.2 V, as text, or None when the model is absent."""
    if not model_available():
        return None
    from rivertune import model
    values = model.read_params(params)
    _, (gain,) = kvco(KVCO_VTUNE, [model.frequency_ghz(values, band, bank, bias, vtune, 1.2) for vtune in KVCO_VTUNE])
    return f"{gain:.2f}"


def overlay_model(axes, band, banks, vtunes, quantity="frequency", params=MODEL_PARAMS):
    """Draw the model's lines over the transistor points, once the model exists.

    The model module is expected to offer read_params(path) and frequency_ghz(params, band, bank, bias, vtune,
    vcc). Returns False when the model or its parameters are absent; a model that is present but lacks
    those functions raises, so that a plot never quietly drops its model.
    """
    if not model_available():
        return False
    from rivertune import model
    for name in ("read_params", "frequency_ghz"):
        if not hasattr(model, name):
            raise DatasheetError(f"rivertune/model.py has no {name}(), so its lines can't be drawn")
    values = model.read_params(params)
    grid = np.linspace(min(vtunes), max(vtunes), 71)
    for bank, bias in banks:
        curve = np.array([model.frequency_ghz(values, band, bank, bias, vtune, 1.2) for vtune in grid])
        if quantity == "kvco":
            middle, gain = kvco(grid, curve)
            axes.plot(middle, gain, "-", linewidth=0.8, color=f"C{bank}")
        else:
            axes.plot(grid, curve, "-", linewidth=0.8, color=f"C{bank}")
    return True


# plots

def save(figure, path):
    figure.savefig(path, dpi=80)
    import matplotlib.pyplot as pyplot
    pyplot.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_BYTES}")


def figure_pair(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.2))
    figure.suptitle(title, fontsize=9)
    return figure, axes


def style(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.set_title(title, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)


def tuning_points(sweeps, band, ends):
    """{bank: [(Vtune, GHz)]} at 1.2 V and 27 C: the tune run's ends and the sweeps' inner points."""
    name = BANDS[band]
    points = read_points(sweeps[(f"tuning_{name}", "tt")].folder / "points.csv")
    points += [point for point in read_points(sweeps[(f"pushing_{name}", "tt")].folder / "points.csv")
               if math.isclose(point["vdd"], 1.2) and math.isclose(point["temp"], 27.0)]
    curves = {}
    for bank in CODES:
        chosen = sorted([(point["vtune"], point["frequency_ghz"]) for point in points
                         if point["bank"] == bank and point["frequency_ghz"] is not None] + ends[band][bank])
        if len(chosen) < 2:
            raise DatasheetError(f"{name} band bank {bank}: fewer than two oscillating Vtune points")
        curves[bank] = chosen
    return curves, points[0]["bias"]


def plot_tuning(sweeps, tune_folder, path, kvco_path, label):
    figure, axes = figure_pair(f"Frequency against Vtune, typical, 1.2 V, 27 C, trimmed bias ({label})")
    gain_figure, gain_axes = figure_pair(f"Kvco against Vtune, typical, 1.2 V, 27 C, trimmed bias ({label})")
    drawn, ends = [], code_ends(tune_folder)
    for band, name in BANDS.items():
        curves, bias = tuning_points(sweeps, band, ends)
        for bank, curve in curves.items():
            vtunes, frequencies = zip(*curve)
            axes[band].plot(vtunes, frequencies, "o", markersize=3, color=f"C{bank}", label=f"bank {bank}")
            middle, gain = kvco(vtunes, frequencies)
            gain_axes[band].plot(middle, gain, "o-", markersize=3, linewidth=0.5, color=f"C{bank}", label=f"bank {bank}")
        banks = [(bank, bias) for bank in CODES]
        drawn.append(overlay_model(axes[band], band, banks, [0.2, 0.9]))
        overlay_model(gain_axes[band], band, banks, [0.2, 0.9], quantity="kvco")
        style(axes[band], "Vtune (V)", "GHz", f"{name} band, bias code {bias}")
        style(gain_axes[band], "Vtune (V)", "GHz/V", f"{name} band, bias code {bias}")
    axes[1].legend(fontsize=6, ncol=2)
    gain_axes[1].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    gain_figure.tight_layout()
    save(figure, path)
    save(gain_figure, kvco_path)
    return all(drawn)


def plot_band_power(folder, path, label):
    points = band_power(folder)
    figure, axes = figure_pair(f"Output power into 50 ohm at the trimmed code, typical ({label})")
    for band, name in BANDS.items():
        frequencies, powers = zip(*points[band])
        axes[band].plot(frequencies, powers, "o", markersize=3)
        for edge in {0: (24.25, 27.5), 1: (37.0, 40.0)}[band]:
            axes[band].axvline(edge, linewidth=0.6, color="grey")
        axes[band].axhline(-10, linewidth=0.6, color="red")
        style(axes[band], "GHz", "dBm", f"{name} band")
    figure.tight_layout()
    save(figure, path)


def slowest_corner(run):
    found = run.values.get("startup", {})
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise DatasheetError(f"row startup has no value at {', '.join(missing)}")
    return max(CORNERS, key=lambda corner: found[corner])


def en_steps(folder):
    """The two en-step waveform files of a startup run, low band first."""
    steps = sorted(Path(folder).glob("run*.data"))
    if len(steps) != 2:
        raise DatasheetError(f"{folder} holds {len(steps)} en-step waveform files, not 2")
    return dict(zip(BANDS, steps))


def plot_startup(run, path):
    corner = slowest_corner(run)
    folder = run.bench("startup", corner)
    figure, axes = figure_pair(f"Tank amplitude after en at {corner} ({run.name(folder)}, {source(folder)})")
    for band, data in en_steps(folder).items():
        table = measure.read_table(data, startup.WAVES)
        amplitudes = measure.cycle_amplitudes(table["time"], table["tankp"] - table["tankn"])
        if not amplitudes:
            raise DatasheetError(f"{data} has no whole cycle of the tank")
        centres, values = zip(*amplitudes)
        centres = (np.array(centres) - startup.EN_TIME) * 1e9
        axes[band].plot(centres, values, linewidth=0.8)
        final = [value for centre, value in amplitudes if startup.FINAL[0] <= centre <= startup.FINAL[1]]
        if final:
            level = float(np.mean(final))
            for share in (0.9, 1.1):
                axes[band].axhline(share * level, linewidth=0.5, color="grey", linestyle="--")
        axes[band].axvline(5, linewidth=0.6, color="red")
        style(axes[band], "time after en (ns)", "differential amplitude (V)", f"{BANDS[band]} band")
    figure.tight_layout()
    save(figure, path)
    return corner


def plot_phase_noise(curves, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(4.5, 3.2))
    for corner, curve in curves.items():
        offsets = sorted(curve)
        axes.semilogx(offsets, [curve[offset] for offset in offsets], "o-", markersize=3, linewidth=0.8, label=corner)
    axes.axhline(-92, linewidth=0.5, color="red")
    style(axes, "offset (Hz)", "dBc/Hz", f"Leeson estimate, low band ({label})")
    axes.legend(fontsize=6)
    figure.tight_layout()
    save(figure, path)


# the whole document

def check_run(run):
    """Read every part of the run that the document needs, so that a broken run stops before the sweeps."""
    characteristics(run, read_pending())
    harmonics_table(run)
    phase_noise_table(run)
    startup_table(run)
    band_power(run.bench("tune", "tt"))
    code_ends(run.bench("tune", "tt"))
    en_steps(run.bench("startup", slowest_corner(run)))


def generate(run, sweeps, codes, doc=DOC, command="python3 -m rivertune.datasheet", note=None,
             run_name="the sign-off run", sweep_name="the datasheet's sweeps"):
    """Tables and plots. run_name and sweep_name say which commit and command made each run, never a folder."""
    pending = read_pending()
    by_key = {(sweep.bench, sweep.corner): sweep for sweep in sweeps}
    label = run_name
    built = model_available()
    model_note = (("", "The model's column and lines come from model/params/tt.inc (make model), at the same "
                   "codes and conditions, and are drawn over the transistor points.") if built else
                  ("not built", "The Verilog-A model is not built yet, so no model figure is given."))

    lines = [f".. Generated by {command} from {run_name} and {sweep_name}. Do not edit.", ""]
    if note:
        lines += [f".. note:: {note}", ""]
    lines += heading("Electrical characteristics")
    lines += [f"Sign-off run: {run_name} (verdict {run.report['verdict']}).", ""]
    lines += characteristics(run, pending)
    lines += heading("Supply power")
    lines += [f"Sweeps: {sweep_name}.", ""]
    lines += power_table(by_key, codes)
    lines += heading("Current with en low")
    lines += [f"Sweeps: {sweep_name}.", ""]
    lines += en_low_table(by_key)
    lines += heading("Tuning, supply pushing and temperature drift")
    lines += [f"Sweeps: {sweep_name}.", ""]
    lines += tuning_tables(by_key, codes["tt"], model_note)
    lines += [".. image:: datasheet_tuning.png", "", ".. image:: datasheet_kvco.png", ""]
    lines += heading("Output power across each band")
    lines += [f"Both Vtune ends of every bank code and the edge searches of the tune run at typical "
              f"(``{run.name(run.bench('tune', 'tt'))}``, {source(run.bench('tune', 'tt'))}), at the trimmed codes.", "",
              ".. image:: datasheet_pout.png", ""]
    lines += heading("Harmonics")
    lines += harmonics_table(run)
    lines += heading("Start-up")
    lines += startup_table(run)
    lines += heading("Phase noise")
    noise_lines, curves = phase_noise_table(run)
    lines += noise_lines + [".. image:: datasheet_phase_noise.png", ""]
    lines += [MARK, ""]
    lines += heading("Open items")
    lines += pending_table(pending)
    lines += heading("Runs behind the sweeps")
    lines += sweep_cost(sweeps)

    doc = Path(doc)
    plot_tuning(by_key, run.bench("tune", "tt"), doc / "datasheet_tuning.png", doc / "datasheet_kvco.png",
                f"{sweep_name} and the tune run")
    plot_band_power(run.bench("tune", "tt"), doc / "datasheet_pout.png", label)
    corner = plot_startup(run, doc / "datasheet_startup.png")
    plot_phase_noise(curves, doc / "datasheet_phase_noise.png", label)
    index = lines.index(heading("Phase noise")[0])
    lines[index:index] = [f"The start-up at {corner}, the corner with the largest settle_pct:", "",
                          ".. image:: datasheet_startup.png", ""]
    layout = doc / "vco_core_layout.png"
    if not layout.exists() or layout.stat().st_size > PLOT_BYTES:
        raise DatasheetError(f"{layout} is missing or over {PLOT_BYTES} bytes")
    (doc / TABLES).write_text("\n".join(lines).rstrip() + "\n")
    return doc / TABLES


def head_commit():
    """Short hash of the checkout that runs the sweeps, with a mark when it holds uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git can't name the checkout's commit: {error}") from None
    return commit + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivertune.datasheet")
    parser.add_argument("run", nargs="?", default="build/signoff/rivertune", help="folder of a whole sign-off run")
    parser.add_argument("--sweeps", default="build/datasheet", help="folder for the datasheet's own sweeps")
    parser.add_argument("--reuse", action="store_true", help="keep sweeps that finished with the same command")
    parser.add_argument("--doc", default=str(DOC), help="folder for the tables and plots")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=PARALLEL, help="sweeps run side by side")
    parser.add_argument("--note", help="a paragraph printed above the tables, for a run that is not a whole CI run")
    parser.add_argument("--run-commit", required=True, help="commit of the sign-off run, which names it in the tables")
    parser.add_argument("--run-command", default=".ci/run on a clean clone", help="command that made the sign-off run")
    arguments = parser.parse_args(argv)
    if not arguments.run_commit.strip():
        print("datasheet: error: --run-commit must name the sign-off run's commit", file=sys.stderr)
        return 2
    try:
        run = Run(arguments.run)
        check_run(run)
        folder = Path(arguments.sweeps)
        folder.mkdir(parents=True, exist_ok=True)
        config, sweeps, codes = plan_sweeps(run, folder)
        run_sweeps(config, sweeps, arguments.reuse, arguments.jobs)
        written = generate(run, sweeps, codes, arguments.doc,
                           command=f"rivertune/datasheet.py (make datasheet{' with --reuse' * arguments.reuse})",
                           note=arguments.note,
                           run_name=f"the sign-off run ({arguments.run_command}) at commit {arguments.run_commit}",
                           sweep_name=f"the sweeps of make datasheet at commit {head_commit()}")
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
