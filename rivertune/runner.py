"""Short transients of the whole macro for the command benches."""

import os
import re
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rivertune import measure

ROOT = Path(__file__).resolve().parent.parent
WAVES = ["outp", "tankp", "tankn", "tail", "vtune"]
# A tone run also holds the varactor gates, which follow vtune through their resistors, to the same 2 mV
TONE_WAVES = WAVES + ["gatep", "gaten"]

# the tester forces vtune through 100 ohm, and a frequency counts once the pin and the varactor gates
# are within 2 mV
FORCE_OHM = 100
VTUNE_TOLERANCE = 2e-3

# production trim conditions
TRIM_VDD = 1.2
TRIM_TEMP = 27

Tone = namedtuple("Tone", "frequency amplitude swing vce")

STALL = re.compile(r"[Tt]imestep too small; time = ([-+0-9.eE]+)")
FAILED_START = re.compile(r"Transient op failed|[Tt]imestep too small; initial timepoint")

# Now and then the operating point of one code fails outright. The one such deck seen so far
# converged with gmin a decade lower, so a failed deck is tried once more that way.
RETRY_OPTIONS = ".options gmin=1e-13"


def stall_time(log):
    """Time at which ngspice gave up with 'timestep too small', or None."""
    found = STALL.search(log)
    return None if found is None else float(found.group(1))


class SimulationError(RuntimeError):
    """ngspice failed, or wrote no waveform."""


def environment():
    """Header, netlist and run folder that signoff hands to a command bench."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff")
    return {key: Path(os.environ[variable]) for key, variable in names.items()}


def command(name, produce, failures):
    """Exit code of a command bench: produce() gives its figures, printed for signoff, or it raises one of failures."""
    try:
        figures = produce()
    except failures as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def trim_header(text, vdd=TRIM_VDD, temp=TRIM_TEMP):
    """A corner's header moved to the trim's supply and temperature, its models and seed kept."""
    lines = text.splitlines()
    temps = [index for index, line in enumerate(lines) if re.match(r"\.temp\s+\S+\s*$", line.strip(), re.I)]
    supplies = [index for index, line in enumerate(lines) if re.match(r"\.param\s+vdd\s*=\s*\S+\s*$", line.strip(), re.I)]
    if len(temps) != 1 or len(supplies) != 1:
        raise SimulationError("the header needs exactly one '.temp' line and one '.param vdd=' line")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


# what each waveform name probes in the macro's deck
# The core is extracted flat, so its inner nets carry their instance's name as a prefix.
PROBES = {"outp": "v(outp)", "tankp": "v(xdut.tankp)", "tankn": "v(xdut.tankn)", "tail": "v(xdut.tail)",
          "gatep": "v(xdut.xcore.xvaractor_gatep)", "gaten": "v(xdut.xcore.xvaractor_gaten)",
          "vtune": "v(vtune)", "tgate": "v(xdut.xbias.tgate)", "vbuf": "v(xdut.vbuf)", "supply": "i(vsupply)"}


def failed_start(log):
    """True when ngspice could not find the run's operating point or its first time point."""
    return FAILED_START.search(log) is not None


# halt at `time` unless the tank swings over the `span` before it
Pause = namedtuple("Pause", "time span")

# A tone run halts at each of `times` and goes on only while the tank swings and the mean square of its
# differential over four whole cycles in the second half of the last `span` differs from that in the
# first half by more than `tolerance`, because a growing oscillation reads low. Four cycles fit in each
# quarter nanosecond down to 20 GHz.
# It also goes on while the mean of any of `nodes` over those cycles stands more than `offset` from vtune's.
Stages = namedtuple("Stages", "times span tolerance nodes offset", defaults=((), 0.0))
STAGE_CYCLES = 4

# The mean square moves twice as fast as the amplitude, so this holds the amplitude to half a percent,
# tighter than the tone's own check below, and a run that the deck lets end passes that check.
STAGE_TOLERANCE = 0.01
# the deck holds the varactor gates to 1.5 mV, inside the tone's own 2 mV, for the same reason
STAGE_OFFSET = 1.5e-3

# largest change of the tank's fundamental between the halves of a tone's window
AMPLITUDE_TOLERANCE = 0.01


