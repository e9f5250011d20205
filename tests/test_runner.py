import math

import numpy as np
import pytest

from rivertune import runner

STALLED = """No. of Data Rows : 4089
doAnalyses: TRAN:  Timestep too small; time = 1.5005e-09, timestep = 5e-25: trouble with xdut.xcore.xpairp
tran simulation(s) aborted
"""


def test_stall_time_is_read_from_the_log():
    assert runner.stall_time(STALLED) == 1.5005e-09


def test_stall_time_of_an_early_stall():
    assert runner.stall_time(STALLED.replace("1.5005e-09", "3.2e-10")) == 3.2e-10


def test_clean_log_has_no_stall():
    assert runner.stall_time("No. of Data Rows : 3752\n") is None


def test_deck_forces_vtune_and_one_thread():
    text = runner.deck("header.spice", "cells.spice", {"band": 1, "vt": 0.9}, "1.5005e-09", "run001.data")
    assert ".param tune_ohm=100 band=1 vt=0.9" in text
    assert "set num_threads=1" in text
    assert "tran 0.4p 1.5005e-09 0 0.4p" in text


def test_deck_saves_only_what_it_writes_and_the_tank():
    text = runner.deck("header.spice", "cells.spice", {}, "1n", "run001.data", waves=["outp", "tgate"])
    assert ".save v(outp) v(xdut.xbias.tgate) v(xdut.tankp) v(xdut.tankn)" in text.splitlines()


def test_deck_keeps_a_given_vtune_resistance():
    text = runner.deck("header.spice", "cells.spice", {"tune_ohm": "10k"}, "1n", "run001.data")
    assert ".param tune_ohm=10k" in text


HEADER = """* fast_hot
.lib /kit/cornerMOSlv.lib mos_ff
.option seed=1 method=gear reltol=1e-4
.temp 85
.param vdd=1.32
"""


def test_trim_header_moves_supply_and_temperature_only():
    text = runner.trim_header(HEADER)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 85" not in text and "vdd=1.32" not in text
    assert ".lib /kit/cornerMOSlv.lib mos_ff" in text and "seed=1" in text


def test_trim_header_needs_its_lines():
    for line in (".temp 85\n", ".param vdd=1.32\n"):
        with pytest.raises(runner.SimulationError, match="exactly one"):
            runner.trim_header(HEADER.replace(line, ""))
    with pytest.raises(runner.SimulationError, match="exactly one"):
        runner.trim_header(HEADER + ".temp 27\n")


def test_tone_of_known_tank():
    time = np.arange(0.0, 0.5e-9, 0.4e-12)
    phase = 2 * math.pi * 26e9 * time
    table = {"time": time, "tankp": 1.2 + 0.3 * np.sin(phase), "tankn": 1.2 - 0.3 * np.sin(phase),
             "outp": 0.2 * np.sin(phase + 1.0), "tail": 0.4 - 0.05 * np.cos(2 * phase)}
    tone = runner.measure_tone(table)
    assert tone.frequency == pytest.approx(26e9, rel=1e-4)
    assert tone.amplitude == pytest.approx(0.2, rel=1e-3)
    assert tone.swing == pytest.approx(0.3, rel=1e-3)
    # the tank's trough of 0.9 V against the tail's crest of 0.45 V
    assert tone.vce == pytest.approx(0.9 - 0.45, abs=2e-3)


def test_tone_of_a_tank_that_does_not_swing():
    # 2 mV of start-up noise ringing at the tank's resonance gives no frequency
    time = np.arange(0.0, 0.5e-9, 0.4e-12)
    phase = 2 * math.pi * 31e9 * time
    table = {"time": time, "tankp": 1.2 + 0.002 * np.sin(phase), "tankn": 1.2 - 0.002 * np.sin(phase),
             "outp": 0.001 * np.sin(phase), "tail": np.full_like(time, 0.4)}
    tone = runner.measure_tone(table)
    assert tone.frequency is None
    assert tone.amplitude == pytest.approx(0.001, rel=1e-2)
    assert tone.swing == pytest.approx(0.002, rel=1e-2)


