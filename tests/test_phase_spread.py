import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import phase_spread  # noqa: E402

FREQ = 4.0e9
STEP = 5e-12
STOP = 3e-9


def record(step=STEP):
    return np.arange(0.0, STOP, step)


def cores(offsets_deg, time=None, shape="sine"):
    """One differential signal per core, each leading by its offset."""
    time = record() if time is None else time
    signals = []
    for offset in offsets_deg:
        angle = 2 * np.pi * FREQ * time + np.radians(offset)
        if shape == "sine":
            signals.append(0.7 * np.sin(angle))
        else:
            # a square-like drain wave with some third harmonic, as in class F
            signals.append(0.6 * np.sin(angle) + 0.15 * np.sin(3 * angle))
    return time, signals


# KNOWN ANSWERS
def test_offsets_read_back():
    offsets = [0.0, 0.8, -1.3, 2.1]
    time, signals = cores(offsets)
    spread, residuals, pair = phase_spread.phase_spread(time, signals)
    assert residuals == pytest.approx(offsets, abs=0.02)
    assert spread == pytest.approx(3.4, abs=0.02)
    assert pair == (2, 3)


def test_offsets_read_back_on_class_f_wave_and_uneven_steps():
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(2e-12, 6e-12, 700))
    offsets = [0.0, -0.5, 0.25, 1.0]
    time, signals = cores(offsets, time, shape="class_f")
    spread, residuals, _ = phase_spread.phase_spread(time, signals)
    assert residuals == pytest.approx(offsets, abs=0.05)
    assert spread == pytest.approx(1.5, abs=0.05)


def test_half_and_double_offset_are_told_apart():
    time, signals = cores([0.0, 1.5, 0.0, 0.0])
    spread, _, _ = phase_spread.phase_spread(time, signals)
    assert 1.45 < spread < 1.55


def test_nominal_relation_is_taken_out():
    time, signals = cores([0.0, 180.4, -0.6, 179.0])
    spread, residuals, _ = phase_spread.phase_spread(time, signals, [0, 180, 0, 180])
    assert residuals == pytest.approx([0.0, 0.4, -0.6, -1.0], abs=0.02)
    assert spread == pytest.approx(1.4, abs=0.02)


def test_offset_in_one_signal_leaves_its_phase():
    time, signals = cores([0.0, 0.0, 1.0, 0.0])
    signals[1] = signals[1] + 0.05
    spread, residuals, _ = phase_spread.phase_spread(time, signals)
    assert residuals[1] == pytest.approx(0.0, abs=0.05)
    assert spread == pytest.approx(1.0, abs=0.05)


def test_window_limits_the_edges():
    time, signals = cores([0.0, 0.5, 0.5, 0.5])
    late = time >= 1.5e-9
    signals[3] = np.where(late, signals[3], 0.7 * np.sin(2 * np.pi * FREQ * time + np.radians(40)))
    spread, _, _ = phase_spread.phase_spread(time, signals, start=1.5e-9)
    assert spread == pytest.approx(0.5, abs=0.02)


# SWAPPED EDGE AND SIGN
def test_inverted_core_shows_half_a_cycle():
    time, signals = cores([0.0, 0.0, 0.0, 0.0])
    signals[2] = -signals[2]
    spread, residuals, pair = phase_spread.phase_spread(time, signals)
    assert spread == pytest.approx(180.0, abs=0.02)
    assert abs(residuals[2]) == pytest.approx(180.0, abs=0.02)
    assert 2 in pair


def test_nominal_inversion_missing_in_the_circuit_is_caught():
    time, signals = cores([0.0, 0.0, 0.0, 180.0])
    spread, _, _ = phase_spread.phase_spread(time, signals, [0, 180, 0, 180])
    assert spread == pytest.approx(180.0, abs=0.02)


def test_lag_and_lead_have_their_sign():
    time, signals = cores([0.0, -2.0, 0.0, 0.0])
    _, residuals, _ = phase_spread.phase_spread(time, signals)
    assert residuals[1] == pytest.approx(-2.0, abs=0.02)


