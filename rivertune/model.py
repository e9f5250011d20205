"""Model bench: the production trim, transistor runs at the trimmed codes, a fit of the Verilog-A model and its error.

The two bands run side by side as two ngspice processes, each with its own runner and folder. The fit is a
Levenberg-Marquardt loop per band on the relative frequency error, started from a grid over the varactor's
midpoint, width and (low band) f_sr on which the capacitances are linear. The fitted parameters go into a
.model card, and the compiled model is then run through ngspice at every point and held against the transistors.
"""

import math
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from rivertune import measure, runner, tester, trim
from rivertune.tester import BANDS


class FitError(ValueError):
    """Points that can't be fitted, or a fit that is singular or does not converge."""


def coil_values(path=Path(__file__).resolve().parent.parent / "cells" / "coils.spice"):
    """(L1, L2) of the tank coil model, read from its subcircuit's defaults so that the model can't drift from it."""
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"cannot read the coil model {path}: {error.strerror}") from None
    found = re.search(r"^\.subckt\s+tank_coil\b.*\bl1=([0-9.]+)p\s+l2=([0-9.]+)p", text, re.M | re.I)
    if found is None:
        raise FitError(f"{path} has no tank_coil with l1 and l2 in pH")
    return float(found.group(1)) * 1e-12, float(found.group(2)) * 1e-12


# coil model, never fitted
L1, L2 = coil_values()

VTUNE_ENDS = (0.2, 0.9)
CODES = range(8)

# Five Vtune values at one bank fix the varactor's step, midpoint and width. Bank 0 has the most
# relative tuning, and the trim has run it at 0.55 V already.
SHAPE_BANK = 0
SHAPE_VTUNE = (0.2, 0.375, 0.55, 0.725, 0.9)

MODEL_NAME = "rivertune_fit"
MODULE = "rivertune_model"
PLAUSIBLE_GHZ = (5.0, 100.0)

# fit limits
ITERATIONS = 1000
# The tail's cut at banks 0 to 3 moves the frequency by 0.1 to 0.6%. A bank[2] step far beyond that is a
# mis-sized bank MSB, which must stay visible as model error, so such a step is not kept.
BANK_STEP_LIMIT = 0.02
CONDITION_LIMIT = 1e7
GRID_VMID = np.linspace(-0.2, 1.2, 29)
GRID_VWIDTH = np.geomspace(0.03, 1.0, 25)
GRID_FSR = np.linspace(1.05, 3.0, 40)

# parameters fitted in each band, and their units in the Jacobian
SHAPE = ("c0", "c_lsb", "c_step", "v_mid", "v_width")
UNITS = {"c0": 1e-15, "c_lsb": 1e-15, "c_step": 1e-15, "v_mid": 1.0, "v_width": 1.0, "bank_step": 1e-2, "f_sr": 1e9}

DEFAULTS = {
    "l1": L1, "l2": L2, "f_sr": 45e9,
    "c0_low": 190e-15, "c_lsb_low": 14e-15, "c_step_low": 40e-15, "v_mid_low": 0.6, "v_width_low": 0.2,
    "c0_high": 190e-15, "c_lsb_high": 14e-15, "c_step_high": 40e-15, "v_mid_high": 0.6, "v_width_high": 0.2,
    "c0_vcc_low": 0.0, "c0_temp_low": 0.0, "c0_vcc_high": 0.0, "c0_temp_high": 0.0,
    "vcc_nom": 1.2, "temp_nom": 27.0,
    "bias_trim_low": 4, "bias_down_low": 0.0, "bias_up_low": 0.0,
    "bias_trim_high": 4, "bias_down_high": 0.0, "bias_up_high": 0.0,
    "bank_step_low": 0.0, "bank_step_high": 0.0,
}
INTEGERS = ("bias_trim_low", "bias_trim_high")
# cards written before the bank[2] step lack these, which then read as their defaults
OPTIONAL = ("bank_step_low", "bank_step_high")
SUFFIX = {0: "low", 1: "high"}

Point = namedtuple("Point", "band bank bias vtune frequency_ghz")


# equation

