import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402
import measure  # noqa: E402

PERIOD = 1 / 4.5e9
PATTERN = [32, 32, 28, 29, 30, 31, 32, 33, 34, 35, 36, 31, 32, 31, 32, 32, 32]


def edges(pattern, shift_after=None, extra=0):
    """Input edges and output edges of a chain that follows the pattern two edges late; shift_after
    adds extra input periods to the period that ends on that output edge."""
    moduli = [32, 32, 32] + pattern[:-3]
    output = [40]
    for index, modulus in enumerate(moduli[1:], 1):
        output.append(output[-1] + modulus + (extra if index == shift_after else 0))
    inputs = np.arange(output[-1] + 40) * PERIOD
    return inputs, np.array(output) * PERIOD + 0.3 * PERIOD


def test_a_chain_that_follows_its_words_has_no_error():
    inputs, outputs = edges(PATTERN)
    rows, period = divider.check_periods(inputs, outputs, PATTERN)
    assert period == pytest.approx(PERIOD)
    assert divider.count_errors(rows) == 0
    assert rows[0][0] == 2
    assert [modulus for _, _, modulus in rows][:4] == [32, 32, 28, 29]
    divider.check_coverage(rows)


def test_one_period_a_cycle_long_is_one_error():
    inputs, outputs = edges(PATTERN, shift_after=7, extra=1)
    rows, _ = divider.check_periods(inputs, outputs, PATTERN)
    assert divider.count_errors(rows) == 1
    wrong = [row for row in rows if abs(row[1] - row[2]) > 0.5]
    assert wrong[0][0] == 6 and wrong[0][1] == pytest.approx(wrong[0][2] + 1)


def test_a_period_short_by_one_is_one_error():
    inputs, outputs = edges(PATTERN, shift_after=12, extra=-1)
    rows, _ = divider.check_periods(inputs, outputs, PATTERN)
    assert divider.count_errors(rows) == 1


def test_a_chain_that_divides_by_twice_the_word_fails_every_period():
    inputs, outputs = edges([2 * word for word in PATTERN])
    rows, _ = divider.check_periods(inputs, outputs, PATTERN)
    assert divider.count_errors(rows) == len(rows)


def test_words_read_a_cycle_late_are_caught():
    inputs, outputs = edges(PATTERN)
    rows, _ = divider.check_periods(inputs, outputs, [32] + PATTERN[:-1])
    assert divider.count_errors(rows) > 5


def test_missing_input_fails():
    _, outputs = edges(PATTERN)
    with pytest.raises(measure.MeasurementError):
        divider.check_periods(np.array([]), outputs, PATTERN)
    with pytest.raises(measure.MeasurementError):
        divider.check_periods(np.arange(8) * PERIOD, outputs, PATTERN)


def test_input_that_stops_early_fails():
    inputs, outputs = edges(PATTERN)
    with pytest.raises(measure.MeasurementError):
        divider.check_periods(inputs[inputs < outputs[3]], outputs, PATTERN)


def test_an_output_edge_in_the_last_input_period_is_dropped():
    inputs, outputs = edges(PATTERN)
    end = outputs[-1] + 0.5 * PERIOD
    kept = divider.edges_in_record(outputs, inputs[inputs <= end], end)
    assert np.array_equal(kept, outputs[:-1])
    end = outputs[-1] + 1.5 * PERIOD
    kept = divider.edges_in_record(outputs, inputs[inputs <= end], end)
    assert np.array_equal(kept, outputs)


def test_an_input_that_stops_early_is_still_caught_after_the_trim():
    inputs, outputs = edges(PATTERN)
    end = outputs[-1] + 2 * PERIOD
    kept = divider.edges_in_record(outputs, inputs[inputs <= end], end)
    with pytest.raises(measure.MeasurementError):
        divider.check_periods(inputs[inputs < outputs[3]], kept, PATTERN)


def test_a_record_without_input_edges_fails_the_trim():
    inputs, outputs = edges(PATTERN)
    with pytest.raises(measure.MeasurementError):
        divider.edges_in_record(outputs, inputs[:1], outputs[-1])


def test_missing_output_edges_fail():
    inputs, outputs = edges(PATTERN)
    with pytest.raises(measure.MeasurementError):
        divider.check_periods(inputs, outputs[:2], PATTERN)
    with pytest.raises(measure.MeasurementError):
        divider.check_periods(inputs, outputs, PATTERN[:5])


def test_coverage_needs_every_modulus_and_both_orders_of_31_and_32():
    inputs, outputs = edges(PATTERN)
    rows, _ = divider.check_periods(inputs, outputs, PATTERN)
    without_36 = [(index, cycles, 35 if modulus == 36 else modulus) for index, cycles, modulus in rows]
    with pytest.raises(measure.MeasurementError):
        divider.check_coverage(without_36)
    one_way = [(index, cycles, modulus) for index, cycles, modulus in rows
               if not (index > 12 and modulus in (31, 32))]
    with pytest.raises(measure.MeasurementError):
        divider.check_coverage(one_way)


def test_words_are_read_from_the_bits():
    time = np.linspace(0, 10e-9, 101)
    word = 35
    bits = np.array([np.full(time.size, 1.2 * ((word >> bit) & 1)) for bit in range(6)])
    assert list(divider.words_at(time, bits, np.array([2e-9, 7e-9]), 1.2)) == [35, 35]
    bits[4, :] = np.where(time < 5e-9, 0.0, 1.2)
    assert list(divider.words_at(time, bits, np.array([2e-9, 7e-9]), 1.2)) == [35, 51]


def test_a_bit_at_mid_rail_fails():
    time = np.linspace(0, 10e-9, 101)
    bits = np.zeros((6, time.size))
    bits[2, :] = 0.6
    with pytest.raises(measure.MeasurementError):
        divider.words_at(time, bits, np.array([2e-9]), 1.2)