def transient(step, stop, pause=None, stages=None):
    """Control lines of the transient, halted at pause.time and resumed only if the tank swings by then.

    A core that has not started by then would only spend the rest of the run proving it, so the run
    ends there and the bench reads what was written up to the halt. meas can't take v(a,b) of a
    halted run, hence the let. With stages the run halts at each stage time in turn and goes on while
    the tank's amplitude still moves (Stages).
    """
    line = f"tran {step} {stop} 0 {step}"
    if pause is not None and stages is not None:
        raise ValueError("a run takes a pause or stages, not both")
    if pause is not None:
        return [f"stop when time > {pause.time:g}",
                line,
                "let startdiff = v(xdut.tankp) - v(xdut.tankn)",
                f"meas tran startswing pp startdiff from={pause.time - pause.span:g} to={pause.time:g}",
                f"if startswing > {4 * measure.OSCILLATION_V:g}",
                "delete all",
                "resume",
                "end"]
    if stages is None or not stages.times:
        return [line]
    lines, ends = [], []
    for index, time in enumerate(stages.times, 1):
        first, middle = time - stages.span, time - stages.span / 2
        cycles = STAGE_CYCLES + 1
        lines += [f"stop when time > {time:g}",
                  *([line] if index == 1 else ["resume"]),
                  "let settlediff = v(xdut.tankp) - v(xdut.tankn)",
                  f"meas tran late{index} pp settlediff from={middle:g} to={time:g}",
                  f"if late{index} > {4 * measure.OSCILLATION_V:g}",
                  "let settlesquare = settlediff * settlediff",
                  f"meas tran start{index}a when settlediff=0 rise=1 td={first:g}",
                  f"meas tran end{index}a when settlediff=0 rise={cycles} td={first:g}",
                  f"meas tran start{index}b when settlediff=0 rise=1 td={middle:g}",
                  f"meas tran end{index}b when settlediff=0 rise={cycles} td={middle:g}",
                  f"meas tran energy{index}a integ settlesquare from=$&start{index}a to=$&end{index}a",
                  f"meas tran energy{index}b integ settlesquare from=$&start{index}b to=$&end{index}b",
                  f"let square{index}a = energy{index}a / (end{index}a - start{index}a)",
                  f"let square{index}b = energy{index}b / (end{index}b - start{index}b)",
                  *[line for number, node in enumerate(stages.nodes, 1) for line in (
                      f"let settleoffset{number} = {node} - v(vtune)",
                      f"meas tran offset{index}n{number} avg settleoffset{number} from=$&start{index}b to=$&end{index}b")],
                  "if " + " | ".join([f"(abs(square{index}b - square{index}a) > {stages.tolerance:g} * square{index}b)"]
                                     + [f"(abs(offset{index}n{number}) > {stages.offset:g})"
                                        for number in range(1, len(stages.nodes) + 1)]),
                  "delete all"]
        ends += ["end", "end"]
    return lines + ["resume"] + ends


def deck(header, netlist, params, stop, waves_file, step="0.4p", waves=WAVES, options=None, pause=None, stages=None):
    """A deck of the macro in its bench drivers, writing the named waveforms."""
    settings = " ".join(f"{name}={value}" for name, value in ({"tune_ohm": FORCE_OHM} | params).items())
    return "\n".join([
        "* rivertune short transient",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'coils.spice'}",
        f".include {ROOT / 'cells' / 'rivertune.spice'}",
        f".include {ROOT / 'benches' / 'macro.inc'}",
        *([options] if options else []),
        f".param {settings}",
        # only the written waveforms and the tank that the halts read are kept, which saves memory and time
        f".save {' '.join(dict.fromkeys(PROBES[name] for name in [*waves, 'tankp', 'tankn']))}",
        ".control",
        "set num_threads=1",
        *transient(step, stop, pause, stages),
        f"wrdata {waves_file} {' '.join(PROBES[name] for name in waves)}",
        ".endc",
        ".end",
        "",
    ])