def frequency_ghz(params, band, bank, bias, vtune, vcc, temp=None):
    """The model's frequency in GHz, as model/rivertune.va computes it."""
    p = DEFAULTS | params
    s = SUFFIX[band]
    temp = p["temp_nom"] if temp is None else temp
    c0 = p[f"c0_{s}"] * (1 + p[f"c0_vcc_{s}"] * (vcc - p["vcc_nom"]) + p[f"c0_temp_{s}"] * (temp - p["temp_nom"]))
    cap = (c0 + bank * p[f"c_lsb_{s}"]
           + p[f"c_step_{s}"] * (1 + np.tanh((vtune - p[f"v_mid_{s}"]) / p[f"v_width_{s}"])) / 2)
    k = 1 / (4 * math.pi ** 2 * cap)
    if band == 1:
        f2 = k / p["l1"]
    else:
        fsr2 = p["f_sr"] ** 2
        b = fsr2 * (p["l1"] + p["l2"]) + k
        f2 = 2 * k * fsr2 / (b + np.sqrt(b * b - 4 * p["l1"] * k * fsr2))
    offset = bias - p[f"bias_trim_{s}"]
    term = p[f"bias_down_{s}"] * min(offset, 0) + p[f"bias_up_{s}"] * max(offset, 0)
    step = p[f"bank_step_{s}"] * (1 - (bank >> 2 & 1))
    return np.sqrt(f2) * (1 + term + step) / 1e9


def capacitance(frequency_hz, band, f_sr, l1=L1, l2=L2):
    """Tank capacitance that resonates at frequency_hz with the band's inductance."""
    frequency_hz = np.asarray(frequency_hz, float)
    inductance = l1 if band == 1 else l1 + l2 / (1 - (frequency_hz / f_sr) ** 2)
    return 1 / (4 * math.pi ** 2 * frequency_hz ** 2 * inductance)


# fit input

def check_points(points, band, bias, vcc):
    """The band's points at its trimmed bias, sorted, or FitError naming what is wrong."""
    name = SUFFIX[band]
    low, high = PLAUSIBLE_GHZ
    if not math.isfinite(vcc) or not 0.5 < vcc < 2.0:
        raise FitError(f"{name} band: supply {vcc} V is not a plausible vcc")
    chosen, seen = [], set()
    for point in points:
        if point.band != band:
            continue
        where = f"{name} band, bank {point.bank}, bias {point.bias}, Vtune {point.vtune} V"
        if point.bank not in CODES or point.bias not in CODES:
            raise FitError(f"{where}: bank and bias are integers from 0 to 7")
        if not isinstance(point.vtune, (int, float)) or not math.isfinite(point.vtune):
            raise FitError(f"{where}: Vtune is not a finite number")
        frequency = point.frequency_ghz
        if frequency is None:
            raise FitError(f"{where}: no frequency, the tank does not swing")
        if not isinstance(frequency, (int, float)) or not math.isfinite(frequency):
            raise FitError(f"{where}: frequency {frequency} is not a finite number")
        if frequency >= 1000:
            raise FitError(f"{where}: frequency {frequency:g} looks like MHz (or Hz), not GHz")
        if not low <= frequency <= high:
            raise FitError(f"{where}: frequency {frequency:g} GHz is outside the plausible {low:g} to {high:g} GHz")
        if point.bias != bias:
            continue
        key = (point.bank, round(point.vtune, 6))
        if key in seen:
            raise FitError(f"{where}: given twice")
        seen.add(key)
        chosen.append(point)
    needed = [(bank, vtune) for bank in CODES for vtune in VTUNE_ENDS]
    needed += [(SHAPE_BANK, vtune) for vtune in SHAPE_VTUNE if vtune not in VTUNE_ENDS]
    missing = [f"bank {bank} at {vtune:g} V" for bank, vtune in needed if (bank, round(vtune, 6)) not in seen]
    if missing:
        raise FitError(f"{name} band at bias {bias}: no point at {', '.join(missing)}")
    return sorted(chosen, key=lambda point: (point.bank, point.vtune))


# fit

