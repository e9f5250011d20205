import dataclasses
import math
import subprocess
from pathlib import Path

import pytest

from rivertune import model, trim
from rivertune.runner import Tone

ROOT = Path(__file__).resolve().parent.parent

# parameters for the hand-worked points: each bank unit 20 fF, a 40 fF step centred at Vtune 0.55 V, and
# coils of their own so that the hand figures don't follow the coil model
HAND = {"l1": 58.3e-12, "l2": 39.5e-12, "c0_low": 200e-15, "c_lsb_low": 20e-15, "c_step_low": 40e-15, "v_mid_low": 0.55, "v_width_low": 0.1,
        "f_sr": 50e9, "bias_trim_low": 2, "bias_down_low": 0.01,
        "c0_high": 150e-15, "c_lsb_high": 20e-15, "c_step_high": 40e-15, "v_mid_high": 0.55, "v_width_high": 0.1,
        "bias_trim_high": 3, "bias_up_high": -0.004}

# close to the typical die: low band 23 to 29 GHz, high band 33 to 45 GHz
TRUE = {"f_sr": 47e9, "c0_low": 185e-15, "c_lsb_low": 15e-15, "c_step_low": 45e-15, "v_mid_low": 0.55,
        "v_width_low": 0.18, "c0_high": 200e-15, "c_lsb_high": 14e-15, "c_step_high": 38e-15, "v_mid_high": 0.62,
        "v_width_high": 0.22}
TRIMMED = {0: 2, 1: 3}


def made_points(params, vcc=1.2):
    points = []
    for band, bias in TRIMMED.items():
        for bank in range(8):
            for vtune in model.VTUNE_ENDS:
                points.append(model.Point(band, bank, bias, vtune,
                                          float(model.frequency_ghz(params, band, bank, bias, vtune, vcc))))
        for vtune in (0.375, 0.55, 0.725):
            points.append(model.Point(band, model.SHAPE_BANK, bias, vtune,
                                      float(model.frequency_ghz(params, band, model.SHAPE_BANK, bias, vtune, vcc))))
    return points


# equation

def test_equation_high_band_by_hand():
    # bank 3 at Vtune 0.55 V sits on the step's midpoint, so C = 150 + 3 x 20 + 40 / 2 = 230 fF
    # f = 1 / (2 pi sqrt(58.3 pH x 230 fF)) = 1 / (2 pi x 3.6618 ps) = 43.463 GHz
    assert model.frequency_ghz(HAND, 1, 3, 3, 0.55, 1.2) == pytest.approx(43.463, rel=1e-4)
    # two codes above the trimmed code 3: 43.463 x (1 - 2 x 0.004) = 43.116 GHz
    assert model.frequency_ghz(HAND, 1, 3, 5, 0.55, 1.2) == pytest.approx(43.116, rel=1e-4)
    # a bank[2] step of 0.5% lifts bank 3: 43.463 x 1.005 = 43.680 GHz, and with the bias term
    # 43.463 x (1 - 0.008 + 0.005) = 43.333 GHz
    stepped = HAND | {"bank_step_high": 0.005}
    assert model.frequency_ghz(stepped, 1, 3, 3, 0.55, 1.2) == pytest.approx(43.680, rel=1e-4)
    assert model.frequency_ghz(stepped, 1, 3, 5, 0.55, 1.2) == pytest.approx(43.333, rel=1e-4)
    # Vtune up by one width: C = 210 + 20 (1 + tanh(1)) = 245.23 fF, f = 43.463 x sqrt(230 / 245.23) = 42.092 GHz,
    # and down by one: C = 210 + 20 (1 + tanh(-1)) = 214.77 fF, f = 43.463 x sqrt(230 / 214.77) = 44.978 GHz
    assert model.frequency_ghz(HAND, 1, 3, 3, 0.65, 1.2) == pytest.approx(42.092, rel=1e-4)
    assert model.frequency_ghz(HAND, 1, 3, 3, 0.45, 1.2) == pytest.approx(44.978, rel=1e-4)