FAILED_OP = """Error: Transient op failed, timestep too small
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xdut.xcore.xpairp:npn13g2_nx_vbic-instance
"""


def test_failed_start_is_told_from_a_late_stall():
    assert runner.failed_start(FAILED_OP)
    assert not runner.failed_start(STALLED)
    assert not runner.failed_start("No. of Data Rows : 3752\n")
    # a failed start has no stall time of its own, so it can never pass as a stall after the window
    assert runner.stall_time(FAILED_OP) is None


def test_deck_takes_the_retry_options_before_the_parameters():
    text = runner.deck("header.spice", "cells.spice", {"band": 1}, "1n", "run001.data", options=runner.RETRY_OPTIONS)
    assert text.index(".options gmin=1e-13") < text.index(".param tune_ohm=100 band=1")
    assert ".options" not in runner.deck("header.spice", "cells.spice", {"band": 1}, "1n", "run001.data")


def test_command_prints_figures(capsys):
    assert runner.command("tune", lambda: {"low_top_ghz": 27.7284, "pair_vce_min_v": 0.414}, (ValueError,)) == 0
    assert capsys.readouterr().out == "low_top_ghz = 27.7284\npair_vce_min_v = 0.414\n"


def test_command_fails_on_a_listed_error(capsys):
    def broken():
        raise runner.SimulationError("ngspice failed in run046")

    assert runner.command("startup", broken, (runner.SimulationError,)) == 1
    captured = capsys.readouterr()
    assert captured.err == "error: startup: ngspice failed in run046\n" and captured.out == ""


@pytest.mark.parametrize("bench", ["tune", "startup"])
def test_bench_outside_signoff_fails(monkeypatch, capsys, bench):
    import importlib
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    assert importlib.import_module(f"rivertune.{bench}").main() == 1
    assert capsys.readouterr().err.startswith(f"error: {bench}: SIGNOFF_HEADER")


def test_deck_halts_an_unstarted_core():
    text = runner.deck("header.spice", "cells.spice", {}, "3.12e-08", "run001.data",
                       pause=runner.Pause(10.1e-9, 1e-9))
    lines = text.splitlines()
    halt, tran = lines.index("stop when time > 1.01e-08"), lines.index("tran 0.4p 3.12e-08 0 0.4p")
    assert halt < tran
    # 50 mV single-ended is 0.2 V differential peak to peak, measured over the last ns before the halt
    assert "let startdiff = v(xdut.tankp) - v(xdut.tankn)" in lines
    assert "meas tran startswing pp startdiff from=9.1e-09 to=1.01e-08" in lines
    assert lines.index("if startswing > 0.2") < lines.index("resume") < lines.index("end")
    assert lines.index("delete all") < lines.index("resume")


def test_deck_without_a_halt_runs_straight():
    text = runner.deck("header.spice", "cells.spice", {}, "1n", "run001.data")
    assert "stop when" not in text and "resume" not in text


def test_stages_halt_every_half_nanosecond_up_to_the_longest():
    run = runner.Runner("header.spice", "cells.spice", ".")
    stages = run.stages()
    assert stages.times == pytest.approx((1.0005e-9, 1.5005e-9, 2.0005e-9, 2.5005e-9, 3.0005e-9, 3.5005e-9, 4.0005e-9))
    assert stages.span == pytest.approx(0.5e-9)
    # the mean square moves twice as fast as the amplitude, so the deck's test is the tighter one
    assert stages.tolerance / 2 < runner.AMPLITUDE_TOLERANCE


