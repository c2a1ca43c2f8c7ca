import math

import pytest

from aafmeas import MeasurementError
from aafmeas.trim import (CODES, RESET_CODE, anchored_table, bank_from_bits, node_at_codes,
                          oscillation_table, period_lines, read_harness, step_range_pct)

# a bank of 2 pF at code 0 whose bit k adds 2^k * 60 fF plus 1 fF of switch, so code 64 adds 3.841 pF
SHARES = [(1 << bit) * 60e-15 + 1e-15 for bit in range(7)]


def linear_bank(start=2e-12, step=0.1e-12):
    return [start + step * code for code in range(CODES)]


def bits_of(code):
    return [bit for bit in range(7) if code >> bit & 1]


def measured_bits(extra=()):
    measured = {0: 2e-12}
    measured.update({1 << bit: 2e-12 + SHARES[bit] for bit in range(7)})
    for code in extra:
        measured[code] = 2e-12 + sum(SHARES[bit] for bit in bits_of(code))
    return measured


# Bank from its bits

def test_bits_add_up():
    bank, worst = bank_from_bits(measured_bits(extra=(63, 127)))
    assert bank[0] == pytest.approx(2e-12)
    assert bank[5] == pytest.approx(2e-12 + SHARES[0] + SHARES[2])
    assert bank[64] == pytest.approx(2e-12 + 3.841e-12)
    assert bank[127] == pytest.approx(2e-12 + sum(SHARES))
    assert worst == pytest.approx(0, abs=1e-27)


def test_a_check_code_off_the_sum_is_reported():
    measured = measured_bits(extra=(63,))
    measured[63] += 3e-15
    assert bank_from_bits(measured)[1] == pytest.approx(3e-15)
    measured[63] -= 6e-15
    assert bank_from_bits(measured)[1] == pytest.approx(3e-15)


def test_a_missing_bit_fails():
    measured = measured_bits()
    del measured[16]
    with pytest.raises(MeasurementError, match="16"):
        bank_from_bits(measured)


def test_a_bad_bank_value_fails():
    for value in (math.nan, -1e-15):
        measured = measured_bits()
        measured[4] = value
        with pytest.raises(MeasurementError):
            bank_from_bits(measured)


# Node and steps

def test_node_follows_the_bank_from_the_reset_code():
    values = node_at_codes(10e-12, linear_bank())
    assert values[RESET_CODE] == pytest.approx(10e-12)
    assert values[0] == pytest.approx(3.6e-12)
    assert values[127] == pytest.approx(16.3e-12)


def test_steps_against_the_node_at_the_lower_code():
    low, high = step_range_pct(10e-12, linear_bank())
    assert low == pytest.approx(100 * 0.1 / 16.2)
    assert high == pytest.approx(100 * 0.1 / 3.6)


def test_the_largest_step_is_found_wherever_it_is():
    # one step ten times the others, at the top and at the bottom
    for code in (126, 0):
        bank = linear_bank(step=1e-15)
        bank = [value + (9e-15 if index > code else 0) for index, value in enumerate(bank)]
        values = node_at_codes(10e-12, bank)
        low, high = step_range_pct(10e-12, bank)
        assert high == pytest.approx(100 * 10e-15 / values[code])
        assert low == pytest.approx(100 * 1e-15 / max(values[index] for index in range(CODES - 1) if index != code))


def test_a_code_that_is_not_monotonic_gives_a_negative_step():
    bank = linear_bank()
    bank[64] = bank[63] - 0.01e-12
    low, _ = step_range_pct(10e-12, bank)
    assert low == pytest.approx(100 * -0.01e-12 / node_at_codes(10e-12, bank)[63])


def test_a_garbled_bank_fails():
    with pytest.raises(MeasurementError):
        step_range_pct(10e-12, linear_bank()[:100])
    with pytest.raises(MeasurementError):
        node_at_codes(0, linear_bank())
    with pytest.raises(MeasurementError):
        node_at_codes(5e-12, linear_bank(step=0.2e-12))


# Frequency tables

def test_two_alike_nodes_scale_as_one_over_c():
    table = oscillation_table(4e6, [(10e-12, linear_bank()), (10e-12, linear_bank())])
    assert table[RESET_CODE] == pytest.approx(4e6)
    assert table[0] == pytest.approx(4e6 * 10 / 3.6)
    assert table[127] == pytest.approx(4e6 * 10 / 16.3)