class Runner:
    """Numbered runs in one folder, one ngspice at a time.

    A tone run starts with the ring-up pulse, first halts at `stop` and is read over its last `window`
    span. While its amplitude still moves it goes on by `extend` at a time, up to `longest`.
    """

    def __init__(self, header, netlist, folder, stop=1.0005e-9, window=(0.5e-9, 1.0e-9), extend=0.5e-9,
                 longest=4.5005e-9):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.stop, self.window, self.count = stop, window, 0
        self.extend, self.longest = extend, longest
        # nanoseconds of the macro simulated by this runner's runs
        self.simulated = 0.0

    def stages(self):
        """The tone runs' halts: `stop`, then every `extend` up to one step short of `longest`."""
        count = round((self.longest - self.stop) / self.extend)
        return Stages(tuple(self.stop + index * self.extend for index in range(count)),
                      self.window[1] - self.window[0], STAGE_TOLERANCE,
                      tuple(PROBES[name] for name in ("gatep", "gaten")), STAGE_OFFSET)

    def run(self, params, stop, until, waves=WAVES, header=None, keep=False, pause=None, stages=None):
        """Waveforms of one transient; a stall after `until` keeps what was written up to there."""
        self.count += 1
        name = f"run{self.count:03d}"
        data = self.folder / f"{name}.data"
        for options in (None, RETRY_OPTIONS):
            text = deck(header or self.header, self.netlist, params, f"{stop:g}", data.name, waves=waves,
                        options=options, pause=pause, stages=stages)
            (self.folder / f"{name}.sp").write_text(text)
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
            log = done.stdout + done.stderr
            (self.folder / f"{name}.log").write_text(log)
            if not failed_start(log):
                break
            if options is None:
                print(f"# {name}: no operating point, run again with {RETRY_OPTIONS}", flush=True)
        stall = stall_time(log)
        if stall is not None and stall >= until and data.exists():
            # A run can stall on its very last step. What it wrote up to there is a whole solution,
            # so a stall after the measured window costs nothing.
            print(f"# {name} stalled at {stall * 1e9:.4f} ns, after its window", flush=True)
        elif done.returncode != 0 or stall is not None or "rror" in log or not data.exists():
            raise SimulationError(f"ngspice failed in {name} ({params}); see {self.folder / name}.log")
        table = measure.read_table(data, waves)
        self.simulated += table["time"][-1] * 1e9
        if not keep:
            data.unlink()
        return name, table

    def tone(self, header=None, **params):
        """Frequency, outp amplitude, single-ended tank swing and smallest pair Vce of one steady run.

        The run is read over the span of `window` that ends where it stopped, once its amplitude has
        settled. One that still moves at `longest` gives no tone and fails. The ring-up pulse (macro.inc)
        starts the tank near its settled swing; a core that can't hold it rings down to a dead tone.
        """
        params = {"ring": 1} | params
        name, table = self.run(params, self.longest, self.window[1], waves=TONE_WAVES, header=header,
                               stages=self.stages())
        span = self.window[1] - self.window[0]
        end = float(table["time"][-1])
        first = end - span
        dead = dead_tone(measure.window(table, first, end))
        if dead is not None:
            return dead
        differential = table["tankp"] - table["tankn"]
        target = float(params.get("vt", 0.55))
        starts = {node: measure.settled_start(table["time"], differential, table[node], target, VTUNE_TOLERANCE, first)
                  for node in ("vtune", "gatep", "gaten")}
        node, start = max(starts.items(), key=lambda item: item[1])
        if end - start < 0.3 * span:
            raise SimulationError(f"{name}: {node} is not within {VTUNE_TOLERANCE * 1e3:g} mV of {target} V "
                                  f"until {start * 1e9:.3f} ns")
        final = measure.window(table, first, end)
        tone = measure_tone(measure.window(table, start, end))
        if tone.frequency is not None:
            drift = measure.amplitude_drift(final["time"], final["tankp"] - final["tankn"], tone.frequency)
            if abs(drift) > AMPLITUDE_TOLERANCE:
                raise SimulationError(f"{name}: the tank's amplitude still moves by {100 * drift:+.2f}% over "
                                      f"{first * 1e9:.3f} to {end * 1e9:.3f} ns ({params})")
        return tone


def band_runners(where, names):
    """A runner for each named band, each in a folder of its own inside the run folder."""
    runners = {}
    for name in names:
        (where["folder"] / name).mkdir(exist_ok=True)
        runners[name] = Runner(where["header"], where["netlist"], where["folder"] / name)
    return runners


def side_by_side(jobs):
    """Results of the named jobs run at once, one thread each. Every job runs to its end before the
    first failure is raised."""
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception as error:
                failures.append(error)
    if failures:
        raise failures[0]
    return results


def pair_vce(table):
    return float(min(np.min(table["tankp"] - table["tail"]), np.min(table["tankn"] - table["tail"])))


def dead_tone(table):
    """Tone of a window whose tank does not swing, or None when it does.

    A tank rung only by the start-up noise still crosses its mean, so it would give a frequency near
    its resonance. It gives none here, and its outp amplitude is read as it is.
    """
    swing = measure.tank_swing(table["tankp"], table["tankn"])
    if swing >= measure.OSCILLATION_V:
        return None
    return Tone(None, float(np.ptp(table["outp"])) / 2, swing, pair_vce(table))


def measure_tone(table):
    """Tone of a run's window: the tank swing is half the differential fundamental."""
    dead = dead_tone(table)
    if dead is not None:
        return dead
    differential = table["tankp"] - table["tankn"]
    frequency = measure.frequency(table["time"], differential)
    return Tone(frequency, measure.fundamental(table["time"], table["outp"], frequency),
                measure.fundamental(table["time"], differential, frequency) / 2, pair_vce(table))
