"""Model parameters at every corner and at the supply's and temperature's ends, from runs of the model bench."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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
    missing = [key for key in model.DEFAULTS if key not in params]
    if missing:
        raise ParamsError(f"{cards[0]}: no {', '.join(missing)}")
    log = (cards[0].parent / "command.log").read_text()
    points = {(band, int(bank), int(bias), float(vtune)): (float(transistor), float(fitted))
              for band, bank, bias, vtune, transistor, fitted in POINT.findall(log)}
    figures = {key: float(value) for key, value in FIGURE.findall(log)}
    if len(figures) != 2 or not points:
        raise ParamsError(f"{cards[0].parent / 'command.log'} has no model figures")
    return params, points, figures


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def coefficients(runs):
    """C0's supply (1/V) and temperature (1/K) coefficients of each band, from the typical die's runs."""
    result = {}
    for band in ("low", "high"):
        c0 = {name: runs[name][0][f"c0_{band}"] for name in ("tt", "tt_1v08", "tt_1v32", "tt_m20c", "tt_85c")}
        result[f"c0_vcc_{band}"] = (c0["tt_1v32"] - c0["tt_1v08"]) / (1.32 - 1.08) / c0["tt"]
        result[f"c0_temp_{band}"] = (c0["tt_85c"] - c0["tt_m20c"]) / (85 - -20) / c0["tt"]
    return result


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
    drift = ("tt", "tt_1v08", "tt_1v32", "tt_m20c", "tt_85c")
    typical = coefficients(runs) if all(name in runs for name in drift) else {}
    revision = commit()
    out = ROOT / "model" / "params"
    out.mkdir(parents=True, exist_ok=True)
    for name, (params, _, figures) in runs.items():
        corner, at = RUNS[name]
        # the typical die's file carries C0's drift, every other file its own fit alone
        if name == "tt":
            params = params | typical
        where = corner + (f" with {at}" if at else "")
        title = (f"rivertune frequency model, written by rivertune.params (make model) from the model bench at {where}, "
                 f"build/model/{name}, commit {revision}; error_pct {figures['error_pct']:.3f}, "
                 f"error_bias_pct {figures['error_bias_pct']:.3f}")
        (out / f"{name}.inc").write_text(model.model_card(params, title))
    for name, (_, _, figures) in runs.items():
        print(f"{name}: error_pct {figures['error_pct']:.3f}, error_bias_pct {figures['error_bias_pct']:.3f}")
    if failed or not typical:
        print(f"error: params: no parameters from {', '.join(failed)}, so C0's supply and temperature coefficients "
              f"are not written; see build/model/NAME.log", file=sys.stderr)
        return 1

    # pushing and drift on the typical die: the transistors' runs against the typical model
    tt = runs["tt"][0] | typical
    print("band   point                      transistor  model     (GHz/V, MHz/K)")
    for band, code in (("low", 0), ("high", 1)):
        for (band_name, bank, bias, vtune), _ in sorted(runs["tt"][1].items()):
            if band_name != band or bank != model.SHAPE_BANK or vtune != 0.55:
                continue
            low, high = runs["tt_1v08"][1][(band, bank, bias, vtune)][0], runs["tt_1v32"][1][(band, bank, bias, vtune)][0]
            pushing = (high - low) / (1.32 - 1.08)
            fitted = (model.frequency_ghz(tt, code, bank, bias, vtune, 1.32)
                      - model.frequency_ghz(tt, code, bank, bias, vtune, 1.08)) / (1.32 - 1.08)
            print(f"{band:5s}  pushing bank {bank} bias {bias} {vtune:.2f} V  {pushing:9.3f}  {fitted:9.3f}")
            cold, hot = runs["tt_m20c"][1][(band, bank, bias, vtune)][0], runs["tt_85c"][1][(band, bank, bias, vtune)][0]
            drift = 1e3 * (hot - cold) / 105
            fitted = 1e3 * (model.frequency_ghz(tt, code, bank, bias, vtune, 1.2, temp=85)
                            - model.frequency_ghz(tt, code, bank, bias, vtune, 1.2, temp=-20)) / 105
            print(f"{band:5s}  drift bank {bank} bias {bias} {vtune:.2f} V    {drift:9.2f}  {fitted:9.2f}")
    # at the power-up codes (bank 3, bias 4, Vtune 0.55 V), against 1.15 and 1.25 V as in the osc bench's runs
    for band, code in (("low", 0), ("high", 1)):
        pushing = (model.frequency_ghz(tt, code, 3, 4, 0.55, 1.25) - model.frequency_ghz(tt, code, 3, 4, 0.55, 1.15)) / 0.1
        print(f"{band:5s}  pushing at the power-up codes, model alone  {pushing:9.3f}")
    for key, value in typical.items():
        print(f"{key} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
