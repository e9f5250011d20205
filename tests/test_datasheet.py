import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rivertune import datasheet, tank
from rivertune.sweeps import CONDITIONS
from rivertune.datasheet import DatasheetError
from rivertune.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "datasheet"


def write(path, time, *columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


# harmonics

def test_harmonics_of_a_known_waveform():
    time = np.arange(0.0, 0.5e-9, 0.4e-12)
    phase = 2 * math.pi * 25.8e9 * time
    wave = 0.2 * np.sin(phase) + 0.02 * np.sin(2 * phase + 0.3) + 0.2 * 10 ** (-30 / 20) * np.cos(3 * phase)
    levels = datasheet.harmonics_dbc(time, wave + 0.7, 25.8e9)
    assert levels[2] == pytest.approx(-20.0, abs=0.1)
    assert levels[3] == pytest.approx(-30.0, abs=0.1)


def test_harmonics_of_a_pure_tone_are_far_down():
    time = np.arange(0.0, 0.5e-9, 0.4e-12)
    levels = datasheet.harmonics_dbc(time, 0.2 * np.sin(2 * math.pi * 37.1e9 * time), 37.1e9)
    assert levels[2] < -60 and levels[3] < -60


def osc_file(path, outp_second, swing=0.3, frequency=25.8e9):
    time = np.arange(0.0, 2.0005e-9, 0.4e-12)
    phase = 2 * math.pi * frequency * time
    write(path, time, 0.2 * np.sin(phase) + outp_second * np.sin(2 * phase), 1.2 + swing * np.sin(phase),
          1.2 - swing * np.sin(phase), np.full_like(time, 0.4), np.full_like(time, 0.55))


def test_osc_harmonics_from_a_run_file(tmp_path):
    osc_file(tmp_path / "osc_low.data", 0.2 * 10 ** (-13 / 20))
    frequency, levels = datasheet.osc_harmonics(tmp_path / "osc_low.data")
    assert frequency == pytest.approx(25.8e9, rel=1e-3)
    assert levels[2] == pytest.approx(-13.0, abs=0.1)


def test_osc_harmonics_need_an_oscillating_tank(tmp_path):
    osc_file(tmp_path / "osc_high.data", 0.01, swing=0.002)
    with pytest.raises(MeasureError, match="not oscillating"):
        datasheet.osc_harmonics(tmp_path / "osc_high.data")


# pushing, drift and Kvco

def test_slope_of_three_known_points():
    assert datasheet.slope([1.08, 1.2, 1.32], [26.172, 25.8, 25.428]) == pytest.approx(-3.1, rel=1e-6)
    assert datasheet.slope([1.32, 1.2, 1.08], [25.428, 25.8, 26.172]) == pytest.approx(-3.1, rel=1e-6)


@pytest.mark.parametrize("x", [[1.2, 1.2, 1.2], [1.2]])
def test_slope_needs_distinct_points(x):
    with pytest.raises(DatasheetError, match="distinct"):
        datasheet.slope(x, [25.8] * len(x))


def sweep_points(push=-3.1, drift_mhz=0.6):
    points = []
    for vdd, temp in CONDITIONS:
        for bank in range(8):
            frequency = 27.0 - 0.4 * bank + push * (vdd - 1.2) + drift_mhz * 1e-3 * (temp - 27)
            points.append({"band": 0, "bank": bank, "bias": 2, "vdd": vdd, "temp": float(temp), "vtune": 0.55,
                           "frequency_ghz": frequency, "outp_v": 0.2, "swing_v": 0.25})
    return points


@pytest.mark.parametrize("push, drift", [(-3.1, 0.6), (4.0, -1.5)])
def test_pushing_and_drift_of_known_points(push, drift):
    found = datasheet.pushing_and_drift(sweep_points(push, drift), 0, 5)
    assert found == pytest.approx((push, drift), rel=1e-6)


def test_pushing_needs_every_point():
    points = [point for point in sweep_points() if not (point["bank"] == 3 and point["vdd"] == 1.32)]
    with pytest.raises(DatasheetError, match="0 sweep points for band 0, bank 3, 1.32 V"):
        datasheet.pushing_and_drift(points, 0, 3)


def test_pushing_refuses_a_dead_point():
    points = sweep_points()
    points[0]["frequency_ghz"] = None
    with pytest.raises(DatasheetError, match="does not oscillate"):
        datasheet.pushing_and_drift(points, 0, 0)


def test_kvco_from_differences():
    middle, gain = datasheet.kvco([0.9, 0.2, 0.55], [27.0, 25.6, 26.5])
    assert middle == pytest.approx([0.375, 0.725])
    assert gain == pytest.approx([(26.5 - 25.6) / 0.35, (27.0 - 26.5) / 0.35])


@pytest.mark.parametrize("order", [1, -1])
def test_kvco_of_a_falling_curve_is_negative(order):
    # the steeper fall, -1.6 GHz/V, lies above 0.55 V, so it must stay with its own midpoint
    vtunes, frequencies = [0.2, 0.55, 0.9][::order], [26.8, 26.5, 25.94][::order]
    middle, gain = datasheet.kvco(vtunes, frequencies)
    assert middle == pytest.approx([0.375, 0.725])
    assert gain == pytest.approx([-0.3 / 0.35, -0.56 / 0.35])


@pytest.mark.parametrize("vtunes, frequencies, words", [
    ([0.2, 0.55], [26.8, math.nan], "finite points"),
    ([0.2, math.inf], [26.8, 26.5], "finite points"),
    ([0.2, 0.55, 0.9], [26.8, 26.5], "a frequency at each of the 3 Vtune points, not 2"),
    ([0.55, 0.55], [26.8, 26.5], "distinct Vtune points"),
    ([0.55], [26.8], "distinct Vtune points"),
])
def test_kvco_refuses_garbled_points(vtunes, frequencies, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.kvco(vtunes, frequencies)


# en low

def test_idle_current_of_a_known_waveform():
    time = np.arange(0.0, 3.0005e-9, 1e-12)
    supply = -65e-6 * (1 + 0.001 * np.sin(2 * math.pi * 5e9 * time))
    assert datasheet.idle_current(time, supply) == pytest.approx(65e-6, rel=1e-3)


def test_idle_current_must_settle():
    time = np.arange(0.0, 3.0005e-9, 1e-12)
    with pytest.raises(MeasureError, match="not settled"):
        datasheet.idle_current(time, -65e-6 * (1 + time / 1e-9))


def test_idle_current_must_flow_into_the_macro():
    time = np.arange(0.0, 3.0005e-9, 1e-12)
    with pytest.raises(MeasureError, match="not a positive current"):
        datasheet.idle_current(time, np.full_like(time, 65e-6))


def enlow_file(path, current, swing=0.0005):
    time = np.arange(0.0, 3.0005e-9, 1e-12)
    wave = swing * np.sin(2 * math.pi * 26e9 * time)
    write(path, time, np.full_like(time, -current), 1.2 + wave, 1.2 - wave)


@pytest.mark.parametrize("low, high", [(20e-6, 79e-6), (79e-6, 20e-6)])
def test_en_low_takes_both_bands(tmp_path, low, high):
    enlow_file(tmp_path / "enlow_low.data", low)
    enlow_file(tmp_path / "enlow_high.data", high)
    figures = datasheet.en_low_figures(tmp_path)
    assert figures["enlow_low_ua"] == pytest.approx(1e6 * low, rel=1e-6)
    assert figures["enlow_high_ua"] == pytest.approx(1e6 * high, rel=1e-6)
    assert figures["enlow_ua"] == pytest.approx(79.0, rel=1e-6)


def test_en_low_fails_on_a_running_tank(tmp_path):
    enlow_file(tmp_path / "enlow_low.data", 20e-6)
    enlow_file(tmp_path / "enlow_high.data", 20e-6, swing=0.3)
    with pytest.raises(MeasureError, match="enlow_high: the tank swings"):
        datasheet.en_low_figures(tmp_path)


def test_en_low_needs_its_files(tmp_path):
    enlow_file(tmp_path / "enlow_low.data", 20e-6)
    with pytest.raises(MeasureError, match="enlow_high.data"):
        datasheet.en_low_figures(tmp_path)


# worst of a row

@pytest.mark.parametrize("values", [[27.73, 28.71], [28.71, 27.73]])
def test_worst_of_a_min_row(values):
    assert datasheet.worst(values, {"min": 27.5}) == 27.73


@pytest.mark.parametrize("values", [[19.92, 29.8], [29.8, 19.92]])
def test_worst_of_a_max_row(values):
    assert datasheet.worst(values, {"max": 24.0}) == 29.8


@pytest.mark.parametrize("values", [[24.4, 27.0], [27.0, 24.4]])
def test_worst_of_a_window_row(values):
    assert datasheet.worst(values, {"min": 24.25, "max": 27.5}) == 24.4


@pytest.mark.parametrize("slow, fast, expected", [(100.0, 6.2, "slow_hot"), (6.2, 100.0, "tt")])
def test_slowest_corner_in_either_order(slow, fast, expected):
    class Stub:
        values = {"startup": {"tt": fast, "slow_cold": 3.5, "slow_hot": slow, "fast_hot": 3.1}}
    assert datasheet.slowest_corner(Stub) == expected


# reading a run

def test_values_of_a_run():
    values = datasheet.read_values(CASES / "values.csv")
    assert values["low_top"]["fast_hot"] == 27.73
    assert values["power_mismatch"] == {"tt sample 1": 20.4, "tt sample 2": 21.54}


@pytest.mark.parametrize("name, message", [
    ("values_word.csv", "line 3: 'twenty' is not a number"),
    ("values_short.csv", "line 2: 4 fields"),
    ("values_header.csv", "line 1: the header"),
    ("values_twice.csv", "line 3: row low_top at tt appears twice"),
    ("values_nan.csv", "line 2: 'nan' is not a finite number"),
    ("no_such_values.csv", "cannot read"),
])
def test_values_that_must_fail(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(CASES / name)


def run_folder(tmp_path, values=True, report=True):
    (tmp_path / "spec").mkdir()
    if values:
        shutil.copy(CASES / "values.csv", tmp_path / "spec" / "values.csv")
    if report:
        (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    return tmp_path


def test_a_run_without_values_fails(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.Run(run_folder(tmp_path, values=False))


def test_a_run_without_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="report.json"):
        datasheet.Run(run_folder(tmp_path, report=False))


def test_a_folder_that_is_no_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not a sign-off run"):
        datasheet.Run(tmp_path)


def test_a_missing_bench_folder_fails(tmp_path):
    run = datasheet.Run(run_folder(tmp_path))
    with pytest.raises(DatasheetError, match="no folder .*osc/slow_hot"):
        run.bench("osc", "slow_hot")


def characteristic_run(tmp_path, monkeypatch, drop=None):
    monkeypatch.setattr(datasheet, "spec_rows", lambda: [
        {"name": "low_top", "figure": "tune.low_top_ghz", "min": 27.5, "unit": "GHz"},
        {"name": "power", "figure": "power.pdc_mw", "max": 24.0, "unit": "mW", "corners": ["tt"]},
        {"name": "power_mismatch", "figure": "power.pdc_mw", "max": 24.0, "unit": "mW", "samples": 5},
        {"name": "model", "figure": "model.error_pct", "max": 2.0, "unit": "%", "corners": ["tt"]}])
    folder = run_folder(tmp_path)
    if drop:
        lines = (folder / "spec" / "values.csv").read_text().splitlines()
        (folder / "spec" / "values.csv").write_text("\n".join(line for line in lines if not line.startswith(drop)) + "\n")
    for bench, wheres in (("tune", datasheet.CORNERS), ("power", ("tt", "tt_sample_1", "tt_sample_2"))):
        for where in wheres:
            (folder / "spec" / bench / where).mkdir(parents=True)
            shutil.copy(CASES / "cells_extracted.spice", folder / "spec" / bench / where / "cells.spice")
    return datasheet.Run(folder)


def test_characteristics_take_the_worst_corner(tmp_path, monkeypatch):
    run = characteristic_run(tmp_path, monkeypatch)
    text = "\n".join(datasheet.characteristics(run, datasheet.read_pending(CASES / "pending")))
    assert "- low_top\n     - 27.5 at least\n     - GHz\n     - 28.71\n     - 27.73\n     - fast_hot\n     - met" in text
    assert "- 21.54\n     - tt sample 2\n     - met\n     - extracted core, typical only, worst of 2 mismatch samples" in text
    assert "- model\n" in text and "not run (open item)" in text


def test_characteristics_fail_on_a_missing_corner(tmp_path, monkeypatch):
    run = characteristic_run(tmp_path, monkeypatch, drop="low_top,slow_hot")
    with pytest.raises(DatasheetError, match="row low_top has no value at slow_hot"):
        datasheet.characteristics(run, [])


def test_characteristics_fail_on_a_row_not_pending(tmp_path, monkeypatch):
    run = characteristic_run(tmp_path, monkeypatch)
    with pytest.raises(DatasheetError, match="row model has no value at tt"):
        datasheet.characteristics(run, [])


@pytest.mark.parametrize("name, expected", [("cells_extracted.spice", "extracted core"),
                                            ("cells_schematic.spice", "schematic")])
def test_source_from_the_netlist(tmp_path, name, expected):
    shutil.copy(CASES / name, tmp_path / "cells.spice")
    assert datasheet.source(tmp_path) == expected


def test_source_needs_the_core(tmp_path):
    shutil.copy(CASES / "cells_no_core.spice", tmp_path / "cells.spice")
    with pytest.raises(DatasheetError, match="no vco_core subcircuit"):
        datasheet.source(tmp_path)


def test_source_needs_a_netlist(tmp_path):
    with pytest.raises(DatasheetError, match="cells.spice"):
        datasheet.source(tmp_path)


def test_sources_that_differ_fail(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
    shutil.copy(CASES / "cells_extracted.spice", tmp_path / "a" / "cells.spice")
    shutil.copy(CASES / "cells_schematic.spice", tmp_path / "b" / "cells.spice")
    with pytest.raises(DatasheetError, match="different cores"):
        datasheet.one_source([tmp_path / "a", tmp_path / "b"])


def test_figures_of_a_log(tmp_path):
    shutil.copy(CASES / "post_ok.log", tmp_path / "post.log")
    assert datasheet.figures_of(tmp_path) == {"low_ghz": 25.78, "pdc_mw": 19.92}


def test_figures_refuse_nan(tmp_path):
    shutil.copy(CASES / "post_nan.log", tmp_path / "post.log")
    with pytest.raises(DatasheetError, match="high_ghz is nan"):
        datasheet.figures_of(tmp_path)


def test_figures_need_a_log(tmp_path):
    with pytest.raises(DatasheetError, match="neither post.log nor command.log"):
        datasheet.figures_of(tmp_path)


def test_conditions_of_a_run(tmp_path):
    shutil.copy(CASES / "header_ok.spice", tmp_path / "header.spice")
    assert datasheet.conditions(tmp_path) == (1.08, 85.0)
    shutil.copy(CASES / "header_no_vdd.spice", tmp_path / "header.spice")
    with pytest.raises(DatasheetError, match="no '.temp' or '.param vdd='"):
        datasheet.conditions(tmp_path)


def tune_folder(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "command.log")
    return tmp_path


def test_trim_codes_of_a_tune_run(tmp_path):
    assert datasheet.trim_codes(tune_folder(tmp_path, "tune_command.log")) == {0: 2, 1: 3}


def test_trim_codes_need_both_bands(tmp_path):
    with pytest.raises(DatasheetError, match="no trim line for the high band"):
        datasheet.trim_codes(tune_folder(tmp_path, "tune_no_trim.log"))


def test_band_power_of_a_tune_run(tmp_path):
    points = datasheet.band_power(tune_folder(tmp_path, "tune_command.log"))
    # sixteen ends less the dead one, and two edges
    assert len(points[0]) == 17 and len(points[1]) == 18
    assert (24.251, -3.55) in points[0]
    assert (28.71, -4.3) in points[0]
    assert all(frequency != 0 for frequency, _ in points[0])


def test_band_power_needs_every_code(tmp_path):
    with pytest.raises(DatasheetError, match=r"high-band code lines for \[0, 1, 2, 3, 4, 6, 7\]"):
        datasheet.band_power(tune_folder(tmp_path, "tune_gap.log"))


def test_simulated_time_of_a_folder(tmp_path):
    shutil.copy(CASES / "two_runs.sp", tmp_path / "run001.sp")
    assert datasheet.simulated_ns(tmp_path) == pytest.approx(3.501)


def test_points_with_a_word_fail():
    with pytest.raises(DatasheetError, match="line 3: a field is not a number"):
        datasheet.read_points(CASES / "points_word.csv")


def test_dead_point_reads_as_no_frequency():
    assert datasheet.read_points(CASES / "points_dead.csv")[0]["frequency_ghz"] is None


def test_pending_items():
    items = datasheet.read_pending(CASES / "pending")
    assert items[0][0] == "rivertune:spec:model" and items[1][1].startswith("halving")


# phase noise

def noise_folder(folder, f0=25.8e9, quality=5.0, rp=335.0, amplitude=0.6):
    time = np.arange(0.0, 2.0005e-9, 0.4e-12)
    wave = amplitude / 2 * np.sin(2 * math.pi * f0 * time)
    write(folder / "noise_tran.data", time, 1.2 + wave, 1.2 - wave)
    sweep = np.linspace(15e9, 55e9, 801)
    impedance = rp / np.sqrt(1 + (quality * (sweep / f0 - f0 / sweep)) ** 2)
    write(folder / "noise_tank.data", sweep, impedance)
    write(folder / "noise_on.data", sweep, np.full_like(sweep, 2e-11))
    write(folder / "noise_off.data", sweep, np.full_like(sweep, 1e-11))


def test_leeson_curve_against_the_one_point_estimate(tmp_path):
    noise_folder(tmp_path)
    f0, curve = datasheet.leeson_curve(tmp_path, 27.0)
    assert f0 == pytest.approx(25.8e9, rel=1e-3)
    assert curve[1e6] == pytest.approx(tank.leeson(25.8e9, 5.0, 335.0, 0.6, 4.0, 300.15), abs=0.3)
    assert curve[1e7] - curve[1e6] == pytest.approx(-20.0, abs=0.01)


def test_leeson_curve_needs_its_files(tmp_path):
    noise_folder(tmp_path)
    (tmp_path / "noise_off.data").unlink()
    with pytest.raises(MeasureError, match="noise_off.data"):
        datasheet.leeson_curve(tmp_path, 27.0)


# sweeps

def test_sweep_config_adds_the_benches(tmp_path):
    benches = datasheet.sweep_benches({corner: (2, 3) for corner in datasheet.CORNERS}, {0: 2, 1: 3})
    text = datasheet.write_config(tmp_path, benches).read_text()
    assert text.splitlines()[1] == 'name = "datasheet"'
    assert 'command = "python3 -m rivertune.sweeps pushing 1 3"' in text
    assert "tt=2,3 slow_cold=2,3 slow_hot=2,3 fast_hot=2,3" in text


@pytest.mark.parametrize("gain", [2.4, -2.4])
def test_sweep_points_keep_the_slope_of_either_tank(gain, tmp_path):
    from rivertune import sweeps
    points = [(0, 3, 2, 1.2, 27.0, vtune, 26.0 + gain * (vtune - 0.55), 0.2, 0.25) for vtune in (0.725, 0.375)]
    points.append((0, 3, 2, 1.2, 27.0, 0.55, None, 0.001, 0.002))
    sweeps.write_points(tmp_path / "points.csv", points)
    read = datasheet.read_points(tmp_path / "points.csv")
    assert read[2]["frequency_ghz"] is None
    live = [(point["vtune"], point["frequency_ghz"]) for point in read if point["frequency_ghz"] is not None]
    _, (slope,) = datasheet.kvco(*zip(*live))
    assert slope == pytest.approx(gain, rel=1e-6)


def test_sweep_codes_are_read_per_corner():
    from rivertune import sweeps
    assert sweeps.parse_codes(["tt=2,3", "fast_hot=1,1"]) == {"tt": (2, 3), "fast_hot": (1, 1)}
    with pytest.raises(MeasureError, match="CORNER=LOW,HIGH"):
        sweeps.parse_codes(["tt=2"])


def test_code_ends_of_a_tune_run(tmp_path):
    ends = datasheet.code_ends(tune_folder(tmp_path, "tune_command.log"))
    assert ends[0][0] == [(0.2, 27.31), (0.9, 28.71)]
    # the dead end of code 7 has no frequency
    assert ends[0][7] == [(0.9, 24.5)]
    assert ends[1][7] == [(0.2, 32.97), (0.9, 36.8)]


def test_sweep_config_runs_the_power_deck_under_its_own_name(tmp_path):
    benches = datasheet.sweep_benches({corner: (2, 3) for corner in datasheet.CORNERS}, {0: 2, 1: 3})
    text = datasheet.write_config(tmp_path, benches).read_text()
    assert 'name = "power_highest"\ndeck = "benches/power.sp"' in text


# the whole document from a made-up run, with no simulation

ROWS = [{"name": "low_top", "figure": "tune.low_top_ghz", "min": 27.5, "unit": "GHz"},
        {"name": "startup", "figure": "startup.settle_pct", "max": 10.0, "unit": "%"},
        {"name": "model", "figure": "model.error_pct", "max": 2.0, "unit": "%", "corners": ["tt"]}]


def made_up_run(root):
    run = root / "run"
    lines = ["row,where,value,unit,netlist"]
    for corner, top, settle in zip(datasheet.CORNERS, (28.71, 28.68, 28.46, 27.73), (6.22, 3.52, 100.0, 3.13)):
        lines += [f"low_top,{corner},{top},GHz,schematic", f"startup,{corner},{settle},%,schematic"]
        for bench in ("tune", "startup", "osc", "noise"):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(CASES / "cells_extracted.spice", folder / "cells.spice")
        shutil.copy(CASES / "tune_command.log", run / "spec" / "tune" / corner / "command.log")
        shutil.copy(CASES / "tune_command.log", run / "spec" / "startup" / corner / "command.log")
        osc_file(run / "spec" / "osc" / corner / "osc_low.data", 0.02)
        osc_file(run / "spec" / "osc" / corner / "osc_high.data", 0.01, frequency=37.1e9)
        noise_folder(run / "spec" / "noise" / corner)
        (run / "spec" / "noise" / corner / "run.sp").write_text(".temp 27\n.param vdd=1.2\n")
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    time = np.arange(0.0, 31.2e-9, 20e-12)
    envelope = 0.5 * (1 - np.exp(-time / 2e-9))
    for index in (1, 2):
        wave = envelope * np.sin(2 * math.pi * 2e9 * time)
        columns = [wave, 1.2 + wave / 2, 1.2 - wave / 2, np.full_like(time, 0.5), np.full_like(time, 0.6)]
        write(run / "spec" / "startup" / "slow_hot" / f"run00{index}.data", time, *columns)
    return datasheet.Run(run)


def made_up_sweeps(root, kvco=2.4):
    sweeps = []
    for bench, corner in [(bench, corner) for bench in ("power_highest", "power_trim", "enlow") for corner in datasheet.CORNERS] + \
            [(f"{kind}_{name}", "tt") for kind in ("pushing", "tuning") for name in ("low", "high")]:
        sweep = datasheet.Sweep(bench, corner, "made up", root / "sweeps")
        sweep.wall = 10.0
        sweep.folder.mkdir(parents=True)
        shutil.copy(CASES / "cells_extracted.spice", sweep.folder / "cells.spice")
        shutil.copy(CASES / "two_runs.sp", sweep.folder / "run001.sp")
        (sweep.folder / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
        figures = {"power_highest": "pdc_low_mw = 15.1\npdc_high_mw = 19.9\n", "power_trim": "pdc_low_mw = 11.2\npdc_high_mw = 14.0\n",
                   "enlow": "enlow_low_ua = 20.5\nenlow_high_ua = 79.1\n"}.get(bench, "points = 40\n")
        (sweep.folder / "command.log").write_text(figures)
        if "_" in bench and bench.split("_")[0] in ("pushing", "tuning"):
            band = 0 if bench.endswith("low") else 1
            vtunes = (0.55,) if bench.startswith("pushing") else (0.375, 0.725)
            conditions = CONDITIONS if bench.startswith("pushing") else CONDITIONS[:1]
            lines = [",".join(datasheet.POINT_FIELDS)]
            for vdd, temp in conditions:
                for bank in range(8):
                    for vtune in vtunes:
                        frequency = 27.0 + 10 * band - 0.4 * bank + kvco * (vtune - 0.55) - 3.1 * (vdd - 1.2) + 0.6e-3 * (temp - 27)
                        lines.append(f"{band},{bank},2,{vdd},{temp},{vtune},{frequency:.6f},0.2,0.25")
            (sweep.folder / "points.csv").write_text("\n".join(lines) + "\n")
        sweeps.append(sweep)
    return sweeps


@pytest.mark.parametrize("gain", [2.4, -2.4])
def test_the_whole_document(gain, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "spec_rows", lambda: ROWS)
    monkeypatch.setattr(datasheet, "PENDING", CASES / "pending")
    monkeypatch.setattr(datasheet, "model_available", lambda: False)
    run = made_up_run(tmp_path)
    codes = {corner: {0: 2, 1: 3} for corner in datasheet.CORNERS}
    (tmp_path / "doc").mkdir()
    shutil.copy(datasheet.DOC / "vco_core_layout.png", tmp_path / "doc")
    written = datasheet.generate(run, made_up_sweeps(tmp_path, kvco=gain), codes, tmp_path / "doc",
                                 run_name="the sign-off run (.ci/run on a clean clone) at commit 1234abc",
                                 sweep_name="the sweeps of make datasheet at commit 1234abc")
    text = written.read_text()
    assert text.startswith(".. Generated by python3 -m rivertune.datasheet")
    # runs are named by commit and command, never by the folder they ran in
    assert str(tmp_path) not in text
    assert "Sign-off run: the sign-off run (.ci/run on a clean clone) at commit 1234abc" in text
    # pushing -3.1 GHz/V and drift 0.6 MHz/C at every code, Kvco 2.4 GHz/V for a rising tank and -2.4 for a falling one
    assert text.count("     - -3.10\n     - 0.60") == 16
    assert f"     - {gain:.2f}\n     - not built" in text
    assert "The start-up at slow_hot" in text
    for name in ("tuning", "kvco", "pout", "startup", "phase_noise"):
        path = tmp_path / "doc" / f"datasheet_{name}.png"
        assert 0 < path.stat().st_size < datasheet.PLOT_BYTES


@pytest.mark.parametrize("gain", [2.4, -2.4])
def test_tuning_tables_give_kvco_with_its_sign(gain, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "model_available", lambda: False)
    sweeps = {(sweep.bench, sweep.corner): sweep for sweep in made_up_sweeps(tmp_path, kvco=gain)}
    text = "\n".join(datasheet.tuning_tables(sweeps, {0: 2, 1: 3}, ("not built", "No model.")))
    # every bank of both bands: 26.6 GHz at bank 1 in the low band, Kvco, no model, pushing and drift
    assert text.count(f"     - {gain:.2f}\n     - not built\n     - -3.10\n     - 0.60") == 16
    assert f"   * - 1\n     - 26.600\n     - {gain:.2f}\n" in text


def test_tuning_tables_refuse_a_garbled_point(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "model_available", lambda: False)
    sweeps = {(sweep.bench, sweep.corner): sweep for sweep in made_up_sweeps(tmp_path, kvco=-2.4)}
    points = sweeps[("tuning_high", "tt")].folder / "points.csv"
    lines = points.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split(",")[6], "nan")
    points.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="Kvco needs finite points"):
        datasheet.tuning_tables(sweeps, {0: 2, 1: 3}, ("not built", "No model."))


def test_the_document_stops_on_a_missing_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "spec_rows", lambda: ROWS)
    monkeypatch.setattr(datasheet, "PENDING", CASES / "pending")
    run = made_up_run(tmp_path)
    sweeps = made_up_sweeps(tmp_path)
    (sweeps[-1].folder / "points.csv").unlink()
    codes = {corner: {0: 2, 1: 3} for corner in datasheet.CORNERS}
    with pytest.raises(DatasheetError, match="points.csv"):
        datasheet.generate(run, sweeps, codes, tmp_path)


def test_characteristics_show_a_pending_row_missing_at_one_corner(tmp_path, monkeypatch):
    run = characteristic_run(tmp_path, monkeypatch, drop="low_top,slow_hot")
    pending = [("rivertune:spec:low_top", "open at slow_hot"), ("rivertune:spec:model", "not built")]
    text = "\n".join(datasheet.characteristics(run, pending))
    assert "- 27.73\n     - fast_hot\n     - met, no value at slow_hot (open item)" in text


def test_a_broken_run_stops_before_the_sweeps(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "spec_rows", lambda: ROWS)
    monkeypatch.setattr(datasheet, "PENDING", CASES / "pending")
    run = made_up_run(tmp_path)
    datasheet.check_run(run)
    (run.folder / "spec" / "osc" / "slow_cold" / "osc_high.data").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError, match="osc_high.data"):
        datasheet.check_run(run)


def test_the_command_fails_on_a_folder_that_is_no_run(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), "--sweeps", str(tmp_path / "sweeps"), "--run-commit", "1234abc"]) == 1
    assert "not a sign-off run's folder" in capsys.readouterr().err


