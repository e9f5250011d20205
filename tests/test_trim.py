import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rivertune import trim
from rivertune.trim import Record, TrimError

CASES = Path(__file__).parent / "cases"

# the hand-worked cases below hold a flat 3 dB allowance, a -7 dBm floor, and a 0.33 V swing limit in both bands
FLAT = 3.0
SWING = 0.33


def bench():
    return trim.read_records(CASES / "trim_bench.csv")


def swapped(records, band, bias, first, second, name):
    # exchange one column between two bank codes at the same Vtune
    by_key = {(r.band, r.bias, r.bank, r.vtune): r for r in records}
    result = []
    for record in records:
        if record.band == band and record.bias == bias and record.bank in (first, second):
            other = by_key.get((band, bias, second if record.bank == first else first, record.vtune))
            if other is not None:
                record = dataclasses.replace(record, **{name: getattr(other, name)})
        result.append(record)
    return result


# power

def test_dbm_known_answers():
    # 0.1 V peak into 50 ohm: 0.01 / 100 = 0.1 mW, -10 dBm; twice the amplitude is 6.02 dB more
    assert trim.dbm(0.1) == pytest.approx(-10.0, abs=1e-6)
    assert trim.dbm(0.2) == pytest.approx(-3.98, abs=0.01)
    assert trim.dbm(0.05) == pytest.approx(-16.02, abs=0.01)
    assert trim.dbm(0.0) == -math.inf


# reading

def test_bench_file_reads():
    records = bench()
    assert len(records) == 27
    first = records[0]
    assert (first.line, first.band, first.bias, first.bank, first.vtune) == (3, 0, 1, 0, 0.2)
    assert (first.frequency_ghz, first.outp_v, first.swing_v) == (26.8, 0.12, 0.22)
    dead = [record for record in records if record.frequency_ghz is None]
    assert len(dead) == 1 and dead[0].line == 23 and dead[0].outp_v == 0.0


def test_tester_file_has_no_swing():
    records = trim.read_records(CASES / "trim_tester.csv")
    assert len(records) == 20
    assert all(record.swing_v is None for record in records)


@pytest.mark.parametrize("name", ["trim_bench.csv", "trim_tester.csv", "trim_gap.csv"])
def test_written_records_read_back_equal(name, tmp_path):
    records = trim.read_records(CASES / name)
    trim.write_records(tmp_path / "again.csv", records)
    assert trim.read_records(tmp_path / "again.csv") == records


def test_written_numpy_values_read_back_equal(tmp_path):
    records = [Record(None, np.int64(0), np.int64(3), np.int64(2), np.float64(0.55), np.float64(26.1),
                      np.float64(0.15), np.float64(0.3)),
               Record(None, 0, 3, 2, 0.2, None, 0.0, 0.0)]
    trim.write_records(tmp_path / "bench.csv", records)
    assert trim.read_records(tmp_path / "bench.csv") == records


def test_write_refuses_swing_on_some_records_only(tmp_path):
    records = [Record(None, 0, 3, 2, 0.55, 26.1, 0.15, 0.3), Record(None, 0, 3, 2, 0.2, 25.8, 0.15, None)]
    with pytest.raises(TrimError, match="swing_v"):
        trim.write_records(tmp_path / "mixed.csv", records)


# garbled input

@pytest.mark.parametrize("name, words", [
    ("trim_no_column.csv", ["missing column outp_v", "line 2"]),
    ("trim_word.csv", ["line 4", "vtune", "'high'", "not a number"]),
    ("trim_nan.csv", ["line 5", "frequency_ghz", "not a finite number"]),
    ("trim_inf.csv", ["line 4", "outp_v", "not a finite number"]),
    ("trim_duplicate.csv", ["line 6 duplicates line 3", "vtune 0.2 V"]),
    ("trim_band_code.csv", ["line 4", "band 2 is not 0 or 1"]),
    ("trim_bank_code.csv", ["line 4", "bank 8 is not an integer"]),
    ("trim_bias_code.csv", ["line 4", "bias 2.5 is not an integer"]),
    ("trim_not_falling.csv", ["line 6 (bank 2, 26.95 GHz)", "line 4 (bank 1, 26.9 GHz)", "fall"]),
    ("trim_mhz.csv", ["line 4", "27800", "MHz"]),
    ("trim_window.csv", ["line 4", "278", "5 to 100 GHz"]),
    ("trim_negative_outp.csv", ["line 4", "outp_v -0.16", "negative"]),
    ("trim_negative_swing.csv", ["line 4", "swing_v -0.27", "negative"]),
    ("trim_short_row.csv", ["line 4", "6 fields"]),
])
def test_garbled_record_is_named(name, words):
    with pytest.raises(TrimError) as caught:
        trim.read_records(CASES / name)
    message = str(caught.value)
    assert name in message
    for word in words:
        assert word in message


