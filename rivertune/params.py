"""Model parameters at every corner and at the supply's and temperature's ends, from runs of the model bench."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rivertune import model

ROOT = Path(__file__).resolve().parent.parent
RUNS = {
    "tt": ("tt", None),
    "slow_cold": ("slow_cold", None),
    "slow_hot": ("slow_hot", None),
    "fast_hot": ("fast_hot", None),
    "tt_1v08": ("tt", "vdd=1.08"),
    "tt_1v32": ("tt", "vdd=1.32"),
    "tt_m20c": ("tt", "temp=-20"),
    "tt_85c": ("tt", "temp=85"),
}
# each bench run holds two ngspice processes
PARALLEL = 2
POINT = re.compile(r"^# (low|high) bank (\d) bias (\d) Vtune ([0-9.]+) V: transistor ([0-9.]+) GHz, model ([0-9.]+) GHz",
                   re.M)
FIGURE = re.compile(r"^(error_pct|error_bias_pct) = (\S+)$", re.M)


class ParamsError(RuntimeError):
    """A run that failed or left no parameters."""


def simulate(name, folder):
    corner, at = RUNS[name]
    command = ["signoff", "sim", "signoff/rivertune.toml", "model", "--corner", corner, "--samples", "0",
               "--out", str(folder / name)]
    if at:
        command += ["--at", at]
    (folder / f"{name}.commit").write_text(commit() + "\n")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    print(f"{name}: exit {done.returncode}", flush=True)
    return done.returncode


def read_run(folder, name):
    """(parameters, points, figures) of one run: the bench's own .model card and its printed lines."""
    cards = sorted((folder / name).glob("spec/model/*/model.inc"))
    if len(cards) != 1:
        raise ParamsError(f"{name}: {len(cards)} model.inc files under {folder / name}, not one")
    params = {}
    for line in cards[0].read_text().splitlines():
        found = re.match(r"^\+\s*(\w+)=(\S+)$", line)
        if found:
            params[found[1]] = float(found[2])
    missing = [key for key in model.DEFAULTS if key not in params and key not in model.OPTIONAL]
    if missing:
        raise ParamsError(f"{cards[0]}: no {', '.join(missing)}")
    params = {key: model.DEFAULTS[key] for key in model.OPTIONAL} | params
    log = (cards[0].parent / "command.log").read_text()
    points = {(band, int(bank), int(bias), float(vtune)): (float(transistor), float(fitted))
              for band, bank, bias, vtune, transistor, fitted in POINT.findall(log)}
    figures = {key: float(value) for key, value in FIGURE.findall(log)}
    if len(figures) != 2 or not points:
        raise ParamsError(f"{cards[0].parent / 'command.log'} has no model figures")
    return params, points, figures


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def run_commit(folder, name):
    """Commit that a run was made at, as written when it was started."""
    try:
        return (folder / f"{name}.commit").read_text().strip()
    except OSError:
        return "unknown"


# supply and temperature of each run on the typical die
CONDITIONS = {"tt": (1.2, 27), "tt_1v08": (1.08, 27), "tt_1v32": (1.32, 27), "tt_m20c": (1.2, -20), "tt_85c": (1.2, 85)}


def coefficients(runs):
    """C0's supply (1/V) and temperature (1/K) coefficients of each band.

    Each is the one value that best fits the typical model to the transistors' runs at the ends of its
    range, with every other parameter kept at typical. Differences of C0 between separate fits would
    also carry what the other parameters traded with it.
    """
    result = {}
    tt = runs["tt"][0]
    for kind, ends in (("vcc", ("tt_1v08", "tt_1v32")), ("temp", ("tt_m20c", "tt_85c"))):
        present = [name for name in ends if name in runs]
        if not present:
            continue
        for band, code in (("low", 0), ("high", 1)):
            key = f"c0_{kind}_{band}"
            points = [(name, point, transistor) for name in present
                      for point, (transistor, _) in runs[name][1].items()
                      if point[0] == band and point[2] == tt[f"bias_trim_{band}"]]

            def error(value):
                params = tt | {key: value}
                return np.array([model.frequency_ghz(params, code, bank, bias, vtune, *CONDITIONS[name]) / transistor - 1
                                 for name, (_, bank, bias, vtune), transistor in points])

            # the error is close to linear in the coefficient, so a few Newton steps settle it
            value = 0.0
            for _ in range(8):
                slope = (error(value + 1e-6) - error(value - 1e-6)) / 2e-6
                value -= float(slope @ error(value) / (slope @ slope))
            result[key] = value
    return result


