import numpy as np
import pytest

from rivertune import refstart
from rivertune.measure import MeasureError


def write(path, time, tail, buffer):
    rows = [f"{t:.12e} {a:.12e} {t:.12e} {b:.12e}" for t, a, b in zip(time, tail, buffer)]
    path.write_text("\n".join(rows) + "\n")


def ramp_run(folder, tail, buffer, time=None):
    """Ramp run whose currents rise with vcc and hold tail and buffer from 1 ms on."""
    if time is None:
        time = np.concatenate([np.linspace(0, 1e-3, 11), 1e-3 + np.linspace(20e-9, 200e-9, 10)])
    share = np.clip(time / 1e-3, 0, 1)
    write(folder / "refstart_ramp.data", time, tail * share, buffer * share)


def final_run(folder, tail, buffer):
    time = np.linspace(0, 200e-9, 21)
    write(folder / "refstart_final.data", time, np.full_like(time, tail), np.full_like(time, buffer))


# known answers

def test_known_shares(tmp_path):
    ramp_run(tmp_path, 5.7e-3, 4.8e-3)
    final_run(tmp_path, 6.0e-3, 4.8e-3)
    figures = refstart.refstart(tmp_path)
    assert figures["tail_start_pct"] == pytest.approx(95.0, rel=1e-6)
    assert figures["buffer_start_pct"] == pytest.approx(100.0, rel=1e-6)
    assert figures["start_pct"] == pytest.approx(95.0, rel=1e-6)
    assert figures["tail_ma"] == pytest.approx(6.0, rel=1e-6)
    assert figures["buffer_ma"] == pytest.approx(4.8, rel=1e-6)


def test_sparse_steps_are_interpolated(tmp_path):
    # adaptive steps put no sample inside the window, as ngspice does after the ramp
    time = np.array([0, 2e-4, 4e-4, 6e-4, 8e-4, 9e-4, 1e-3, 1.00006e-3, 1.0002e-3])
    ramp_run(tmp_path, 3e-3, 2e-3, time)
    final_run(tmp_path, 6e-3, 2e-3)
    figures = refstart.refstart(tmp_path)
    assert figures["start_pct"] == pytest.approx(50.0, rel=1e-6)


def test_current_is_read_100_ns_after_the_ramp(tmp_path):
    # the current is zero until 50 ns after vcc settles and full from then on
    time = np.array([0, 2.5e-4, 5e-4, 7.5e-4, 1e-3, 1e-3 + 49e-9, 1e-3 + 51e-9, 1e-3 + 120e-9, 1e-3 + 200e-9])
    current = np.array([0, 0, 0, 0, 0, 0, 6e-3, 6e-3, 6e-3])
    write(tmp_path / "refstart_ramp.data", time, current, current / 2)
    final_run(tmp_path, 6e-3, 3e-3)
    assert refstart.refstart(tmp_path)["start_pct"] == pytest.approx(100.0, rel=1e-6)


# worst of two

def test_smaller_tail_share_is_taken(tmp_path):
    ramp_run(tmp_path, 3e-3, 4e-3)
    final_run(tmp_path, 6e-3, 5e-3)
    assert refstart.refstart(tmp_path)["start_pct"] == pytest.approx(50.0, rel=1e-6)


def test_smaller_buffer_share_is_taken(tmp_path):
    ramp_run(tmp_path, 4.8e-3, 2.5e-3)
    final_run(tmp_path, 6e-3, 5e-3)
    assert refstart.refstart(tmp_path)["start_pct"] == pytest.approx(50.0, rel=1e-6)


# reference that stays off

def test_reference_that_stays_off_reads_zero(tmp_path):
    ramp_run(tmp_path, -2e-12, 1e-11)
    final_run(tmp_path, 6e-3, 5e-3)
    figures = refstart.refstart(tmp_path)
    assert figures["start_pct"] == 0.0
    assert figures["buffer_start_pct"] == pytest.approx(0.0, abs=1e-6)


# inputs that can't give the figure

def test_missing_file_fails(tmp_path):
    ramp_run(tmp_path, 6e-3, 5e-3)
    with pytest.raises(MeasureError, match="cannot read"):
        refstart.refstart(tmp_path)


def test_garbled_file_fails(tmp_path):
    final_run(tmp_path, 6e-3, 5e-3)
    (tmp_path / "refstart_ramp.data").write_text("0 1e-3 0 1e-3\n1e-9 nope 1e-9 1e-3\n" * 8)
    with pytest.raises(MeasureError, match="not numbers"):
        refstart.refstart(tmp_path)


def test_wrong_column_count_fails(tmp_path):
    final_run(tmp_path, 6e-3, 5e-3)
    time = np.linspace(0, 1.0002e-3, 20)
    (tmp_path / "refstart_ramp.data").write_text("".join(f"{t:e} 1e-3\n" for t in time))
    with pytest.raises(MeasureError, match="columns"):
        refstart.refstart(tmp_path)


def test_run_that_ends_before_the_window_fails(tmp_path):
    ramp_run(tmp_path, 6e-3, 5e-3, np.linspace(0, 1.00005e-3, 20))
    final_run(tmp_path, 6e-3, 5e-3)
    with pytest.raises(MeasureError, match="outside the run"):
        refstart.refstart(tmp_path)


def test_no_final_current_fails(tmp_path):
    ramp_run(tmp_path, 6e-3, 5e-3)
    final_run(tmp_path, 6e-3, 0.0)
    with pytest.raises(MeasureError, match="no current"):
        refstart.refstart(tmp_path)
