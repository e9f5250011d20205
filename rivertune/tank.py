"""Tank impedance, Q and noise, and the Leeson estimate of phase noise."""

import math
import os

import numpy as np

from rivertune import measure

BOLTZMANN = 1.380649e-23

# the start-up current of the tank coil is held 1 ps a sample
HOLD = 1e-12

# oscillating window of the noise bench's transient, as the osc bench
WINDOW = (1.5e-9, 2.0e-9)
OFFSET = 1e6

# the noise bench's Kvco runs sit this far either side of its Vtune
KVCO_STEP = 0.025


def kelvin():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text) + 273.15
    except (TypeError, ValueError):
        raise measure.MeasureError(f"SIGNOFF_TEMP is not a temperature: {text!r}") from None


def density_at(path, frequency_hz):
    """Noise density of a wrdata noise spectrum at one frequency inside its sweep."""
    table = measure.read_table(path, ["density"])
    sweep, density = table["time"], table["density"]
    if not sweep[0] <= frequency_hz <= sweep[-1]:
        raise measure.MeasureError(f"{frequency_hz / 1e9:.3f} GHz is outside the noise sweep of {path}")
    value = float(np.interp(frequency_hz, sweep, density))
    if value <= 0:
        raise measure.MeasureError(f"{path} has no noise at {frequency_hz / 1e9:.3f} GHz")
    return value


def impedance(path):
    """(f0, Rp, Q) of a differential tank from its impedance magnitude."""
    table = measure.read_table(path, ["z"])
    centre, peak = measure.resonance(table["time"], table["z"])
    return centre, peak, measure.quality(table["time"], table["z"])


def noise_factor(enabled, disabled):
    """Noise factor from the tank-referred current densities (A/rtHz) with the macro enabled and disabled."""
    if not (enabled > 0 and disabled > 0):
        raise measure.MeasureError(f"noise densities must be positive, not {enabled} and {disabled}")
    factor = (enabled / disabled) ** 2
    if factor < 1:
        raise measure.MeasureError(f"the enabled macro is quieter than its tank alone (F = {factor:.3g})")
    return factor


def leeson(f0, quality, rp, amplitude, factor, temperature, offset=OFFSET):
    """Leeson phase noise in dBc/Hz at an offset, from the differential peak amplitude across Rp."""
    for name, value in (("f0", f0), ("Q", quality), ("Rp", rp), ("amplitude", amplitude),
                        ("temperature", temperature), ("offset", offset)):
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"{name} must be positive, not {value}")
    if not factor >= 1:
        raise measure.MeasureError(f"the noise factor must be 1 or more, not {factor}")
    power = amplitude ** 2 / (2 * rp)
    spread = 1 + (f0 / (2 * quality * offset)) ** 2
    return 10 * math.log10(2 * factor * BOLTZMANN * temperature / power * spread)


def gate_fm(kvco, gate_densities, offset=OFFSET):
    """Phase noise in dBc/Hz at an offset from the varactor gates' noise voltages (V/rtHz, one a gate).

    Each gate carries half of the tank's varactor, so it moves the frequency by half of Kvco (Hz/V), and
    the gates' noise is uncorrelated. A frequency noise of S (Hz^2/Hz) gives S / (2 offset^2).
    """
    if not (math.isfinite(kvco) and kvco != 0):
        raise measure.MeasureError(f"Kvco must be finite and not zero, not {kvco}")
    if not gate_densities or not all(math.isfinite(value) and value > 0 for value in gate_densities):
        raise measure.MeasureError(f"the gates' noise densities must be positive, not {gate_densities}")
    if not (math.isfinite(offset) and offset > 0):
        raise measure.MeasureError(f"the offset must be positive, not {offset}")
    frequency_noise = sum((kvco / 2 * value) ** 2 for value in gate_densities)
    return 10 * math.log10(frequency_noise / (2 * offset ** 2))


def oscillation(path):
    """(frequency, differential amplitude) of a noise bench transient over its oscillating window."""
    table = measure.window(measure.read_table(path, ["tankp", "tankn"]), *WINDOW)
    swing = table["tankp"] - table["tankn"]
    frequency = measure.frequency(table["time"], swing)
    return frequency, measure.fundamental(table["time"], swing, frequency)


def tank(folder):
    result = {}
    for band in ("low", "high"):
        centre, peak, quality = impedance(folder / f"tank_{band}.data")
        density = density_at(folder / f"noise_{band}.data", centre)
        # Rp is differential, L is per side
        result |= {f"{band}_f0_ghz": centre / 1e9, f"{band}_rp_ohm": peak, f"{band}_q": quality,
                   f"{band}_l_ph": 1e12 * peak / (quality * 2 * math.pi * centre) / 2,
                   f"{band}_kick_ua": 1e6 * density / math.sqrt(2 * HOLD)}
    return result


def noise(folder):
    """Phase noise of the low band at 1 MHz: the Leeson estimate plus the varactor gates' FM, with their inputs."""
    temperature = kelvin()
    f0, amplitude = oscillation(folder / "noise_tran.data")
    below, _ = oscillation(folder / "noise_kvco_low.data")
    above, _ = oscillation(folder / "noise_kvco_high.data")
    kvco = (above - below) / (2 * KVCO_STEP)
    _, rp, quality = impedance(folder / "noise_tank.data")
    factor = noise_factor(density_at(folder / "noise_on.data", f0), density_at(folder / "noise_off.data", f0))
    gates = [density_at(folder / f"noise_gate{side}.data", OFFSET) for side in "pn"]
    tank_part = leeson(f0, quality, rp, amplitude, factor, temperature)
    gate_part = gate_fm(kvco, gates)
    print("note: pn_1mhz_dbc is a Leeson estimate from tank Q and the .noise of the DC operating point, "
          "not a periodic noise analysis, plus the FM of the varactor gates' noise through Kvco")
    return {"pn_1mhz_dbc": 10 * math.log10(10 ** (tank_part / 10) + 10 ** (gate_part / 10)),
            "pn_tank_dbc": tank_part, "pn_gates_dbc": gate_part, "kvco_ghz_v": kvco / 1e9, "f0_ghz": f0 / 1e9,
            "q": quality, "rp_ohm": rp, "amplitude_v": amplitude, "noise_factor": factor,
            "gate_noise_nv": 1e9 * max(gates)}