def fitted_names(band, step=True):
    return SHAPE + (("f_sr",) if band == 0 else ()) + (("bank_step",) if step else ())


def unpack(vector, band, names=None):
    """Parameters of one band from its scaled fit vector."""
    params = {}
    for name, value in zip(names or fitted_names(band), vector):
        key = name if name == "f_sr" else f"{name}_{SUFFIX[band]}"
        params[key] = float(value) * UNITS[name]
    return params


def residuals(vector, points, band, vcc, names=None):
    params = unpack(vector, band, names)
    model = np.array([frequency_ghz(params, band, point.bank, point.bias, point.vtune, vcc) for point in points])
    measured = np.array([point.frequency_ghz for point in points])
    return model / measured - 1


def jacobian(vector, points, band, vcc, names=None):
    columns = []
    for index in range(len(vector)):
        step = 1e-6 * max(1.0, abs(vector[index]))
        upper, lower = vector.copy(), vector.copy()
        upper[index] += step
        lower[index] -= step
        columns.append((residuals(upper, points, band, vcc, names)
                        - residuals(lower, points, band, vcc, names)) / (2 * step))
    return np.column_stack(columns)


def start(points, band):
    """Starting vector without the bank[2] step: the best grid node, with the capacitances solved linearly at
    each node."""
    frequencies = np.array([point.frequency_ghz for point in points]) * 1e9
    banks = np.array([point.bank for point in points], float)
    vtunes = np.array([point.vtune for point in points], float)
    resonances = GRID_FSR * frequencies.max() if band == 0 else [None]
    mids, widths = (grid.ravel() for grid in np.meshgrid(GRID_VMID, GRID_VWIDTH, indexing="ij"))
    steps = (1 + np.tanh((vtunes[None, :] - mids[:, None]) / widths[:, None])) / 2
    best = None
    for f_sr in resonances:
        target = capacitance(frequencies, band, f_sr if f_sr is not None else 1.0)
        # relative capacitance error, normal equations of every grid node at once
        basis = np.stack([np.broadcast_to(np.ones_like(banks), steps.shape), np.broadcast_to(banks, steps.shape),
                          steps], axis=2) / target[None, :, None]
        normal = np.einsum("gni,gnj->gij", basis, basis)
        right = basis.sum(axis=1)
        usable = np.abs(np.linalg.det(normal)) > 1e-30 * np.max(np.abs(normal), axis=(1, 2)) ** 3
        solutions = np.zeros_like(right)
        solutions[usable] = np.linalg.solve(normal[usable], right[usable][:, :, None])[:, :, 0]
        costs = np.sum((np.einsum("gni,gi->gn", basis, solutions) - 1) ** 2, axis=1)
        costs[~usable | np.any(solutions <= 0, axis=1)] = np.inf
        node = int(np.argmin(costs))
        if np.isfinite(costs[node]) and (best is None or costs[node] < best[0]):
            best = (costs[node], solutions[node], mids[node], widths[node], f_sr)
    if best is None:
        raise FitError(f"{SUFFIX[band]} band: no grid node gives positive capacitances, so the points don't "
                       f"fall with the bank code and with Vtune as the tank would")
    _, solution, v_mid, v_width, f_sr = best
    vector = [solution[0] / UNITS["c0"], solution[1] / UNITS["c_lsb"], solution[2] / UNITS["c_step"], v_mid, v_width]
    if band == 0:
        vector.append(f_sr / UNITS["f_sr"])
    return np.array(vector, float)


Fit = namedtuple("Fit", "params singular residuals iterations")


