import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402

PERIOD = 250e-12
STEP = 5e-12
VDD = 1.2


def clock(duty_pct, cycles=20, edge=20e-12, step=STEP, delay=37e-12):
    """A trapezoidal clock with 20 ps linear edges, sampled every 5 ps like the deck."""
    time = np.arange(0.0, cycles * PERIOD, step)
    phase = np.mod(time - delay, PERIOD)
    high = duty_pct / 100 * PERIOD
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    signal = VDD * np.minimum(rise, fall)
    signal[phase > PERIOD - edge / 2] = VDD * (phase[phase > PERIOD - edge / 2] - PERIOD + edge / 2) / edge
    return time, signal


def read(time, signal, start=0.5e-9, stop=4.8e-9):
    return duty.duty_percent(time, signal, VDD / 2, start, stop)


# KNOWN ANSWERS
@pytest.mark.parametrize("pct", [40.0, 50.0, 60.0])
def test_known_duty(pct):
    assert read(*clock(pct)) == pytest.approx(pct, abs=0.1)


def test_inverted_clock_reads_the_complement():
    time, signal = clock(40.0)
    assert read(time, VDD - signal) == pytest.approx(60.0, abs=0.1)


def test_interpolation_beats_the_step():
    # 46.3% puts every edge between two samples
    assert read(*clock(46.3)) == pytest.approx(46.3, abs=0.05)


def test_window_counts_whole_cycles_only():
    duties, rises = duty.cycle_duties(*clock(55.0), VDD / 2, 0.5e-9, 4.8e-9)
    assert len(duties) == len(rises) - 1
    assert np.all(np.abs(duties - 55.0) < 0.1)


# WORST PICK
def test_farthest_from_half_in_both_orders():
    assert duty.farthest_from_half([48.5, 51.0]) == 48.5
    assert duty.farthest_from_half([51.0, 48.5]) == 48.5
    assert duty.farthest_from_half([49.0, 52.5]) == 52.5
    assert duty.farthest_from_half([52.5, 49.0]) == 52.5


def test_farthest_from_half_refuses_nothing_and_nan():
    with pytest.raises(duty.DutyError):
        duty.farthest_from_half([])
    with pytest.raises(duty.DutyError):
        duty.farthest_from_half([50.1, float("nan")])


# GARBLED INPUT
def test_no_edges_raises():
    time = np.arange(0.0, 5e-9, STEP)
    with pytest.raises(duty.DutyError):
        read(time, np.full_like(time, VDD))


def test_nan_raises():
    time, signal = clock(50.0)
    signal[300] = np.nan
    with pytest.raises(duty.DutyError):
        read(time, signal)


def test_too_few_cycles_raise():
    with pytest.raises(duty.DutyError):
        read(*clock(50.0), start=0.5e-9, stop=2.0e-9)


def test_window_outside_the_waveform_raises():
    with pytest.raises(duty.DutyError):
        read(*clock(50.0), start=0.5e-9, stop=6e-9)


def test_missing_file_raises(tmp_path):
    with pytest.raises(duty.DutyError):
        duty.read_waveform(tmp_path / "dcc_pin.txt", "v(ser_clk)")
    with pytest.raises(duty.DutyError):
        duty.read_marks(tmp_path / "dcc_search.txt")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "dcc_pin.txt"
    path.write_text("time v(ser_clk)\n0 0\n1e-12 0.1\n2e-12 oops\n")
    with pytest.raises(duty.DutyError):
        duty.read_waveform(path, "v(ser_clk)")
    path.write_text("time v(other)\n0 0\n1e-12 0.1\n2e-12 0.2\n")
    with pytest.raises(duty.DutyError):
        duty.read_waveform(path, "v(ser_clk)")
    marks = tmp_path / "dcc_search.txt"
    marks.write_text("supply = 1.2\ntrimmed_from = soon\n")
    with pytest.raises(duty.DutyError):
        duty.read_marks(marks)


def test_file_round_trip(tmp_path):
    time, signal = clock(43.0)
    path = tmp_path / "dcc_pin.txt"
    rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, signal))
    path.write_text("time v(ser_clk)\n" + rows + "\n")
    read_time, read_signal = duty.read_waveform(path, "v(ser_clk)")
    assert read(read_time, read_signal) == pytest.approx(43.0, abs=0.1)