# WORST OF UNEQUAL VALUES
@pytest.mark.parametrize("offsets, expected, pair", [
    ([0.0, 1.0, 2.5, 0.0], 2.5, (0, 2)),
    ([0.0, 2.5, 1.0, 0.0], 2.5, (0, 1)),
    ([0.0, -1.0, 0.5, 2.0], 3.0, (1, 3)),
    ([0.0, 2.0, 0.5, -1.0], 3.0, (1, 3)),
])
def test_worst_pair_in_either_order(offsets, expected, pair):
    time, signals = cores(offsets)
    spread, _, found = phase_spread.phase_spread(time, signals)
    assert spread == pytest.approx(expected, abs=0.02)
    assert found == pair


def test_spread_across_the_wrap():
    time, signals = cores([0.0, 179.0, 0.0, -179.0])
    spread, _, _ = phase_spread.phase_spread(time, signals, [0, 180, 0, 180])
    assert spread == pytest.approx(2.0, abs=0.02)


# GARBLED OR MISSING INPUT
def test_not_a_number_raises():
    time, signals = cores([0.0, 0.0, 0.0, 0.0])
    signals[1][100] = np.nan
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.phase_spread(time, signals)


def test_unequal_lengths_raise():
    time, signals = cores([0.0, 0.0, 0.0, 0.0])
    signals[3] = signals[3][:-1]
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.phase_spread(time, signals)


def test_time_that_goes_back_raises():
    time, signals = cores([0.0, 0.0, 0.0, 0.0])
    time = time.copy()
    time[50] = time[48]
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.phase_spread(time, signals)


def test_flat_core_raises():
    time, signals = cores([0.0, 0.0, 0.0, 0.0])
    signals[2] = np.full_like(time, 0.01)
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.phase_spread(time, signals)


def test_core_at_another_frequency_raises():
    time, signals = cores([0.0, 0.0, 0.0, 0.0])
    signals[1] = 0.7 * np.sin(2 * np.pi * FREQ * 1.01 * time)
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.phase_spread(time, signals)


def test_noise_instead_of_a_core_raises():
    time, signals = cores([0.0, 0.0, 0.0, 0.0])
    signals[3] = np.random.default_rng(1).normal(0.0, 0.3, time.size)
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.phase_spread(time, signals)


def test_too_short_a_window_raises():
    time, signals = cores([0.0, 0.0, 0.0, 0.0])
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.phase_spread(time, signals, start=2.5e-9)


def test_wrong_nominal_count_raises():
    time, signals = cores([0.0, 0.0, 0.0, 0.0])
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.phase_spread(time, signals, [0, 180, 0])


def test_single_core_raises():
    time, signals = cores([0.0])
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.phase_spread(time, signals)


# FILES
def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_file_round_trip(tmp_path):
    time, signals = cores([0.0, 0.7])
    write_table(tmp_path / "w.txt", ["time", "v(a)", "v(b)"], [time] + signals)
    read_time, columns = phase_spread.read_wrdata(tmp_path / "w.txt", ["v(b)", "V(A)"])
    assert read_time == pytest.approx(time)
    spread, _, _ = phase_spread.phase_spread(read_time, [columns[1], columns[0]])
    assert spread == pytest.approx(0.7, abs=0.02)


def test_missing_file_raises(tmp_path):
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_missing_column_raises(tmp_path):
    time, signals = cores([0.0])
    write_table(tmp_path / "w.txt", ["time", "v(a)"], [time] + signals)
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.read_wrdata(tmp_path / "w.txt", ["v(b)"])


def test_garbled_file_raises(tmp_path):
    time, signals = cores([0.0])
    write_table(tmp_path / "w.txt", ["time", "v(a)"], [time] + signals)
    text = (tmp_path / "w.txt").read_text().splitlines()
    text[20] = "1.0e-11 nonsense"
    (tmp_path / "w.txt").write_text("\n".join(text))
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.read_wrdata(tmp_path / "w.txt", ["v(a)"])


def test_short_row_raises(tmp_path):
    time, signals = cores([0.0, 0.0])
    write_table(tmp_path / "w.txt", ["time", "v(a)", "v(b)"], [time] + signals)
    text = (tmp_path / "w.txt").read_text().splitlines()
    text[30] = text[30].rsplit(" ", 1)[0]
    (tmp_path / "w.txt").write_text("\n".join(text))
    with pytest.raises(phase_spread.SpreadError):
        phase_spread.read_wrdata(tmp_path / "w.txt", ["v(a)"])
