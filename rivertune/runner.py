"""Short transients of the whole macro for the command benches."""

import os
import subprocess
from pathlib import Path

from rivertune import measure

ROOT = Path(__file__).resolve().parent.parent
WAVES = ["outp", "tankp", "tankn", "tail"]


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
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([
        "* rivertune short transient",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'coils.spice'}",
        f".include {ROOT / 'cells' / 'rivertune.spice'}",
        f".include {ROOT / 'benches' / 'macro.inc'}",
        f".param {settings}",
        ".control",
        f"tran {step} {stop} 0 {step}",
        f"wrdata {waves_file} v(outp) v(xdut.tankp) v(xdut.tankn) v(xdut.tail)",
        ".endc",
        ".end",
        "",
    ])


class Runner:
    """Numbered runs in one folder, one ngspice at a time."""

    def __init__(self, header, netlist, folder, stop=1.5003e-9, window=(1.0e-9, 1.5e-9)):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.stop, self.window, self.count = stop, window, 0

    def tone(self, **params):
        """(frequency in Hz, outp amplitude in V) of one steady run."""
        self.count += 1
        name = f"run{self.count:03d}"
        waves = self.folder / f"{name}.data"
        (self.folder / f"{name}.sp").write_text(deck(self.header, self.netlist, params, f"{self.stop:g}", waves.name))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "Timestep too small" in done.stdout or not waves.exists():
            raise SimulationError(f"ngspice failed in {name} ({params}); see {self.folder / name}.log")
        table = measure.window(measure.read_table(waves, WAVES), *self.window)
        frequency = measure.frequency(table["time"], table["tankp"] - table["tankn"])
        amplitude = measure.fundamental(table["time"], table["outp"], frequency)
        waves.unlink()
        return frequency, amplitude