def solve(points, band, vcc, vector, names):
    """(vector, residuals, iterations) of a Levenberg-Marquardt loop over the named parameters from vector."""
    name = SUFFIX[band]
    error = residuals(vector, points, band, vcc, names)
    cost = float(error @ error)
    damping = 1e-3
    converged = False
    for iteration in range(1, ITERATIONS + 1):
        matrix = jacobian(vector, points, band, vcc, names)

        # converged once a full Gauss-Newton step could lower the cost by no more than a part in 1e10
        newton, *_ = np.linalg.lstsq(matrix, -error, rcond=None)
        if float(np.sum((matrix @ newton) ** 2)) <= 1e-10 * cost + 1e-28:
            converged = True
            break

        # damped steps, until one lowers the cost
        normal = matrix.T @ matrix
        gradient = matrix.T @ error
        while damping < 1e12:
            try:
                trial = vector - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            except np.linalg.LinAlgError:
                raise FitError(f"{name} band: the fit is singular, a parameter has no effect on any point") from None
            trial_error = residuals(trial, points, band, vcc, names)
            trial_cost = float(trial_error @ trial_error)
            if np.all(np.isfinite(trial_error)) and trial_cost < cost:
                vector, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
        else:
            break
    if not converged:
        # name the parameters along the weakest direction, which is where such a fit wanders
        _, singular, directions = np.linalg.svd(jacobian(vector, points, band, vcc, names), full_matrices=False)
        weakest = [names[index] for index in np.argsort(-np.abs(directions[-1]))[:2]]
        raise FitError(f"{name} band: the fit did not converge in {iteration} iterations (rms error "
                       f"{100 * math.sqrt(cost / len(points)):.3g}%); the points hardly fix {' and '.join(weakest)} "
                       f"(smallest singular value {singular[-1]:.3g}), now at "
                       f"{', '.join(f'{key} {value:.4g}' for key, value in unpack(vector, band, names).items())}")
    return vector, error, iteration


def fit_band(points, band, bias, vcc):
    """Least-squares fit of one band's shape parameters at its trimmed bias, by Levenberg-Marquardt.

    The band is fitted without the bank[2] step first, as the grid's start has none, and then with it from
    there. When the second fit fails or ends on a step beyond BANK_STEP_LIMIT, the first one stands.
    """
    points = check_points(points, band, bias, vcc)
    name = SUFFIX[band]
    plain = fitted_names(band, step=False)
    vector, error, iterations = solve(points, band, vcc, start(points, band), plain)

    names = fitted_names(band)
    try:
        stepped, stepped_error, more = solve(points, band, vcc, np.append(vector, 0.0), names)
    except FitError as failure:
        names = plain
        print(f"# {name} fit: no fit with a bank[2] step ({failure}), so the band is fitted without it", flush=True)
    else:
        step = stepped[-1] * UNITS["bank_step"]
        if abs(step) <= BANK_STEP_LIMIT:
            vector, error, iterations = stepped, stepped_error, iterations + more
        else:
            names = plain
            print(f"# {name} fit: a bank[2] step of {100 * step:.2f}% is beyond the tail's "
                  f"{100 * BANK_STEP_LIMIT:g}%, so the band is fitted without it", flush=True)

    matrix = jacobian(vector, points, band, vcc, names)
    singular = np.linalg.svd(matrix, compute_uv=False)
    if not np.all(np.isfinite(singular)) or singular[-1] <= singular[0] / CONDITION_LIMIT:
        raise FitError(f"{name} band: the fit is singular, singular values "
                       f"{' '.join(f'{value:.3g}' for value in singular)}")
    params = unpack(vector, band, names)
    if params[f"v_width_{name}"] <= 0 or params[f"c_step_{name}"] < 0:
        raise FitError(f"{name} band: the fit ended on a varactor step of {params[f'c_step_{name}'] * 1e15:.3g} fF "
                       f"and width {params[f'v_width_{name}']:.3g} V, which no varactor has")
    params[f"bias_trim_{name}"] = bias
    params.setdefault(f"bank_step_{name}", 0.0)
    return Fit(params, singular, dict(zip(((p.bank, p.vtune) for p in points), error)), iterations)


