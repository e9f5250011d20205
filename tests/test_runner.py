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


def test_deck_keeps_a_given_vtune_resistance():
    text = runner.deck("header.spice", "cells.spice", {"tune_ohm": "10k"}, "1n", "run001.data")
    assert ".param tune_ohm=10k" in text