@pytest.mark.parametrize("name, words", [
    ("trim_empty.csv", "holds no records"),
    ("trim_header_only.csv", "header but no records"),
    ("trim_missing.csv", "cannot read"),
])
def test_file_without_records_fails(name, words):
    with pytest.raises(TrimError, match=words):
        trim.read_records(CASES / name)


def test_parse_names_its_source():
    text = "band,bank,bias,vtune,frequency_ghz,outp_v\n0,0,2,0.2,26.8,0.15\n0,0,2,0.9,27.8,x\n"
    with pytest.raises(TrimError, match="probe run line 3: outp_v 'x'"):
        trim.parse_records(text, "probe run")


def test_empty_swing_field_is_refused():
    text = "band,bank,bias,vtune,frequency_ghz,outp_v,swing_v\n0,0,2,0.2,26.8,0.15,\n"
    with pytest.raises(TrimError, match="line 2: swing_v is empty"):
        trim.parse_records(text)


# bias code

def test_bias_code_of_bench_file():
    # bias 1 misses at bank 0: 0.12 V is -8.42 dBm, under -10 + 3 = -7 dBm
    # bias 2 meets with bank 0 at 0.15 V, -6.48 dBm, and bank 2 swings 0.31 V, under 0.33 V
    choice = trim.bias_code(bench(), 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert choice.code == 2
    assert choice.weakest_bank == 0
    assert choice.weakest_dbm == pytest.approx(-6.48, abs=0.01)
    assert (choice.strongest_bank, choice.strongest_swing_v, choice.swing_measured) == (2, 0.31, True)


def test_bias_code_in_reversed_file_order():
    choice = trim.bias_code(bench()[::-1], 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert (choice.code, choice.weakest_bank, choice.strongest_bank) == (2, 0, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_of_several_passing_codes(order):
    # with no allowance the floor is -10 dBm, which bias 1 meets at 0.12 V (-8.42 dBm)
    choice = trim.bias_code(bench()[::order], 0, allowance_db=0.0, swing_limit_v=SWING)
    assert choice.code == 1
    assert choice.weakest_dbm == pytest.approx(-8.42, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_weakest_bank_swapped(order):
    # bank 2 now has bank 0's 0.15 V and 0.16 V, and bank 0 has 0.22 V and 0.23 V
    records = swapped(bench(), 0, 2, 0, 2, "outp_v")[::order]
    choice = trim.bias_code(records, 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert (choice.code, choice.weakest_bank) == (2, 2)
    assert choice.weakest_dbm == pytest.approx(-6.48, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_strongest_bank_swapped(order):
    records = swapped(bench(), 0, 2, 0, 2, "swing_v")[::order]
    choice = trim.bias_code(records, 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert (choice.code, choice.strongest_bank, choice.strongest_swing_v) == (2, 0, 0.31)


def test_weakest_bank_takes_its_smallest_record():
    # bank 0 at bias 2 reads 0.15 V at 0.2 V and 0.16 V at 0.9 V, so 0.15 V counts (-6.48, not -5.92 dBm)
    choice = trim.bias_code(bench(), 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert choice.weakest_dbm == pytest.approx(-6.48, abs=0.01)
    assert choice.weakest_dbm != pytest.approx(-5.92, abs=0.1)


def test_power_at_the_floor_exactly():
    # 0.1 V is -10 dBm to the last bit or two, and must meet a -10 dBm floor
    records = [Record(None, 1, bank, 0, 0.55, 39.0 - bank, 0.1, 0.2) for bank in (0, 1)]
    assert trim.bias_code(records, 1, allowance_db=0.0, swing_limit_v=SWING).code == 0
    with pytest.raises(TrimError):
        trim.bias_code(records, 1, allowance_db=0.01, swing_limit_v=SWING)


def test_allowance_raises_the_floor():
    # 0.14 V is -7.08 dBm: it meets -10 dBm alone, and misses -7 dBm with the allowance
    records = [Record(None, 0, 0, 0, 0.55, 26.0, 0.14, 0.2), Record(None, 0, 0, 1, 0.55, 26.0, 0.15, 0.2)]
    assert trim.bias_code(records, 0, allowance_db=FLAT, swing_limit_v=SWING).code == 1
    assert trim.bias_code(records, 0, allowance_db=0.0, swing_limit_v=SWING).code == 0


def test_dead_record_makes_a_code_miss_power():
    # bias 2 of the high band would meet at 0.15 V without the dead bank 0 at 0.2 V
    choice = trim.bias_code(bench(), 1, allowance_db=FLAT, swing_limit_v=SWING)
    assert (choice.code, choice.weakest_bank) == (3, 0)
    assert choice.weakest_dbm == pytest.approx(-4.89, abs=0.01)
    live = [dataclasses.replace(record, frequency_ghz=39.2, outp_v=0.15, swing_v=0.2)
            if record.frequency_ghz is None else record for record in bench()]
    assert trim.bias_code(live, 1, allowance_db=FLAT, swing_limit_v=SWING).code == 2


def test_dead_record_in_message():
    with pytest.raises(TrimError, match=r"2 \(bank 0, no output\)"):
        trim.bias_code(bench(), 1, allowance_db=6.0, swing_limit_v=SWING)


def test_no_code_meets_power():
    # a floor of -2 dBm: bias 3 reaches only 0.19 V at bank 0, -4.42 dBm
    with pytest.raises(TrimError) as caught:
        trim.bias_code(bench(), 0, allowance_db=8.0, swing_limit_v=SWING)
    message = str(caught.value)
    assert message.startswith("band 0:")
    for text in ["-2.00 dBm", "1 (bank 0, -8.42 dBm)", "2 (bank 0, -6.48 dBm)", "3 (bank 0, -4.42 dBm)"]:
        assert text in message
    assert "Over the swing limit" not in message


def test_no_code_meets_swing():
    # a limit of 0.30 V: bias 2 meets power but bank 2 swings 0.31 V, bias 3 swings 0.36 V
    with pytest.raises(TrimError) as caught:
        trim.bias_code(bench(), 0, allowance_db=FLAT, swing_limit_v=0.30)
    message = str(caught.value)
    assert message.startswith("band 0:")
    for text in ["Short of power: bias 1 (bank 0, -8.42 dBm).",
                 "Over the swing limit: bias 2 (bank 2, 0.310 V), bias 3 (bank 2, 0.360 V).", "0.3 V"]:
        assert text in message


def test_swing_not_measured_is_not_passed():
    # bias 1's bank 0 reads 0.14 V, -7.08 dBm, and bias 2's bank 2 reads 0.15 V, -6.48 dBm
    choice = trim.bias_code(trim.read_records(CASES / "trim_tester.csv"), 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert (choice.code, choice.weakest_bank) == (2, 2)
    assert choice.weakest_dbm == pytest.approx(-6.48, abs=0.01)
    assert choice.swing_measured is False
    assert choice.strongest_bank is None and choice.strongest_swing_v is None


def test_band_without_records():
    with pytest.raises(TrimError, match="band 1 has no records"):
        trim.bias_code(trim.read_records(CASES / "trim_gap.csv"), 1, allowance_db=FLAT, swing_limit_v=SWING)


# channel

@pytest.mark.parametrize("frequency, bank, vtune", [
    # bank 0 alone: 0.2 + 0.5 / 1.0 * 0.7
    (27.30, 0, 0.55),
    # bank 1 between 25.6 GHz at 0.2 V and 26.3 GHz at 0.55 V: 0.2 + 0.4 / 0.7 * 0.35, not 0.415 from the ends
    (26.00, 1, 0.40),
    # bank 1 between 26.3 GHz at 0.55 V and 26.9 GHz at 0.9 V: 0.55 + 0.3 / 0.6 * 0.35
    (26.60, 1, 0.725),
    # bank 2 alone: 0.2 + 1.4 / 1.6 * 0.7
    (25.50, 2, 0.8125),
])
def test_channel_known_answers(frequency, bank, vtune):
    found = trim.channel(bench(), 0, 2, frequency)
    assert found[0] == bank
    assert found[1] == pytest.approx(vtune, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("frequency, bank, vtune", [
    # bank 0 margin 0.05 / 1.0 against bank 1's 0.05 / 1.3
    (26.85, 0, 0.235),
    # bank 0 margin 0.02 / 1.0 against bank 1's 0.08 / 1.3: 0.55 + 0.52 / 0.6 * 0.35
    (26.82, 1, 0.853333),
])
def test_channel_takes_the_most_margin(order, frequency, bank, vtune):
    found = trim.channel(bench()[::order], 0, 2, frequency)
    assert found[0] == bank
    assert found[1] == pytest.approx(vtune, abs=1e-5)


def test_channel_out_of_reach():
    with pytest.raises(TrimError, match="24.000 GHz"):
        trim.channel(bench(), 0, 2, 24.0)


def test_channel_needs_the_bias_code():
    with pytest.raises(TrimError, match="bias code 5"):
        trim.channel(bench(), 0, 5, 26.0)


def test_channel_skips_dead_records():
    # bank 0 of the high band has one frequency at bias 2, so bank 1 tunes there alone
    assert trim.channel(bench(), 1, 2, 39.40)[0] == 1
    with pytest.raises(TrimError, match="40.000 GHz"):
        trim.channel(bench(), 1, 2, 40.0)
    assert trim.channel(bench(), 1, 3, 40.0) == (0, pytest.approx(0.6))


def test_dead_records_leave_gaps():
    records = trim.read_records(CASES / "trim_gap.csv")
    # 0.55 + 0.2 / 0.6 * 0.35, and 0.2 + 0.2 / 0.5 * 0.2 below bank 2's dead point
    assert trim.channel(records, 0, 4, 26.5) == (1, pytest.approx(0.666667, abs=1e-5))
    assert trim.channel(records, 0, 4, 24.3) == (2, pytest.approx(0.28, abs=1e-6))
    # bank 1 is dead at 0.2 V and bank 2 at 0.55 V, so nothing from 24.6 to 26.3 GHz is reached
    for frequency in (25.0, 25.65, 26.0):
        with pytest.raises(TrimError, match=f"{frequency:.3f} GHz"):
            trim.channel(records, 0, 4, frequency)


def test_bank_ranges_split_at_dead_records():
    ranges = trim.bank_ranges(trim.read_records(CASES / "trim_gap.csv"), 0, 4)
    assert ranges[1] == [trim.Segment(0.55, 0.9, 26.3, 26.9)]
    assert ranges[2] == [trim.Segment(0.2, 0.4, 24.1, 24.6)]


def test_channel_refuses_a_bank_tuning_against_the_others():
    # bank 0 falls from 26.8 to 26.5 GHz while bank 1 rises, so the table is broken
    records = [Record(None, 0, 0, 2, 0.2, 26.8, 0.15), Record(None, 0, 0, 2, 0.9, 26.5, 0.15),
               Record(None, 0, 1, 2, 0.2, 25.6, 0.15), Record(None, 0, 1, 2, 0.9, 26.2, 0.15)]
    with pytest.raises(TrimError, match="band 0, bias 2: frequency falls with Vtune at bank 0, from 26.8 GHz at "
                                        "0.2 V to 26.5 GHz at 0.9 V, but rises at bank 1"):
        trim.channel(records, 0, 2, 26.6)


# falling tuning curves

def falling():
    return trim.read_records(CASES / "trim_falling.csv")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("frequency, bank, vtune", [
    # bank 0 alone: 0.2 + (27.8 - 27.3) / 1.0 * 0.7
    (27.30, 0, 0.55),
    # bank 1 between 26.3 GHz at 0.55 V and 25.6 GHz at 0.9 V: 0.55 + 0.3 / 0.7 * 0.35, not 0.685 from the ends
    (26.00, 1, 0.70),
    # bank 1 between 26.9 GHz at 0.2 V and 26.3 GHz at 0.55 V: 0.2 + 0.3 / 0.6 * 0.35
    (26.60, 1, 0.375),
    # bank 2 alone: 0.2 + 0.2 / 1.6 * 0.7
    (25.50, 2, 0.2875),
    # bank 0's margin 0.05 / 1.0 beats bank 1's 0.05 / 1.3: 0.2 + 0.95 / 1.0 * 0.7
    (26.85, 0, 0.865),
    # bank 1's margin 0.08 / 1.3 beats bank 0's 0.02 / 1.0: 0.2 + 0.08 / 0.6 * 0.35
    (26.82, 1, 0.246667),
])
def test_channel_on_a_falling_table(order, frequency, bank, vtune):
    found = trim.channel(falling()[::order], 0, 2, frequency)
    assert found[0] == bank
    assert found[1] == pytest.approx(vtune, abs=1e-5)


def test_channel_on_two_falling_records():
    # 0.2 + (26.8 - 26.6) / 0.3 * 0.7
    records = [Record(None, 0, 0, 2, 0.2, 26.8, 0.15), Record(None, 0, 0, 2, 0.9, 26.5, 0.15)]
    assert trim.channel(records, 0, 2, 26.6) == (0, pytest.approx(0.666667, abs=1e-6))
    assert trim.channel(records[::-1], 0, 2, 26.6) == (0, pytest.approx(0.666667, abs=1e-6))


def test_falling_table_split_at_a_dead_record():
    ranges = trim.bank_ranges(falling(), 1, 2)
    assert ranges[0] == [trim.Segment(0.2, 0.55, 40.6, 39.9)]
    assert (ranges[0][0].bottom_ghz, ranges[0][0].top_ghz, ranges[0][0].slope) == (39.9, 40.6, -1)
    # 0.2 + 0.6 / 0.7 * 0.35, and nothing past bank 0's dead end
    assert trim.channel(falling(), 1, 2, 40.0) == (0, pytest.approx(0.5, abs=1e-6))
    with pytest.raises(TrimError, match="40.700 GHz"):
        trim.channel(falling(), 1, 2, 40.7)


def test_segment_ends_and_slope_of_both_ways():
    rising, falling_segment = trim.Segment(0.2, 0.9, 25.6, 26.9), trim.Segment(0.2, 0.9, 26.9, 25.6)
    assert (rising.bottom_ghz, rising.top_ghz, rising.slope) == (25.6, 26.9, 1)
    assert (falling_segment.bottom_ghz, falling_segment.top_ghz, falling_segment.slope) == (25.6, 26.9, -1)


def test_report_of_a_falling_table():
    results = trim.trim(falling(), bands=(0,), allowance_db=FLAT, swing_limit_v=SWING)
    assert results[0].ranges[1] == [trim.Segment(0.2, 0.9, 26.9, 25.6)]
    assert "     1     26.900     25.600   0.20 to 0.90" in trim.report(results)


@pytest.mark.parametrize("values, way, words", [
    # rising by its ends, but down from 0.55 to 0.9 V
    ((25.6, 26.3, 26.2), "rises", "line 4 (26.2 GHz at 0.9 V) is not above line 3 (26.3 GHz at 0.55 V)"),
    # falling by its ends, but up from 0.2 to 0.55 V
    ((26.9, 27.0, 25.6), "falls", "line 3 (27 GHz at 0.55 V) is not below line 2 (26.9 GHz at 0.2 V)"),
])
def test_bank_that_turns_is_refused(values, way, words):
    text = "band,bank,bias,vtune,frequency_ghz,outp_v\n" + "".join(
        f"0,1,2,{vtune},{value},0.2\n" for vtune, value in zip((0.2, 0.55, 0.9), values))
    records = trim.parse_records(text, "turn.csv")
    with pytest.raises(TrimError) as caught:
        trim.channel(records, 0, 2, 26.0)
    message = str(caught.value)
    assert message.startswith("bank 1 at bias 2: ")
    assert words in message
    assert (f"frequency {way} with Vtune over the bank's range, from {values[0]:g} GHz at 0.2 V (line 2) to "
            f"{values[2]:g} GHz at 0.9 V (line 4)") in message


@pytest.mark.parametrize("order", [1, -1])
def test_banks_tuning_both_ways_are_refused_in_either_order(order):
    # bank 0 of the rising bench file at bias 2 joins the falling file's banks 1 and 2
    records = [r for r in bench() if (r.band, r.bias, r.bank) == (0, 2, 0)]
    records += [r for r in falling() if (r.band, r.bias) == (0, 2) and r.bank != 0]
    with pytest.raises(TrimError, match="every bank of a band must tune the same way"):
        trim.bank_ranges(records[::order], 0, 2)
    with pytest.raises(TrimError, match=r"rises with Vtune at bank 0, .* but falls at bank 1"):
        trim.channel(records[::order], 0, 2, 26.0)


def test_bank_that_does_not_tune_is_refused():
    records = [Record(None, 0, 0, 2, 0.2, 26.8, 0.15), Record(None, 0, 0, 2, 0.9, 26.8, 0.15)]
    with pytest.raises(TrimError, match="bank 0 at bias 2: the frequency is the same at both ends of its range, "
                                        "from 26.8 GHz at 0.2 V to 26.8 GHz at 0.9 V, so the bank does not tune"):
        trim.bank_ranges(records, 0, 2)


# whole trim and command

def test_trim_of_bench_file():
    results = trim.trim(bench(), allowance_db=FLAT, swing_limit_v=SWING)
    assert [results[band].bias.code for band in (0, 1)] == [2, 3]
    assert results[0].ranges[1] == [trim.Segment(0.2, 0.9, 25.6, 26.9)]
    assert results[1].ranges[0] == [trim.Segment(0.2, 0.9, 39.2, 40.6)]


def test_command_on_a_trimmed_file(capsys):
    # floors of -6 dBm (low band) and -4 dBm (high band) and swing limits of 0.27 and 0.33 V: the low band's
    # bias 2 gives 0.16 V (-5.92 dBm) at bank 0 and swings 0.26 V at bank 2, and the high band's bias 3
    # gives only 0.19 V (-4.42 dBm), so it takes bias 4 at 0.21 V (-3.56 dBm)
    assert trim.main(["trim", str(CASES / "trim_command.csv")]) == 0
    out = capsys.readouterr().out
    assert "band 0 (24.25 to 27.5 GHz): bias code 2" in out
    assert "weakest bank 0: -5.92 dBm, target -6.00 dBm (-10 dBm with 4 dB allowance)" in out
    assert "strongest bank 2: swing 0.260 V, limit 0.27 V" in out
    assert "band 1 (37 to 40 GHz): bias code 4" in out
    assert "weakest bank 0: -3.56 dBm, target -4.00 dBm (-10 dBm with 6 dB allowance)" in out
    assert "     1     25.600     26.900   0.20 to 0.90" in out


def test_command_on_bench_file(capsys):
    # with the low band's 4 dB allowance bias 3 is the first to reach -6 dBm, but bank 2 swings 0.36 V there
    assert trim.main(["trim", str(CASES / "trim_bench.csv")]) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: trim: band 0: no bias code gives -6.00 dBm")
    assert "at most 0.27 V of swing" in err
    assert "bias 3 (bank 2, 0.360 V)" in err


def test_default_allowance_by_band():
    # 0.15 V is -6.48 dBm: under both bands' floors, over a -7 dBm floor
    records = [Record(None, band, 0, 0, 0.55, 26.0 + 12.0 * band, 0.15, 0.2) for band in (0, 1)]
    with pytest.raises(TrimError, match="band 1: no bias code gives -4.00 dBm"):
        trim.bias_code(records, 1)
    with pytest.raises(TrimError, match="band 0: no bias code gives -6.00 dBm"):
        trim.bias_code(records, 0)
    assert trim.bias_code(records, 1, allowance_db=FLAT).code == 0


def test_default_swing_limit_by_band():
    # 0.30 V of swing is over the low band's 0.27 V and inside the high band's 0.33 V
    records = [Record(None, band, 0, 0, 0.55, 26.0 + 12.0 * band, 0.3, 0.3) for band in (0, 1)]
    assert trim.bias_code(records, 1).code == 0
    with pytest.raises(TrimError, match=r"Over the swing limit: bias 0 \(bank 0, 0.300 V\)"):
        trim.bias_code(records, 0)


def test_command_on_tester_file(capsys):
    assert trim.main(["trim", str(CASES / "trim_tester.csv")]) == 0
    out = capsys.readouterr().out
    assert "swing not measured, the 0.27 V limit is not checked" in out
    assert "swing not measured, the 0.33 V limit is not checked" in out
    assert "strongest" not in out


def test_byte_order_mark_and_crlf_read_as_the_plain_file(capsys):
    plain = trim.read_records(CASES / "trim_tester.csv")
    marked = trim.read_records(CASES / "trim_tester_bom.csv")
    assert marked == plain
    assert [record.line for record in marked] == [record.line for record in plain]
    assert trim.main(["trim", str(CASES / "trim_tester.csv")]) == 0
    expected = capsys.readouterr().out
    assert trim.main(["trim", str(CASES / "trim_tester_bom.csv")]) == 0
    assert capsys.readouterr().out == expected


def test_command_on_garbled_file(capsys):
    assert trim.main(["trim", str(CASES / "trim_word.csv")]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("error: trim: ")
    assert "line 4" in captured.err
    assert captured.out == ""


def test_command_usage(capsys):
    assert trim.main(["trim"]) == 2
    assert "usage" in capsys.readouterr().err


def test_command_as_module():
    run = subprocess.run([sys.executable, "-m", "rivertune.trim", str(CASES / "trim_bias_code.csv")],
                         capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert run.returncode == 1
    assert "error: trim:" in run.stderr and "line 4" in run.stderr


def test_check_records_names_records_without_lines():
    records = [Record(None, 0, 0, 2, 0.2, 26.8, 0.15), Record(None, 0, 1, 2, 0.2, 25.6, 0.19),
               Record(None, 0, 0, 2, 0.2, 26.7, 0.15)]
    with pytest.raises(TrimError, match="tune bench: record 3 duplicates record 1"):
        trim.check_records(records, "tune bench")


# bank[2] halves

def halves():
    return trim.read_records(CASES / "trim_halves.csv")


def test_half_of_each_bank():
    assert [trim.half(bank) for bank in range(8)] == [0, 0, 0, 0, 1, 1, 1, 1]


@pytest.mark.parametrize("order", [1, -1])
def test_halves_at_the_chosen_code(order):
    # bias 2 misses at bank 3 (0.13 V, -7.72 dBm); at bias 3 bank 3 reads 0.15 V (-6.48 dBm) and bank 7
    # 0.16 V (-5.92 dBm), and bank 0 swings 0.28 V against bank 4's 0.27 V
    choice = trim.bias_code(halves()[::order], 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert (choice.code, choice.weakest_bank, choice.strongest_bank) == (3, 3, 0)
    low, high = choice.halves[0], choice.halves[1]
    assert (low.weakest_bank, low.strongest_bank, low.strongest_swing_v) == (3, 0, 0.28)
    assert low.weakest_dbm == pytest.approx(-6.48, abs=0.01)
    assert (high.weakest_bank, high.strongest_bank, high.strongest_swing_v) == (7, 4, 0.27)
    assert high.weakest_dbm == pytest.approx(-5.92, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_bank_7_weaker_than_bank_3(order):
    # bank 3 now reads 0.16 V and bank 7 0.15 V at bias 3, so the weakest over both halves is bank 7
    records = swapped(halves(), 0, 3, 3, 7, "outp_v")[::order]
    choice = trim.bias_code(records, 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert (choice.code, choice.weakest_bank) == (3, 7)
    assert choice.weakest_dbm == pytest.approx(-6.48, abs=0.01)
    assert choice.halves[0].weakest_dbm == pytest.approx(-5.92, abs=0.01)
    assert choice.halves[1].weakest_dbm == pytest.approx(-6.48, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_bank_0_weakest_of_its_half(order):
    # bank 0 reads 0.15 V and bank 3 0.17 V at bias 3
    records = swapped(halves(), 0, 3, 0, 3, "outp_v")[::order]
    choice = trim.bias_code(records, 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert (choice.code, choice.weakest_bank, choice.halves[0].weakest_bank) == (3, 0, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_bank_4_stronger_than_bank_0(order):
    # bank 4 swings 0.28 V and bank 0 0.27 V at bias 3
    records = swapped(halves(), 0, 3, 0, 4, "swing_v")[::order]
    choice = trim.bias_code(records, 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert (choice.code, choice.strongest_bank, choice.strongest_swing_v) == (3, 4, 0.28)
    assert (choice.halves[0].strongest_bank, choice.halves[0].strongest_swing_v) == (0, 0.27)
    assert (choice.halves[1].strongest_bank, choice.halves[1].strongest_swing_v) == (4, 0.28)


@pytest.mark.parametrize("order", [1, -1])
def test_bank_7_strongest_of_its_half(order):
    # bank 7 swings 0.27 V and bank 4 0.23 V at bias 3
    records = swapped(halves(), 0, 3, 4, 7, "swing_v")[::order]
    choice = trim.bias_code(records, 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert (choice.strongest_bank, choice.halves[1].strongest_bank, choice.halves[1].strongest_swing_v) == (0, 7, 0.27)


def test_halves_of_a_file_with_one_half():
    # the tester file runs banks 0 and 2 alone, and carries no swing
    choice = trim.bias_code(trim.read_records(CASES / "trim_tester.csv"), 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert list(choice.halves) == [0]
    assert (choice.halves[0].weakest_bank, choice.halves[0].strongest_bank) == (2, None)


def test_report_gives_each_half(capsys):
    results = trim.trim(halves(), bands=(0,), allowance_db=FLAT, swing_limit_v=SWING)
    text = trim.report(results)
    assert "  banks 0 to 3: weakest bank 3 at -6.48 dBm, strongest bank 0 at 0.280 V" in text
    assert "  banks 4 to 7: weakest bank 7 at -5.92 dBm, strongest bank 4 at 0.270 V" in text


# trim window

@pytest.mark.parametrize("order", [1, -1])
def test_window_of_the_halves_file(order):
    # bias 3 is chosen; bias 5's bank 0 swings 0.32 V and bias 6's 0.35 V, over 0.33 V, so codes 3 to 5
    window = trim.trim_window(halves()[::order], 0, allowance_db=FLAT, swing_limit_v=SWING)
    assert (window, len(window)) == (range(3, 6), 3)


def test_window_at_a_lower_swing_limit():
    # a 0.30 V limit: bias 4's bank 0 swings 0.30 V exactly and stays in, bias 5's 0.32 V does not
    assert len(trim.trim_window(halves(), 0, allowance_db=FLAT, swing_limit_v=0.30)) == 2


def test_window_across_a_code_never_run():
    # bias 4 was not run, but bias 5 above it meets both rules
    records = [record for record in halves() if record.bias != 4]
    assert trim.trim_window(records, 0, allowance_db=FLAT, swing_limit_v=SWING) == range(3, 6)


def test_window_ends_at_the_last_code_run():
    # nothing above the chosen bias 3 was run but bias 6, which swings over the limit
    records = [record for record in halves() if record.bias not in (4, 5)]
    assert len(trim.trim_window(records, 0, allowance_db=FLAT, swing_limit_v=SWING)) == 1
    records = [record for record in halves() if record.bias <= 3]
    assert len(trim.trim_window(records, 0, allowance_db=FLAT, swing_limit_v=SWING)) == 1


def test_window_ends_at_a_code_short_of_power():
    # a dead bank 7 at bias 4 breaks the window there, though bias 5 meets both rules again
    records = [dataclasses.replace(record, frequency_ghz=None, outp_v=0.0, swing_v=0.0)
               if (record.bias, record.bank) == (4, 7) else record for record in halves()]
    assert trim.trim_window(records, 0, allowance_db=FLAT, swing_limit_v=SWING) == range(3, 4)


def test_window_needs_the_swing():
    with pytest.raises(TrimError, match="band 0: the records carry no tank swing"):
        trim.trim_window(trim.read_records(CASES / "trim_tester.csv"), 0, allowance_db=FLAT, swing_limit_v=SWING)
    records = [dataclasses.replace(record, swing_v=None) if record.bias == 5 else record for record in halves()]
    with pytest.raises(TrimError, match="band 0, bias 5: no record carries a tank swing"):
        trim.trim_window(records, 0, allowance_db=FLAT, swing_limit_v=SWING)


def test_window_of_a_band_without_records():
    with pytest.raises(TrimError, match="band 1 has no records"):
        trim.trim_window(halves(), 1)


def test_window_when_no_code_meets():
    with pytest.raises(TrimError, match="band 0: no bias code"):
        trim.trim_window(halves(), 0, allowance_db=FLAT, swing_limit_v=0.2)