def test_equation_low_band_by_hand():
    # C = 200 + 60 + 20 = 280 fF. At f = 27.955 GHz, (f / f_sr)^2 = 0.31259, so L2 reads 39.5 / 0.68741 = 57.462 pH
    # and L = 115.762 pH; 1 / (2 pi sqrt(115.762 pH x 280 fF)) = 27.955 GHz closes the loop
    frequency = model.frequency_ghz(HAND, 0, 3, 2, 0.55, 1.2)
    assert frequency == pytest.approx(27.955, rel=1e-4)
    inductance = HAND["l1"] + HAND["l2"] / (1 - (frequency / 50) ** 2)
    assert inductance == pytest.approx(115.762e-12, rel=1e-4)
    assert 1 / (2 * math.pi * math.sqrt(inductance * 280e-15)) / 1e9 == pytest.approx(frequency, rel=1e-9)
    # one code below the trimmed code 2: 27.955 x (1 - 0.01) = 27.675 GHz
    assert model.frequency_ghz(HAND, 0, 3, 1, 0.55, 1.2) == pytest.approx(27.675, rel=1e-4)


@pytest.mark.parametrize("band", [0, 1])
def test_bank_step_leaves_banks_4_to_7(band):
    suffix = model.SUFFIX[band]
    stepped = HAND | {f"bank_step_{suffix}": -0.006}
    for bank in range(8):
        ratio = (model.frequency_ghz(stepped, band, bank, 3, 0.55, 1.2)
                 / model.frequency_ghz(HAND, band, bank, 3, 0.55, 1.2))
        assert ratio == pytest.approx(1.0 if bank >= 4 else 0.994, rel=1e-12)


@pytest.mark.parametrize("band", [0, 1])
def test_equation_follows_vtune_alone(band):
    # the varactors' channels sit at vss, so with no C0 coefficient the supply leaves the frequency alone
    assert model.frequency_ghz(HAND, band, 5, 2, 0.55, 1.08) == pytest.approx(model.frequency_ghz(HAND, band, 5, 2, 0.55, 1.32),
                                                                              rel=1e-12)
    # and the frequency falls as Vtune rises, at every Vtune
    curve = [model.frequency_ghz(HAND, band, 5, 2, vtune, 1.2) for vtune in (0.2, 0.375, 0.55, 0.725, 0.9)]
    assert all(later < earlier for earlier, later in zip(curve[:-1], curve[1:]))


def test_supply_moves_only_c0():
    # 50 mV over vcc_nom at -0.2/V takes C0 to 150 x 0.99 = 148.5 fF, so C = 228.5 fF and
    # f = 43.463 x sqrt(230 / 228.5) = 43.606 GHz
    pushed = HAND | {"c0_vcc_high": -0.2}
    assert model.frequency_ghz(pushed, 1, 3, 3, 0.55, 1.25) == pytest.approx(43.606, rel=1e-4)


def test_capacitance_inverts_the_equation():
    frequency = model.frequency_ghz(HAND, 0, 3, 2, 0.55, 1.2) * 1e9
    assert model.capacitance(frequency, 0, 50e9) == pytest.approx(280e-15, rel=1e-9)
    assert model.capacitance(43.46322381e9, 1, None) == pytest.approx(230e-15, rel=1e-8)


# fit

