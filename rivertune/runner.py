"""Short transients of the whole macro for the command benches."""

import os
import re
import subprocess
from pathlib import Path

from rivertune import measure

ROOT = Path(__file__).resolve().parent.parent
WAVES = ["outp", "tankp", "tankn", "tail", "vtune"]

# the tester forces vtune through 100 ohm, and a frequency counts once the pin is within 2 mV
FORCE_OHM = 100
VTUNE_TOLERANCE = 2e-3

STALL = re.compile(r"[Tt]imestep too small; time = ([-+0-9.eE]+)")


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


def deck(header, netlist, params, stop, waves_file, step="0.4p"):
    """A deck of the macro in its bench drivers, writing the tank and output waveforms."""
    settings = " ".join(f"{name}={value}" for name, value in ({"tune_ohm": FORCE_OHM} | params).items())
    return "\n".join([
        "* rivertune short transient",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'coils.spice'}",
        f".include {ROOT / 'cells' / 'rivertune.spice'}",
        f".include {ROOT / 'benches' / 'macro.inc'}",
        f".param {settings}",
        ".control",
        "set num_threads=1",
        f"tran {step} {stop} 0 {step}",
        f"wrdata {waves_file} v(outp) v(xdut.tankp) v(xdut.tankn) v(xdut.tail) v(vtune)",
        ".endc",
        ".end",
        "",
    ])


class Runner:
    """Numbered runs in one folder, one ngspice at a time."""

    def __init__(self, header, netlist, folder, stop=1.5005e-9, window=(1.0e-9, 1.5e-9)):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.stop, self.window, self.count = stop, window, 0

    def tone(self, **params):
        """(frequency in Hz, outp amplitude in V) of one steady run."""
        self.count += 1
        name = f"run{self.count:03d}"
        waves = self.folder / f"{name}.data"
        (self.folder / f"{name}.sp").write_text(deck(self.header, self.netlist, params, f"{self.stop:g}", waves.name))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        stall = stall_time(log)
        if stall is not None and stall >= self.window[1] and waves.exists():
            # A short run can stall on its very last step. What it wrote up to there is a whole
            # solution, so a stall after the measured window costs nothing.
            print(f"# {name} stalled at {stall * 1e9:.4f} ns, after its window", flush=True)
        elif done.returncode != 0 or stall is not None or "rror" in log or not waves.exists():
            raise SimulationError(f"ngspice failed in {name} ({params}); see {self.folder / name}.log")
        table = measure.read_table(waves, WAVES)
        differential = table["tankp"] - table["tankn"]
        target = float(params.get("vt", 0.55))
        start = measure.settled_start(table["time"], differential, table["vtune"], target, VTUNE_TOLERANCE,
                                      self.window[0])
        if self.window[1] - start < 0.3 * (self.window[1] - self.window[0]):
            raise SimulationError(f"{name}: the vtune pin is not within {VTUNE_TOLERANCE * 1e3:g} mV of {target} V "
                                  f"until {start * 1e9:.3f} ns")
        table = measure.window(table, start, self.window[1])
        frequency = measure.frequency(table["time"], table["tankp"] - table["tankn"])
        amplitude = measure.fundamental(table["time"], table["outp"], frequency)
        waves.unlink()
        return frequency, amplitude