def fit_bias(records, band, bias, bank_step=0.0):
    """(parameters, points used) of the bias term, from the trim's runs at the other bias codes.

    Each run is held against the trim's own run at the trimmed code, the same bank and the same Vtune,
    so that only the ratio enters and the trim's supply and temperature drop out. bank_step is the band's
    fitted bank[2] step, which the ratio of banks 0 to 3 divides by.
    """
    name = SUFFIX[band]
    reference = {(r.bank, r.vtune): r.frequency_ghz for r in records if r.band == band and r.bias == bias}
    rows, targets, used = [], [], []
    for record in records:
        if record.band != band or record.bias == bias:
            continue
        base = reference.get((record.bank, record.vtune))
        if base is None:
            raise FitError(f"{name} band: the trim ran bank {record.bank} at bias {record.bias} but not at the "
                           f"trimmed code {bias}")
        if record.frequency_ghz is None:
            print(f"# {name} bias {record.bias} bank {record.bank}: the tank does not swing, left out of the bias "
                  f"term", flush=True)
            continue
        offset = record.bias - bias
        scale = 1 + bank_step * (1 - (record.bank >> 2 & 1))
        rows.append((min(offset, 0) / scale, max(offset, 0) / scale))
        targets.append(record.frequency_ghz / base - 1)
        used.append(record)
    params = {f"bias_trim_{name}": bias, f"bias_down_{name}": 0.0, f"bias_up_{name}": 0.0}
    if not rows:
        raise FitError(f"{name} band: the trim ran no live code but the trimmed one, so the bias term has no data")
    rows, targets = np.array(rows, float), np.array(targets)
    # a side with no code run stays at zero slope
    sides = [index for index in range(2) if np.any(rows[:, index] != 0)]
    solution, *_ = np.linalg.lstsq(rows[:, sides], targets, rcond=None)
    for index, value in zip(sides, solution):
        params[f"bias_{('down', 'up')[index]}_{name}"] = float(value)
    return params, used


# model card and the compiled model