@pytest.mark.parametrize("band", [0, 1])
def test_fit_recovers_known_parameters_in_both_orders(band):
    points = made_points(TRUE)
    forward = model.fit_band(points, band, TRIMMED[band], 1.2)
    backward = model.fit_band(points[::-1], band, TRIMMED[band], 1.2)
    for key, value in forward.params.items():
        assert backward.params[key] == pytest.approx(value, rel=1e-9), key
        if key in TRUE:
            assert value == pytest.approx(TRUE[key], rel=1e-6), key
    assert forward.params[f"bias_trim_{model.SUFFIX[band]}"] == TRIMMED[band]
    assert max(abs(error) for error in forward.residuals.values()) < 1e-9
    assert len(forward.singular) == (7 if band == 0 else 6)
    assert forward.params[f"bank_step_{model.SUFFIX[band]}"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("band", [0, 1])
@pytest.mark.parametrize("step", [0.006, 0.001, -0.001, -0.004])
def test_fit_recovers_a_known_bank_step(band, step, capsys):
    suffix = model.SUFFIX[band]
    truth = TRUE | {f"bank_step_{suffix}": step}
    fitted = model.fit_band(made_points(truth), band, TRIMMED[band], 1.2)
    assert fitted.params[f"bank_step_{suffix}"] == pytest.approx(step, rel=1e-6)
    for key, value in truth.items():
        if key.endswith(suffix) or (band == 0 and key == "f_sr"):
            assert fitted.params[key] == pytest.approx(value, rel=1e-6), key
    assert max(abs(error) for error in fitted.residuals.values()) < 1e-9
    assert fitted.singular[-1] > fitted.singular[0] / model.CONDITION_LIMIT
    assert "bank[2] step" not in capsys.readouterr().out


# Listed miss: with the varactor's step in Vtune alone, this stray pattern in the low band lowers the error
# without end as f_sr grows (0.179% rms at 40 GHz, 0.113% at 1 THz), so the fit does not converge there.
@pytest.mark.parametrize("band", [pytest.param(0, marks=pytest.mark.xfail(
    strict=True, raises=model.FitError, reason="listed miss: the low band's f_sr runs away on this stray pattern")), 1])
def test_fit_converges_on_points_off_the_equation(band):
    # the transistors stray from the equation by a few tenths of a percent; the fit must still end at a minimum
    points = [point._replace(frequency_ghz=point.frequency_ghz * (1 + 0.003 * math.sin(3 * index)))
              for index, point in enumerate(made_points(TRUE))]
    fitted = model.fit_band(points, band, TRIMMED[band], 1.2)
    assert 0.001 < max(abs(error) for error in fitted.residuals.values()) < 0.004
    assert fitted.params[f"c_lsb_{model.SUFFIX[band]}"] == pytest.approx(TRUE[f"c_lsb_{model.SUFFIX[band]}"], rel=0.05)


def test_fit_keeps_the_bank_weights_binary(capsys):
    # an MSB with the LSB's capacitor: banks 4 to 7 hold 1 to 4 units, not 4 to 7
    points = []
    for point in made_points(TRUE):
        units = point.bank - 3 * (point.bank >= 4)
        frequency = model.frequency_ghz(TRUE, point.band, units, point.bias, point.vtune, 1.2)
        points.append(point._replace(frequency_ghz=float(frequency)))
    fitted = model.fit_band(points, 1, TRIMMED[1], 1.2)
    assert max(abs(error) for error in fitted.residuals.values()) > 0.02
    # the bank[2] step would take up most of it, at -7.8%, so the band is fitted without one
    assert fitted.params["bank_step_high"] == 0.0
    assert len(fitted.singular) == 5
    assert "high fit: a bank[2] step of -7.85% is beyond the tail's 2%" in capsys.readouterr().out


def test_fit_without_a_step_when_the_step_fit_fails(monkeypatch, capsys):
    solve = model.solve

    def failing(points, band, vcc, vector, names):
        if "bank_step" in names:
            raise model.FitError("high band: the fit did not converge in 1000 iterations")
        return solve(points, band, vcc, vector, names)

    monkeypatch.setattr(model, "solve", failing)
    fitted = model.fit_band(made_points(TRUE | {"bank_step_high": 0.004}), 1, TRIMMED[1], 1.2)
    assert fitted.params["bank_step_high"] == 0.0
    assert len(fitted.singular) == 5
    assert "high fit: no fit with a bank[2] step (high band: the fit did not converge" in capsys.readouterr().out


def bias_records(slopes, trimmed=3, band=1, step=0.0):
    records = []
    params = TRUE | {"bias_trim_high": trimmed, "bias_down_high": slopes[0], "bias_up_high": slopes[1],
                     "bank_step_high": step}
    for bias in (1, 2, 3, 7):
        for bank in (0, 3, 4, 7):
            frequency = float(model.frequency_ghz(params, band, bank, bias, 0.55, 1.2))
            records.append(trim.Record(None, band, bank, bias, 0.55, frequency, 0.2, 0.3))
    return records


def test_bias_term_recovers_both_slopes():
    params, used = model.fit_bias(bias_records((0.0105, -0.0045)), 1, 3)
    assert params["bias_down_high"] == pytest.approx(0.0105, rel=1e-9)
    assert params["bias_up_high"] == pytest.approx(-0.0045, rel=1e-9)
    assert len(used) == 12


@pytest.mark.parametrize("step", [0.005, -0.003])
def test_bias_term_beside_a_bank_step(step):
    # banks 0 and 3 carry the step at every code, so their ratio to the trimmed code is the term over 1 + step
    records = bias_records((0.0105, -0.0045), step=step)
    params, _ = model.fit_bias(records, 1, 3, bank_step=step)
    assert params["bias_down_high"] == pytest.approx(0.0105, rel=1e-9)
    assert params["bias_up_high"] == pytest.approx(-0.0045, rel=1e-9)
    plain, _ = model.fit_bias(records, 1, 3)
    assert plain["bias_down_high"] != pytest.approx(0.0105, rel=1e-5)


def test_bias_term_leaves_out_a_dead_code(capsys):
    records = bias_records((0.0105, -0.0045))
    records = [record if record.bias != 1 else dataclasses.replace(record, frequency_ghz=None) for record in records]
    params, used = model.fit_bias(records, 1, 3)
    assert params["bias_down_high"] == pytest.approx(0.0105, rel=1e-9)
    assert len(used) == 8
    assert "bias 1 bank 0: the tank does not swing" in capsys.readouterr().out


def test_bias_term_at_the_lowest_code_has_no_down_slope():
    params, _ = model.fit_bias([r for r in bias_records((0.0, -0.0045), trimmed=1) if r.bias >= 1], 1, 1)
    assert params["bias_down_high"] == 0.0
    assert params["bias_up_high"] == pytest.approx(-0.0045, rel=1e-9)


def garble(points, how):
    if how == "missing":
        return [point for point in points if not (point.band == 1 and point.bank == 5 and point.vtune == 0.9)]
    index = next(i for i, point in enumerate(points) if point.band == 1 and point.bank == 5 and point.vtune == 0.9)
    value = {"nan": math.nan, "none": None, "mhz": points[index].frequency_ghz * 1000}[how]
    return points[:index] + [points[index]._replace(frequency_ghz=value)] + points[index + 1:]


@pytest.mark.parametrize("how, message", [
    ("missing", "high band at bias 3: no point at bank 5 at 0.9 V"),
    ("nan", "bank 5, bias 3, Vtune 0.9 V: frequency nan is not a finite number"),
    ("none", "bank 5, bias 3, Vtune 0.9 V: no frequency, the tank does not swing"),
    ("mhz", "looks like MHz"),
])
def test_garbled_points_fail_with_a_message(how, message):
    with pytest.raises(model.FitError, match=message):
        model.fit_band(garble(made_points(TRUE), how), 1, 3, 1.2)


def test_points_given_twice_fail():
    points = made_points(TRUE)
    with pytest.raises(model.FitError, match="given twice"):
        model.fit_band(points + points[-1:], 1, 3, 1.2)


def test_points_that_rise_with_the_bank_fail():
    points = [point._replace(frequency_ghz=30 + point.bank - 2 * point.vtune) for point in made_points(TRUE)]
    with pytest.raises(model.FitError, match="high band"):
        model.fit_band(points, 1, 3, 1.2)


@pytest.mark.parametrize("band", [0, 1])
def test_points_that_rise_with_vtune_fail(band):
    # the old tank's curve, the same points mirrored about 0.55 V, can't be met by a step that rises with Vtune
    points = [point._replace(frequency_ghz=float(model.frequency_ghz(TRUE, point.band, point.bank, point.bias,
                                                                     round(1.1 - point.vtune, 6), 1.2)))
              for point in made_points(TRUE)]
    with pytest.raises(model.FitError, match=f"{model.SUFFIX[band]} band: no grid node gives positive capacitances, "
                                             f"so the points don't fall with the bank code and with Vtune"):
        model.fit_band(points, band, TRIMMED[band], 1.2)


@pytest.mark.parametrize("band", [0, 1])
@pytest.mark.parametrize("middle", [0.25, 0.85])
def test_fit_finds_a_midpoint_near_either_end_of_vtune(band, middle):
    suffix = model.SUFFIX[band]
    truth = TRUE | {f"v_mid_{suffix}": middle}
    fitted = model.fit_band(made_points(truth)[::-1], band, TRIMMED[band], 1.2)
    assert fitted.params[f"v_mid_{suffix}"] == pytest.approx(middle, rel=1e-6)
    assert max(abs(error) for error in fitted.residuals.values()) < 1e-9


def test_a_step_too_sharp_to_fit_is_singular():
    # a 5 mV wide step between the Vtune values leaves its midpoint and width with no effect on any point
    sharp = TRUE | {"v_width_high": 0.005, "v_mid_high": 0.65}
    with pytest.raises(model.FitError, match="high band: the fit (is singular|did not converge)"):
        model.fit_band(made_points(sharp), 1, 3, 1.2)


# bench parts

class FakeRun:
    """Runner stand-in: the equation's frequencies, a dead tank where asked."""

    def __init__(self, header, dead=()):
        self.header, self.dead, self.asked, self.count, self.stop = header, dead, [], 0, 1.5005e-9

    def tone(self, header=None, band=0, bank=0, biascode=0, vt=0.55):
        self.asked.append((band, bank, biascode, float(vt)))
        self.count += 1
        if (bank, float(vt)) in self.dead:
            return Tone(None, 0.001, 0.002, 0.9)
        params = TRUE | {"bias_trim_low": 2, "bias_down_low": 0.01, "bias_up_low": -0.004}
        frequency = model.frequency_ghz(params, band, bank, biascode, float(vt), 1.2)
        # power rises with the bias code, so the trim settles on code 2
        amplitude = 0.05 if biascode < 2 else 0.2
        return Tone(frequency * 1e9, amplitude, 0.2, 0.5)


def header_file(tmp_path, vdd=1.2, temp=27):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    return header


def test_band_runs_reuse_the_trim(tmp_path):
    run = FakeRun(header_file(tmp_path))
    choice, records, points = model.band_runs(run, tmp_path, "low", reuse=True)
    assert choice.code == 2
    # 16 ends and two more Vtune values at bank 0; bank 0 at 0.55 V comes from the trim
    own = [asked for asked in run.asked if asked[2] == 2 and asked[3] != 0.55]
    assert len(own) == 18
    assert len(run.asked) == len(records) + 18
    assert {(p.bank, p.vtune) for p in points} >= {(0, 0.55), (7, 0.55)}
    model.fit_band(points, 0, 2, 1.2)


def test_band_runs_fail_on_a_dead_tank(tmp_path):
    run = FakeRun(header_file(tmp_path), dead={(6, 0.2)})
    with pytest.raises(model.DeadTank, match="low band, bank 6, bias 2, Vtune 0.2 V: the tank swings only 0.002 V"):
        model.band_runs(run, tmp_path, "low", reuse=True)


def test_trim_runs_stand_in_only_at_the_trim_conditions():
    assert model.same_conditions("* tt\n.temp 27\n.param vdd=1.2\n")
    assert not model.same_conditions("* tt\n.temp 27\n.param vdd=1.08\n")
    assert not model.same_conditions("* tt\n.temp 85\n.param vdd=1.2\n")


# compiled model against the equation

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    osdi = folder / "rivertune.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "rivertune.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and osdi.exists(), done.stdout + done.stderr
    (folder / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    return folder


def test_compiled_model_agrees_with_the_equation(compiled, tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(compiled))
    params = TRUE | {"bias_trim_low": 2, "bias_down_low": 0.012, "bias_up_low": -0.003, "bias_trim_high": 5,
                     "bias_down_high": 0.008, "bias_up_high": -0.02, "c0_vcc_low": 0.05, "c0_temp_high": -2e-4,
                     "vcc_nom": 1.2, "temp_nom": 27, "bank_step_low": 0.004, "bank_step_high": -0.005}
    card = tmp_path / "card.inc"
    card.write_text(model.model_card(params, "test card"))
    header = header_file(tmp_path, vdd=1.1, temp=60)
    points = [(0, 0, 2, 0.2), (0, 7, 0, 0.9), (0, 3, 6, 0.55), (0, 4, 2, 0.55), (1, 0, 5, 0.9), (1, 7, 1, 0.2),
              (1, 4, 7, 0.45), (1, 3, 5, 0.45)]
    compiled_ghz = model.run_model(tmp_path, "points", header, card, points)
    for (band, bank, bias, vtune), value in zip(points, compiled_ghz):
        assert value == pytest.approx(model.frequency_ghz(params, band, bank, bias, vtune, 1.1, temp=60), rel=1e-7)
    # the supply and temperature terms are in play: without them the low band's bank 0 moves by 0.1%
    plain = model.frequency_ghz(TRUE | {"bias_trim_low": 2, "bias_down_low": 0.012, "bank_step_low": 0.004},
                                0, 0, 2, 0.2, 1.1)
    assert abs(compiled_ghz[0] / plain - 1) > 1e-3
    # and so is the bank[2] step: the high band's bank 3 at its trimmed code sits 0.5% under the step-less equation
    unstepped = params | {"bank_step_high": 0.0}
    plain = model.frequency_ghz(unstepped, 1, 3, 5, 0.45, 1.1, temp=60)
    assert compiled_ghz[7] / plain == pytest.approx(0.995, rel=1e-7)


def test_compiled_model_needs_its_library(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    card = tmp_path / "card.inc"
    card.write_text(model.model_card(TRUE, "test card"))
    with pytest.raises(model.runner.SimulationError, match="did not run at every point"):
        model.run_model(tmp_path, "points", header_file(tmp_path), card, [(0, 0, 2, 0.2)])


def test_header_conditions():
    assert model.header_conditions("* tt\n.temp -20\n.param vdd=1.08\n") == (1.08, -20.0)
    with pytest.raises(model.runner.SimulationError, match="exactly one"):
        model.header_conditions("* tt\n.param vdd=1.08\n")


def test_params_file_reads_back_as_written(tmp_path):
    params = model.DEFAULTS | {"c0_low": 219.4e-15, "bias_trim_high": 3, "c0_vcc_high": -0.27}
    path = tmp_path / "params.inc"
    path.write_text(model.model_card(params, "made up"))
    read = model.read_params(path)
    assert read == pytest.approx(params, rel=1e-9)
    assert model.frequency_ghz(read, 0, 3, 2, 0.55, 1.2) == pytest.approx(model.frequency_ghz(params, 0, 3, 2, 0.55, 1.2))


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("+ c0_low=", "+ c0_lo="), "unknown parameter"),
    (lambda text: text.replace("+ c_step_high=", "+ c_step_high=4x"), "is not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if "f_sr" not in line), "missing f_sr"),
    (lambda text: text.replace(".model", "model"), "does not start"),
])
def test_garbled_params_file_fails(tmp_path, change, words):
    path = tmp_path / "params.inc"
    path.write_text(change(model.model_card(model.DEFAULTS, "made up")))
    with pytest.raises(model.FitError, match=words):
        model.read_params(path)


def test_card_written_before_the_bank_step_reads_as_zero_step(tmp_path):
    path = tmp_path / "params.inc"
    text = model.model_card(model.DEFAULTS | {"bank_step_low": 0.003}, "made up")
    path.write_text("\n".join(line for line in text.splitlines() if "bank_step" not in line) + "\n")
    read = model.read_params(path)
    assert (read["bank_step_low"], read["bank_step_high"]) == (0.0, 0.0)
    path.write_text("\n".join(line for line in text.splitlines() if "bank_step" not in line and "c0_high" not in line))
    with pytest.raises(model.FitError, match="missing c0_high$"):
        model.read_params(path)


def test_committed_typical_params_read():
    params = model.read_params(model.Path(__file__).resolve().parent.parent / "model" / "params" / "tt.inc")
    assert 24.0 < model.frequency_ghz(params, 0, 3, params["bias_trim_low"], 0.55, 1.2) < 28.0


def test_coil_values_follow_the_coil_model(tmp_path):
    coils = tmp_path / "coils.spice"
    coils.write_text(".subckt tank_coil vcc tankp tankn tapp tapn l1=58.3p l2=38.3p noise=0 drive=0\n.ends\n")
    assert model.coil_values(coils) == pytest.approx((58.3e-12, 38.3e-12))
    coils.write_text(".subckt load_coil vcc out l=290p\n.ends\n")
    with pytest.raises(model.FitError, match="no tank_coil"):
        model.coil_values(coils)
    with pytest.raises(model.FitError, match="cannot read"):
        model.coil_values(tmp_path / "missing.spice")