def test_the_bias_cell_alone(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench refstart\n* bias\n.subckt bias vcc vss en\n.ends bias\n")
    assert datasheet.bias_alone(tmp_path) == "bias cell schematic"
    shutil.copy(CASES / "cells_extracted.spice", tmp_path / "cells.spice")
    with pytest.raises(DatasheetError, match="not the bias cell alone"):
        datasheet.bias_alone(tmp_path)


def test_model_kvco_of_a_known_model(tmp_path, monkeypatch):
    from rivertune import model
    # high band, L1 alone: a 60 fF step centred on Vtune 0.55 V moves the frequency by a known amount, down
    params = model.DEFAULTS | {"c0_high": 150e-15, "c_lsb_high": 20e-15, "c_step_high": 60e-15, "v_mid_high": 0.55,
                               "v_width_high": 0.2, "bias_trim_high": 3}
    path = tmp_path / "params.inc"
    path.write_text(model.model_card(params, "made up"))
    monkeypatch.setattr(datasheet, "model_available", lambda: True)
    low, high = (model.frequency_ghz(params, 1, 2, 3, vtune, 1.2) for vtune in datasheet.KVCO_VTUNE)
    expected = (high - low) / (datasheet.KVCO_VTUNE[1] - datasheet.KVCO_VTUNE[0])
    # bank 2 at 0.375 V: tanh(-0.875) = -0.7039, C = 190 + 8.88 = 198.88 fF, 46.740 GHz; at 0.725 V
    # C = 190 + 51.12 = 241.12 fF, 42.449 GHz; (42.449 - 46.740) / 0.35 = -12.26 GHz/V
    assert expected == pytest.approx(-12.258, abs=1e-3)
    assert datasheet.model_kvco(1, 2, 3, params=path) == "-12.26"
    monkeypatch.setattr(datasheet, "model_available", lambda: False)
    assert datasheet.model_kvco(1, 2, 3, params=path) is None


def test_the_command_needs_the_run_commit(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), "--run-commit", " "]) == 2
    assert "--run-commit" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        datasheet.main([str(tmp_path)])