def model_card(params, title):
    """A .model card of the OSDI model with every parameter, under a title line."""
    lines = [f"* {title}", f".model {MODEL_NAME} {MODULE}"]
    for key in DEFAULTS:
        value = (DEFAULTS | params)[key]
        text = str(int(value)) if key in INTEGERS else f"{float(value):.10g}"
        lines.append(f"+ {key}={text}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """Parameters of a .model card written by model_card, as a dict for frequency_ghz."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not lines or lines[0].split()[:3] != [".model", MODEL_NAME, MODULE]:
        raise FitError(f"{path} does not start with a .model card of {MODULE}")
    params = {}
    for line in lines[1:]:
        if not line.startswith("+"):
            raise FitError(f"{path}: {line!r} is not a continuation of the .model card")
        for word in line[1:].split():
            key, _, value = word.partition("=")
            if key not in DEFAULTS:
                raise FitError(f"{path}: unknown parameter {key!r}")
            try:
                params[key] = int(value) if key in INTEGERS else float(value)
            except ValueError:
                raise FitError(f"{path}: {key} {value!r} is not a number") from None
    missing = [key for key in DEFAULTS if key not in params and key not in OPTIONAL]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return {key: DEFAULTS[key] for key in OPTIONAL} | params


PRINTED = re.compile(r"^v\(f(\d+)\)\s*=\s*(\S+)", re.I | re.M)


def model_deck(header, card, points):
    """A deck that runs the compiled model at each (band, bank, bias, vtune) and prints v(fN) in GHz."""
    lines = ["* rivertune model at the transistor runs' points", f".include {header}", f".include {card}",
             "vsupply vcc 0 {vdd}", "vhigh one 0 {vdd}", "vlow zero 0 0"]
    for index, (band, bank, bias, vtune) in enumerate(points):
        levels = ["one" if band else "zero"]
        levels += ["one" if bank >> bit & 1 else "zero" for bit in range(3)]
        levels += ["one" if bias >> bit & 1 else "zero" for bit in range(3)]
        lines.append(f"vtune{index} tune{index} 0 {vtune:g}")
        lines.append(f"nmodel{index} f{index} tune{index} {' '.join(levels)} vcc 0 {MODEL_NAME}")
    lines += [".control", "set num_threads=1", "set numdgt=10", "op"]
    lines += [f"print v(f{index})" for index in range(len(points))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_model(folder, name, header, card, points):
    """Frequencies in GHz of the compiled model at the points, from one ngspice operating point."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(model_deck(header, card, points))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    values = {int(index): text for index, text in PRINTED.findall(log)}
    if done.returncode != 0 or "rror" in log or len(values) != len(points):
        raise runner.SimulationError(f"the compiled model did not run at every point; see {Path(folder) / name}.log")
    try:
        result = [float(values[index]) for index in range(len(points))]
    except (KeyError, ValueError):
        raise runner.SimulationError(f"{name}.log has a model value that is not a number") from None
    if not all(math.isfinite(value) and value > 0 for value in result):
        raise runner.SimulationError(f"{name}.log has a model frequency that is not a positive number")
    return result


# transistor runs

class DeadTank(RuntimeError):
    """A run that the fit needs, whose tank does not swing."""


def band_runs(run, folder, name, reuse):
    """Trim one band, then run its points at the trimmed bias; (choice, trim records, points)."""
    band = BANDS[name][0]
    choices, records = tester.trim_bands(run, folder, names=(name,))
    bias = choices[name].code
    taken = {}
    if reuse:
        for r in records:
            if r.bias == bias:
                taken[(r.bank, r.vtune)] = r.frequency_ghz
    wanted = [(bank, vtune) for bank in CODES for vtune in VTUNE_ENDS]
    wanted += [(SHAPE_BANK, vtune) for vtune in SHAPE_VTUNE if vtune not in VTUNE_ENDS]
    for bank, vtune in wanted:
        if (bank, vtune) in taken:
            continue
        tone = run.tone(band=band, bank=bank, biascode=bias, vt=vtune)
        taken[(bank, vtune)] = None if tone.frequency is None else tone.frequency / 1e9
        heard = "no frequency" if tone.frequency is None else f"{tone.frequency / 1e9:.4f} GHz"
        print(f"# {name} run at bank {bank} bias {bias} Vtune {vtune:.3f} V: {heard}, tank swing {tone.swing:.3f} V",
              flush=True)
        if tone.frequency is None:
            raise DeadTank(f"{name} band, bank {bank}, bias {bias}, Vtune {vtune:g} V: the tank swings only "
                           f"{tone.swing:.3f} V, so the run gives no frequency")
    for (bank, vtune), frequency in taken.items():
        if frequency is None:
            raise DeadTank(f"{name} band, bank {bank}, bias {bias}, Vtune {vtune:g} V: the trim's run there "
                           f"gives no frequency")
    points = [Point(band, bank, bias, vtune, frequency) for (bank, vtune), frequency in taken.items()]
    return choices[name], records, points


def same_conditions(header_text):
    """True when the corner's header is the trim's, so that the trim's runs can stand for the bench's own."""
    lines = [line.strip() for line in header_text.strip().splitlines()]
    return [line.strip() for line in runner.trim_header(header_text).strip().splitlines()] == lines


def header_conditions(header_text):
    """(vdd, temp) of a corner's header."""
    supplies = re.findall(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", header_text, re.I | re.M)
    temps = re.findall(r"^\s*\.temp\s+(\S+)\s*$", header_text, re.I | re.M)
    if len(supplies) != 1 or len(temps) != 1:
        raise runner.SimulationError("the header needs exactly one '.temp' line and one '.param vdd=' line")
    try:
        return float(supplies[0]), float(temps[0])
    except ValueError:
        raise runner.SimulationError(f"the header's supply {supplies[0]} or temperature {temps[0]} is not a number") from None


def describe(point, model):
    error = 100 * (model / point.frequency_ghz - 1)
    return (f"# {SUFFIX[point.band]} bank {point.bank} bias {point.bias} Vtune {point.vtune:.3f} V: transistor "
            f"{point.frequency_ghz:.4f} GHz, model {model:.4f} GHz, {error:+.3f}%")


def figures():
    where = runner.environment()
    folder = where["folder"]
    header_text = where["header"].read_text()
    vcc, temp = header_conditions(header_text)
    reuse = same_conditions(header_text)

    # both bands at once, each in its own folder
    runners = runner.band_runners(where, BANDS)
    results = runner.side_by_side({name: lambda name=name: band_runs(runners[name], folder / name, name, reuse)
                                   for name in BANDS})
    transients = sum(run.count for run in runners.values())
    print(f"# {transients} transients, {sum(run.simulated for run in runners.values()):.1f} ns simulated", flush=True)

    # the points go to a file first, so that a fit that fails can be run again by hand
    lines = ["band,bank,bias,vtune,frequency_ghz"]
    lines += [f"{p.band},{p.bank},{p.bias},{p.vtune:g},{float(p.frequency_ghz)!r}" for _, _, points in results.values()
              for p in points]
    (folder / "model_points.csv").write_text("\n".join(lines) + "\n")

    # fit
    params, bias_points, fit_points = {}, [], []
    for name, (choice, records, points) in results.items():
        band = BANDS[name][0]
        fitted = fit_band(points, band, choice.code, vcc)
        params |= fitted.params
        singular = " ".join(f"{value:.4g}" for value in fitted.singular)
        print(f"# {name} fit: {fitted.iterations} iterations, singular values {singular} "
              f"(relative frequency per fF, V, GHz of f_sr and percent of bank step), condition "
              f"{fitted.singular[0] / fitted.singular[-1]:.3g}", flush=True)
        bias_params, used = fit_bias(records, band, choice.code, fitted.params[f"bank_step_{name}"])
        params |= bias_params
        bias_points += [(name, Point(r.band, r.bank, r.bias, r.vtune, r.frequency_ghz)) for r in used]
        fit_points += points
    params |= {"vcc_nom": vcc, "temp_nom": temp}
    for key in DEFAULTS:
        if key in params and key not in ("l1", "l2", "vcc_nom", "temp_nom"):
            print(f"# {key} = {params[key]:.6g}", flush=True)

    # compiled model at the same points
    card = folder / "model.inc"
    card.write_text(model_card(params, f"rivertune frequency model fitted by rivertune.model at {folder}"))
    keys = [(p.band, p.bank, p.bias, p.vtune) for p in fit_points]
    model = run_model(folder, "model_points", where["header"], card, keys)
    for point, value in zip(fit_points, model):
        python = frequency_ghz(params, point.band, point.bank, point.bias, point.vtune, vcc)
        if abs(value / python - 1) > 1e-6:
            raise runner.SimulationError(f"the compiled model gives {value:.6f} GHz where its equation gives "
                                         f"{python:.6f} GHz ({describe(point, value)[2:]})")
    errors = []
    for point, value in zip(fit_points, model):
        print(describe(point, value), flush=True)
        if point.vtune in VTUNE_ENDS:
            errors.append(abs(value / point.frequency_ghz - 1))

    # Kvco at the shape bank, from differences of the runs
    for name in BANDS:
        band = BANDS[name][0]
        curve = sorted((p.vtune, p.frequency_ghz, m) for p, m in zip(fit_points, model)
                       if p.band == band and p.bank == SHAPE_BANK)
        for (v0, t0, m0), (v1, t1, m1) in zip(curve[:-1], curve[1:]):
            print(f"# {name} Kvco bank {SHAPE_BANK} {v0:.3f} to {v1:.3f} V: transistor {(t1 - t0) / (v1 - v0):.3f} "
                  f"GHz/V, model {(m1 - m0) / (v1 - v0):.3f} GHz/V", flush=True)

    # bias term at the trim's runs, in the trim's own conditions
    trim_header = folder / "low" / "trim_header.spice"
    keys = [(p.band, p.bank, p.bias, p.vtune) for _, p in bias_points]
    bias_model = run_model(folder, "model_bias", trim_header, card, keys)
    bias_errors = []
    for (_, point), value in zip(bias_points, bias_model):
        print(describe(point, value), flush=True)
        bias_errors.append(abs(value / point.frequency_ghz - 1))

    return {"error_pct": 100 * max(errors), "error_bias_pct": 100 * max(bias_errors),
            "low_bias_code": results["low"][0].code, "high_bias_code": results["high"][0].code,
            "transients": transients}


def main():
    return runner.command("model", figures, (runner.SimulationError, measure.MeasureError, trim.TrimError,
                                             FitError, DeadTank, OSError))


if __name__ == "__main__":
    sys.exit(main())