def compare(runs, typical):
    """The transistors' pushing and drift at bank 0 and Vtune 0.55 V against the typical model's, where runs exist."""
    tt = runs["tt"][0] | typical
    print("band   figure at bank 0, Vtune 0.55 V, trimmed bias     transistors  model")
    for band, code in (("low", 0), ("high", 1)):
        key = next(key for key in runs["tt"][1] if key[0] == band and key[1] == model.SHAPE_BANK and key[3] == 0.55)
        _, bank, bias, vtune = key
        for low, high, condition in (("tt_1v08", "tt", ("vcc", 1.08, 1.2)), ("tt", "tt_1v32", ("vcc", 1.2, 1.32)),
                                     ("tt_m20c", "tt_85c", ("temp", -20, 85))):
            if low not in runs or high not in runs:
                continue
            kind, start, stop = condition
            measured = (runs[high][1][key][0] - runs[low][1][key][0]) / (stop - start)
            if kind == "vcc":
                fitted = (model.frequency_ghz(tt, code, bank, bias, vtune, stop)
                          - model.frequency_ghz(tt, code, bank, bias, vtune, start)) / (stop - start)
                print(f"{band:5s}  pushing {start:g} to {stop:g} V (GHz/V)                 {measured:9.3f}  {fitted:9.3f}")
            else:
                fitted = (model.frequency_ghz(tt, code, bank, bias, vtune, 1.2, temp=stop)
                          - model.frequency_ghz(tt, code, bank, bias, vtune, 1.2, temp=start)) / (stop - start)
                print(f"{band:5s}  drift {start:g} to {stop:g} C (MHz/K)                 {1e3 * measured:9.2f}  "
                      f"{1e3 * fitted:9.2f}")
        # at the power-up codes (bank 3, bias 4, Vtune 0.55 V), against 1.15 and 1.25 V as in the osc bench's runs
        pushing = (model.frequency_ghz(tt, code, 3, 4, 0.55, 1.25) - model.frequency_ghz(tt, code, 3, 4, 0.55, 1.15)) / 0.1
        print(f"{band:5s}  pushing at the power-up codes, 1.15 to 1.25 V (GHz/V)      model  {pushing:9.3f}")


def main(argv):
    folder = ROOT / "build" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    # --read writes the files from the runs already in build/model, running nothing
    names = [] if argv[1:] == ["--read"] else argv[1:] or list(RUNS)
    unknown = [name for name in names if name not in RUNS]
    if unknown:
        print(f"error: params: no run {', '.join(unknown)}; runs are {', '.join(RUNS)}", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        codes = dict(zip(names, pool.map(lambda name: simulate(name, folder), names)))

    # every run that fitted gets its file, even when another failed
    runs, failed = {}, [name for name, code in codes.items() if code]
    for name in RUNS:
        if name in failed:
            continue
        try:
            runs[name] = read_run(folder, name)
        except (ParamsError, OSError) as error:
            print(f"# {name}: {error}", flush=True)
            failed.append(name)
    typical = coefficients(runs) if "tt" in runs else {}
    out = ROOT / "model" / "params"
    out.mkdir(parents=True, exist_ok=True)
    for name, (params, _, figures) in runs.items():
        corner, at = RUNS[name]
        # the typical die's file carries C0's drift, every other file its own fit alone
        if name == "tt":
            params = params | typical
        where = corner + (f" with {at}" if at else "")
        title = (f"rivertune frequency model, written by rivertune.params (make model) from the model bench at {where}, "
                 f"build/model/{name}, commit {run_commit(folder, name)}; error_pct {figures['error_pct']:.3f}, "
                 f"error_bias_pct {figures['error_bias_pct']:.3f}")
        (out / f"{name}.inc").write_text(model.model_card(params, title))
    for name, (_, _, figures) in runs.items():
        print(f"{name}: error_pct {figures['error_pct']:.3f}, error_bias_pct {figures['error_bias_pct']:.3f}")
    if "tt" in runs:
        compare(runs, typical)
    for key, value in typical.items():
        print(f"{key} = {value:.5g}")
    if failed:
        print(f"error: params: no parameters from {', '.join(failed)}; C0's coefficients come only from the typical "
              f"die's runs that fitted; see build/model/NAME.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
