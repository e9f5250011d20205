import pytest

from rivertune import measure, trim, tune
from rivertune.runner import Tone


def test_band_figures_leave_a_dead_code_out(capsys):
    # codes step by 0.9 GHz and tune over 1.4 GHz; code 3 does not swing at Vtune 0.2 V
    def simulate(band, bank, biascode, vt):
        vtune = float(vt)
        if bank == 3 and vtune < 0.5:
            return Tone(None, 0.001, 0.002, 0.9)
        return Tone((28.0 - 0.9 * bank + 2.0 * (vtune - 0.2)) * 1e9, 0.2, 0.3, 0.5)

    figures = tune.band_figures(simulate, "low", 0, (24.25e9, 27.5e9), 2)
    # codes 2 and 4 are held against each other: (28.0 - 3.6 + 1.4) - (28.0 - 1.8) = -0.4 GHz over 26.2 GHz
    assert figures["low_overlap_pct"] == pytest.approx(100 * -0.4 / 26.2, abs=1e-3)
    assert figures["low_bottom_ghz"] == pytest.approx(28.0 - 6.3)
    assert figures["low_top_ghz"] == pytest.approx(29.4)
    assert "code 3: no oscillation" in capsys.readouterr().out


def test_band_figures_read_the_power_of_a_dead_edge(capsys):
    # the top code reaches the edge at both ends, but goes dead in between
    def simulate(band, bank, biascode, vt):
        vtune = float(vt)
        if bank == 0 and 0.3 < vtune < 0.8:
            return Tone(None, 0.001, 0.002, 0.9)
        return Tone((28.0 - 0.9 * bank + 2.0 * (vtune - 0.2)) * 1e9, 0.2, 0.3, 0.5)

    figures = tune.band_figures(simulate, "low", 0, (24.25e9, 28.5e9), 2)
    # 1 mV peak into 50 ohm is -50 dBm
    assert figures["low_pout_dbm"] == pytest.approx(-50.0, abs=0.01)
    assert "no oscillation, -50.00 dBm" in capsys.readouterr().out


def test_band_figures_without_edges_skip_the_search():
    calls = []

    def simulate(band, bank, biascode, vt):
        calls.append((bank, vt))
        return Tone((28.0 - 0.9 * bank + 2.0 * (float(vt) - 0.2)) * 1e9, 0.2, 0.3, 0.5)

    figures = tune.band_figures(simulate, "low", 0, (), 2)
    assert len(calls) == 16
    assert "low_pout_dbm" not in figures
    # every pair overlaps by 0.5 GHz, the least share against code 0's bottom of 28 GHz
    assert figures["low_overlap_pct"] == pytest.approx(100 * 0.5 / 28.0, abs=1e-3)


def bowed(falling):
    """Codes 0.9 GHz apart that tune over 1.4 GHz on a bowed curve, rising with Vtune or its mirror image."""
    def simulate(band, bank, biascode, vt):
        vtune = 1.1 - float(vt) if falling else float(vt)
        return Tone((28.0 - 0.9 * bank + 2.0 * (vtune - 0.2) - (vtune - 0.2) * (0.9 - vtune)) * 1e9, 0.2, 0.3, 0.5)
    return simulate


@pytest.mark.parametrize("falling, vtune", [(False, 0.451), (True, 0.649)])
def test_band_figures_search_an_edge_either_way(falling, vtune, capsys):
    # 27.5 GHz lies in code 1 (27.1 to 28.5 GHz) with the most margin, and the curve reaches it at
    # (3.1 - sqrt(3.29)) / 2 = 0.643 V from the falling end. The search starts at 0.7 V (27.4 GHz), where
    # the ends' line would put it, tries the middle of the part towards the edge, 0.45 V (27.8875 GHz), and
    # its secant lands at 0.649 V (27.490 GHz), inside 0.1%. The rising curve is its mirror about 0.55 V.
    figures = tune.band_figures(bowed(falling), "low", 0, (27.5e9,), 2)
    assert figures["low_bottom_ghz"] == pytest.approx(28.0 - 6.3)
    assert figures["low_top_ghz"] == pytest.approx(29.4)
    assert figures["low_overlap_pct"] == pytest.approx(100 * 0.5 / 28.0, abs=1e-3)
    out = capsys.readouterr().out
    assert f"# low edge 27.5 GHz: code 1, Vtune {vtune:.3f} V, 27.490 GHz" in out
    line = "# low code 1: 27.100 GHz to 28.500 GHz"
    assert (line if not falling else "# low code 1: 28.500 GHz to 27.100 GHz") in out


def test_band_figures_refuse_codes_tuning_both_ways():
    # code 7 falls from 22.5 to 22.0 GHz, still under code 6 at both ends, while the others rise
    rising = bowed(False)

    def simulate(band, bank, biascode, vt):
        if bank == 7:
            return Tone((22.5 - 0.5 / 0.7 * (float(vt) - 0.2)) * 1e9, 0.2, 0.3, 0.5)
        return rising(band, bank, biascode, vt)

    with pytest.raises(measure.MeasureError, match="rises with Vtune at codes 0, 1, 2, 3, 4, 5 and 6 and falls "
                                                   "at code 7"):
        tune.band_figures(simulate, "low", 0, (27.5e9,), 2)


@pytest.mark.parametrize("environ, sample", [({"SIGNOFF_SEED": "3"}, True), ({"SIGNOFF_SEED": ""}, False), ({}, False)])
def test_a_seed_marks_a_mismatch_sample(environ, sample):
    assert tune.is_sample(environ) is sample


def window_records(band, top):
    # both trim rules hold from code 2 up to the top code, and above it the tank swings 0.4 V, over both limits
    records = []
    for code in range(1, 8):
        for bank in (0, 3, 4, 7):
            outp = 0.1 if code < 2 else 0.25
            swing = 0.2 if code <= top else 0.4
            records.append(trim.Record(None, band, bank, code, 0.55, 26.0 + 12 * band - 0.3 * bank, outp, swing))
    return records


@pytest.mark.parametrize("low, high", [(4, 2), (2, 7)])
def test_window_figures_of_both_bands(low, high, capsys):
    figures = tune.window_figures(window_records(0, low) + window_records(1, high))
    assert figures == {"low_trim_window": low - 1, "high_trim_window": high - 1}
    out = capsys.readouterr().out
    assert f"# low trim window: bias codes 2 to {low}, {low - 1} codes (aim 3)" in out
    assert f"# high trim window: bias codes 2 to {high}, {high - 1} codes (aim 3)" in out


def test_window_figures_need_every_band():
    with pytest.raises(trim.TrimError, match="band 1 has no records"):
        tune.window_figures(window_records(0, 4))


def test_tune_takes_one_band_or_none(capsys):
    assert tune.main(["mid"]) == 2
    assert "not mid" in capsys.readouterr().err
    assert tune.main(["low", "high"]) == 2
    assert tune.main(["window", "low"]) == 2


def test_window_bench_outside_signoff_fails(monkeypatch, capsys):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    assert tune.main(["window"]) == 1
    assert capsys.readouterr().err.startswith("error: tune window: SIGNOFF_HEADER")


def test_one_band_outside_signoff_fails(monkeypatch, capsys):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    assert tune.main(["low"]) == 1
    assert capsys.readouterr().err.startswith("error: tune low: SIGNOFF_HEADER")