def test_deck_goes_on_only_while_the_amplitude_moves():
    stages = runner.Stages((1.5005e-9, 2.0005e-9), 0.5e-9, 0.01)
    text = runner.deck("header.spice", "cells.spice", {}, "2.5005e-09", "run001.data", stages=stages)
    lines = text.splitlines()
    assert lines.index("stop when time > 1.5005e-09") < lines.index("tran 0.4p 2.5005e-09 0 0.4p")
    # 50 mV single-ended is 0.2 V differential peak to peak; a quieter tank counts as dead and ends
    assert "meas tran late1 pp settlediff from=1.2505e-09 to=1.5005e-09" in lines
    assert lines.index("if late1 > 0.2") < lines.index("let settlesquare = settlediff * settlediff")
    # four whole cycles from the first rising crossing after each quarter's start
    assert "meas tran start1a when settlediff=0 rise=1 td=1.0005e-09" in lines
    assert "meas tran end1a when settlediff=0 rise=5 td=1.0005e-09" in lines
    assert "meas tran start1b when settlediff=0 rise=1 td=1.2505e-09" in lines
    assert "meas tran energy1b integ settlesquare from=$&start1b to=$&end1b" in lines
    assert "let square1b = energy1b / (end1b - start1b)" in lines
    assert "if (abs(square1b - square1a) > 0.01 * square1b)" in lines
    assert "meas tran end2b when settlediff=0 rise=5 td=1.7505e-09" in lines
    # the second halt sits inside the first test, and the last resume inside the second
    assert lines.index("if (abs(square1b - square1a) > 0.01 * square1b)") < lines.index("stop when time > 2.0005e-09")
    assert lines.index("stop when time > 2.0005e-09") < lines.index("resume")
    assert lines.count("resume") == 2 and lines.count("end") == 4 and lines.count("delete all") == 2
    assert lines.index("wrdata run001.data v(outp) v(xdut.tankp) v(xdut.tankn) v(xdut.tail) v(vtune)") > \
        len(lines) - 5


def test_deck_goes_on_while_a_gate_stands_off_vtune():
    stages = runner.Stages((1.5005e-9,), 0.5e-9, 0.01, ("v(xdut.xcore.xvaractor_gatep)", "v(xdut.xcore.xvaractor_gaten)"),
                           0.0015)
    lines = runner.deck("header.spice", "cells.spice", {}, "2.0005e-09", "run001.data", stages=stages).splitlines()
    # each gate's mean against the vtune pin over the same four whole cycles as the second quarter
    assert "let settleoffset1 = v(xdut.xcore.xvaractor_gatep) - v(vtune)" in lines
    assert "meas tran offset1n2 avg settleoffset2 from=$&start1b to=$&end1b" in lines
    assert ("if (abs(square1b - square1a) > 0.01 * square1b) | (abs(offset1n1) > 0.0015) | (abs(offset1n2) > 0.0015)"
            in lines)


def test_tone_stages_hold_both_gates():
    stages = runner.Runner("header.spice", "cells.spice", ".").stages()
    assert stages.nodes == (runner.PROBES["gatep"], runner.PROBES["gaten"])
    assert stages.offset < runner.VTUNE_TOLERANCE


def test_deck_takes_a_pause_or_stages_not_both():
    with pytest.raises(ValueError):
        runner.deck("header.spice", "cells.spice", {}, "2n", "run001.data", pause=runner.Pause(1e-9, 0.5e-9),
                    stages=runner.Stages((1.5e-9,), 0.5e-9, 0.005))


def oscillation(first, second, stop, frequency=24.3e9, step=0.4e-12, vtune=0.2):
    # a tank whose single-ended amplitude steps from first to second at the middle of the last 0.5 ns
    time = np.arange(0.0, stop, step)
    amplitude = np.where(time < stop - 0.25e-9, first, second)
    wave = amplitude * np.sin(2 * math.pi * frequency * time)
    return {"time": time, "outp": 0.2 * wave, "tankp": 1.08 + wave, "tankn": 1.08 - wave,
            "tail": np.full_like(time, 0.35), "vtune": np.full_like(time, vtune),
            "gatep": vtune + 0.8 * wave, "gaten": vtune - 0.8 * wave}


@pytest.mark.parametrize("first, second", [(0.097, 0.10), (0.10, 0.097)])
def test_tone_refuses_a_moving_amplitude(first, second):
    run = runner.Runner("header.spice", "cells.spice", ".")
    run.run = lambda *args, **kwargs: ("run001", oscillation(first, second, 3.0009e-9))
    with pytest.raises(runner.SimulationError, match="still moves by [-+]3"):
        run.tone(band=0, bank=7, biascode=1, vt=0.2)