def test_one_node_moving_alone_scales_as_a_square_root():
    fixed = [1e-12] * CODES
    table = oscillation_table(4e6, [(10e-12, linear_bank()), (10e-12, fixed)])
    assert table[0] == pytest.approx(4e6 * math.sqrt(10 / 3.6))
    assert table[127] == pytest.approx(4e6 * math.sqrt(10 / 16.3))


def test_a_table_needs_a_positive_frequency_and_a_node():
    with pytest.raises(MeasurementError):
        oscillation_table(0, [(10e-12, linear_bank())])
    with pytest.raises(MeasurementError):
        oscillation_table(4e6, [])


def test_anchored_table_keeps_measured_codes_and_scales_from_the_nearest():
    model = [4e6 * (1 + 0.01 * (RESET_CODE - code)) for code in range(CODES)]
    measured = {32: 5.0e6, 64: 4.1e6}
    table = anchored_table(measured, model)
    assert table[32] == 5.0e6 and table[64] == 4.1e6
    assert table[40] == pytest.approx(5.0e6 * model[40] / model[32])
    assert table[60] == pytest.approx(4.1e6 * model[60] / model[64])
    assert table[127] == pytest.approx(4.1e6 * model[127] / model[64])
    # 48 lies midway, so the lower code anchors it
    assert table[48] == pytest.approx(5.0e6 * model[48] / model[32])


def test_anchored_table_refuses_bad_input():
    model = [4e6] * CODES
    with pytest.raises(MeasurementError):
        anchored_table({}, model)
    with pytest.raises(MeasurementError):
        anchored_table({128: 4e6}, model)
    with pytest.raises(MeasurementError):
        anchored_table({64: -4e6}, model)
    with pytest.raises(MeasurementError):
        anchored_table({64: 4e6}, model[:10])


def test_period_lines_band_by_band_in_ns():
    tables = [[4e6] * CODES, [5e6] * CODES, [8e6] * CODES]
    tables[1][3] = 2e6
    lines = period_lines(tables).splitlines()
    assert len(lines) == 3 * CODES
    assert float(lines[0]) == pytest.approx(250)
    assert float(lines[CODES + 3]) == pytest.approx(500)
    assert float(lines[CODES + 4]) == pytest.approx(200)
    assert float(lines[-1]) == pytest.approx(125)
    with pytest.raises(MeasurementError):
        period_lines(tables[:2])
    with pytest.raises(MeasurementError):
        period_lines([[4e6] * CODES, [0.0] * CODES, [4e6] * CODES])


# Harness record

RECORD = """VCD info: nothing
visit 0 64
visit 0 32
visit 0 48
visit 0 48
visit 1 64
visit 1 96
visit 2 64
code 0 47
code 1 97
code 2 65
trimmed 1
done
trim_tb.sv:108: $finish called at 1531450000000 (1fs)
"""


def test_record_codes_visits_and_trimmed():
    record = read_harness(RECORD)
    assert record.trimmed is True
    assert record.codes == {"7p5": 47, "8p0": 97, "8p5": 65}
    assert record.visits == {"7p5": [64, 32, 48], "8p0": [64, 96], "8p5": [64]}


def test_a_failed_trim_reads_trimmed_low():
    assert read_harness(RECORD.replace("trimmed 1", "trimmed 0")).trimmed is False


@pytest.mark.parametrize("change", [
    ("done\n", ""),                       # harness did not finish
    ("code 1 97\n", ""),                  # a band without its code
    ("code 1 97", "code 1 x"),            # unknown code
    ("code 1 97", "code 1 128"),          # out of range
    ("code 2 65", "code 3 65"),           # no such band
    ("trimmed 1", "trimmed x"),
    ("trimmed 1\n", ""),
    ("code 2 65", "code 2 65\ncode 2 66"),  # two final codes
    ("done\n", "done\ncode 0 1\n"),       # record after done
])
def test_a_garbled_record_fails(change):
    old, new = change
    with pytest.raises(MeasurementError):
        read_harness(RECORD.replace(old, new))