def test_tone_reads_the_last_window_of_a_longer_run():
    run = runner.Runner("header.spice", "cells.spice", ".")
    table = oscillation(0.1, 0.1, 3.0009e-9)
    # a slower start before the last window must not count
    table["tankp"][table["time"] < 2.0e-9] = 1.08
    run.run = lambda *args, **kwargs: ("run001", table)
    tone = run.tone(band=0, bank=7, biascode=1, vt=0.2)
    assert tone.frequency == pytest.approx(24.3e9, rel=1e-4)
    assert tone.swing == pytest.approx(0.1, rel=1e-2)


def test_tone_runs_start_with_the_ring_up_and_en_steps_without():
    asked = []
    run = runner.Runner("header.spice", "cells.spice", ".")
    run.run = lambda params, *args, **kwargs: (asked.append(params), ("run001", oscillation(0.1, 0.1, 1.0009e-9)))[1]
    run.tone(band=1, bank=7, biascode=1, vt=0.2)
    assert asked[-1]["ring"] == 1 and asked[-1]["band"] == 1
    # the pulse lives in the bench drivers, off unless a run asks for it
    text = (runner.ROOT / "benches" / "macro.inc").read_text()
    assert ".param ring=0" in text and "ring={ring*(4m - band*1m)}" in text


def test_tone_reads_a_run_that_settled_by_its_first_halt():
    run = runner.Runner("header.spice", "cells.spice", ".")
    run.run = lambda *args, **kwargs: ("run001", oscillation(0.1, 0.1, 1.0009e-9))
    tone = run.tone(band=0, bank=7, biascode=1, vt=0.2)
    assert tone.frequency == pytest.approx(24.3e9, rel=1e-4)
    assert tone.swing == pytest.approx(0.1, rel=1e-2)


@pytest.mark.parametrize("gate", ["gatep", "gaten"])
def test_tone_waits_for_each_varactor_gate(gate):
    run = runner.Runner("header.spice", "cells.spice", ".")
    table = oscillation(0.1, 0.1, 3.0009e-9)
    # 5 mV off vtune until 2.9 ns, against 2 mV allowed: too little of the last window is left
    table[gate] = table[gate] + np.where(table["time"] < 2.9e-9, 0.005, 0.0)
    run.run = lambda *args, **kwargs: ("run001", table)
    with pytest.raises(runner.SimulationError, match=f"{gate} is not within 2 mV"):
        run.tone(band=0, bank=7, biascode=1, vt=0.2)


def test_tone_takes_a_gate_within_2_mv():
    run = runner.Runner("header.spice", "cells.spice", ".")
    table = oscillation(0.1, 0.1, 3.0009e-9)
    table["gatep"] = table["gatep"] + 0.0015
    run.run = lambda *args, **kwargs: ("run001", table)
    assert run.tone(band=0, bank=7, biascode=1, vt=0.2).frequency == pytest.approx(24.3e9, rel=1e-4)


@pytest.mark.parametrize("failing", ["low", "high"])
def test_side_by_side_runs_every_job_before_it_fails(failing):
    finished = []

    def job(name):
        def work():
            finished.append(name)
            if name == failing:
                raise runner.SimulationError(f"ngspice failed in the {name} band")
            return name.upper()
        return work

    with pytest.raises(runner.SimulationError, match=f"the {failing} band"):
        runner.side_by_side({name: job(name) for name in ("low", "high")})
    assert sorted(finished) == ["high", "low"]


def test_side_by_side_keeps_each_result_under_its_name():
    assert runner.side_by_side({"low": lambda: 24.0, "high": lambda: 37.0}) == {"low": 24.0, "high": 37.0}


def test_band_runners_have_folders_of_their_own(tmp_path):
    runners = runner.band_runners({"header": tmp_path / "h", "netlist": tmp_path / "n", "folder": tmp_path}, ["low", "high"])
    assert runners["low"].folder == tmp_path / "low" and runners["high"].folder.is_dir()
