import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco_sim  # noqa: E402
import spicerun  # noqa: E402
import tuning  # noqa: E402

Error = spicerun.SimulationError


def sine(freq, duration, steps_per_cycle=50, phase=0.0, offset=0.0, jitter=0.0):
    """A sine on a slightly uneven time grid, as the trap method leaves it."""
    step = 1 / (freq * steps_per_cycle)
    time = np.arange(0, duration, step)
    if jitter:
        rng = np.random.default_rng(7)
        time = time + rng.uniform(-jitter, jitter, time.size) * step
    return time, offset + np.sin(2 * np.pi * freq * time + phase)


# CROSSINGS AND FREQUENCY

def test_frequency_of_known_sine():
    time, value = sine(4.0e9, 3e-9, jitter=0.3)
    assert dco_sim.crossing_frequency(time, value) == pytest.approx(4.0e9, rel=1e-5)


def test_frequency_tells_a_factor_of_two():
    time, value = sine(8.0e9, 3e-9)
    assert dco_sim.crossing_frequency(time, value) == pytest.approx(8.0e9, rel=1e-5)
    time, value = sine(2.0e9, 3e-9)
    assert dco_sim.crossing_frequency(time, value) == pytest.approx(2.0e9, rel=1e-5)


def test_frequency_ignores_offset_and_sign():
    time, value = sine(3.7e9, 3e-9, offset=0.6)
    assert dco_sim.crossing_frequency(time, value) == pytest.approx(3.7e9, rel=1e-5)
    assert dco_sim.crossing_frequency(time, -value) == pytest.approx(3.7e9, rel=1e-5)


def test_crossings_are_rising_edges():
    # sin(wt - pi/2) rises through zero at a quarter period and falls at three quarters
    time, value = sine(1e9, 3e-9, phase=-np.pi / 2)
    rising = dco_sim.rising_crossings(time, value)
    assert rising[0] == pytest.approx(0.25e-9, abs=1e-13)
    assert np.diff(rising) == pytest.approx(np.full(len(rising) - 1, 1e-9), abs=1e-13)


def test_frequency_needs_four_crossings():
    time, value = sine(1e9, 2.5e-9)
    with pytest.raises(Error):
        dco_sim.crossing_frequency(time, value)


@pytest.mark.parametrize("time, value", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1e-9, 100), np.zeros(99)),
    (np.linspace(0, 1e-9, 100), np.full(100, np.nan)),
    (np.linspace(1e-9, 0, 100), np.sin(np.linspace(0, 20, 100))),
    (np.zeros((2, 50)), np.zeros((2, 50))),
])
def test_frequency_refuses_garbled_waveforms(time, value):
    with pytest.raises(Error):
        dco_sim.crossing_frequency(time, value)


def test_frequency_refuses_a_single_nan():
    time, value = sine(4.0e9, 3e-9)
    value[200] = np.nan
    with pytest.raises(Error):
        dco_sim.crossing_frequency(time, value)


# VECTOR FILES

def test_read_vectors(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n0 1 2\n1e-12 3 4\n2e-12 5 6\n")
    vectors = dco_sim.read_vectors(path)
    assert list(vectors["v(b)"]) == [2, 4, 6]
    assert list(vectors["time"]) == [0, 1e-12, 2e-12]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a) v(b)\n0 1 2\n1e-12 3 4\n2e-12 5 6 7\n",
    " time v(a) v(b)\n0 1\n1e-12 3\n2e-12 5\n",
    " time v(a)\n0 1\n1e-12 x\n2e-12 5\n",
])
def test_read_vectors_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(Error):
        dco_sim.read_vectors(path)


# STRESS

def stress_case(swap=False):
    time = np.linspace(0, 1e-9, 401)
    phase = 2 * np.pi * 4e9 * time
    vectors = {
        "v(d1)": 0.6 + 0.5 * np.sin(phase),      # device one: gate swings below ground
        "v(g1)": 0.5 - 0.7 * np.sin(phase),
        "v(d2)": 0.7 + 0.8 * np.sin(phase),      # device two: drain alone, larger Vds
        "v(g2)": np.full(time.size, 0.3),
    }
    devices = [("one", "d1", "g1", None), ("two", "d2", "g2", None)]
    return vectors, (devices[::-1] if swap else devices)


def test_peak_stress_known_value():
    vectors, devices = stress_case()
    worst, where = dco_sim.peak_stress(vectors, devices)
    # one: |Vgd| = 1.3; two: Vds = Vdb = 1.5, |Vgd| = 1.2
    assert worst == pytest.approx(1.5, abs=1e-6)
    assert where.startswith("two v")


@pytest.mark.parametrize("swap", [False, True])
def test_peak_stress_picks_the_worst_in_either_order(swap):
    vectors, devices = stress_case(swap)
    vectors["v(d2)"] = 0.7 + 0.4 * np.sin(np.linspace(0, 8 * np.pi, 401))
    worst, where = dco_sim.peak_stress(vectors, devices)
    assert worst == pytest.approx(1.3, abs=1e-6)
    assert where == "one vgd"


def test_peak_stress_names_gate_source_and_gate_drain_apart():
    time = np.linspace(0, 1e-9, 101)
    vectors = {"v(d)": np.full(time.size, 0.1), "v(g)": np.full(time.size, 1.4),
               "v(s)": np.full(time.size, 0.9)}
    worst, where = dco_sim.peak_stress(vectors, [("switch", "d", "g", "s")])
    assert worst == pytest.approx(1.3)
    assert where == "switch vgd"
    vectors["v(s)"] = np.full(time.size, -0.2)
    assert dco_sim.peak_stress(vectors, [("switch", "d", "g", "s")]) == (pytest.approx(1.6),
                                                                           "switch vgs")


def test_peak_stress_refuses_missing_nan_and_short_nodes():
    vectors, devices = stress_case()
    del vectors["v(g2)"]
    with pytest.raises(Error):
        dco_sim.peak_stress(vectors, devices)
    vectors, devices = stress_case()
    vectors["v(g1)"][5] = np.nan
    with pytest.raises(Error):
        dco_sim.peak_stress(vectors, devices)
    vectors, devices = stress_case()
    vectors["v(g1)"] = vectors["v(g1)"][:200]
    with pytest.raises(Error):
        dco_sim.peak_stress(vectors, devices)
    vectors, devices = stress_case()
    vectors["v(d1)"] = np.array([])
    with pytest.raises(Error):
        dco_sim.peak_stress(vectors, devices)
    with pytest.raises(Error):
        dco_sim.peak_stress(vectors, [])


def test_core_devices_cover_pairs_and_banks():
    devices = dco_sim.core_devices()
    names = [device[0] for device in devices]
    assert len(devices) == 8 + 32 + 24
    assert len(set(names)) == len(names)
    assert ("m0p", "xdco.d0p", "t0n", None) in devices


# SETTLING

def one_pole(tau, points=81):
    freq = np.logspace(6, 10, points)
    return freq, 200.0 / np.abs(1 + 2j * np.pi * freq * tau)


@pytest.mark.parametrize("tau", [0.5e-9, 1.5e-9, 3e-9])
def test_bias_time_constant_of_one_pole(tau):
    freq, impedance = one_pole(tau)
    assert dco_sim.bias_time_constant(freq, impedance) == pytest.approx(tau, rel=0.02)


def test_bias_time_constant_refuses_no_pole_and_garbled_sweeps():
    freq, impedance = one_pole(1e-6)
    with pytest.raises(Error):
        dco_sim.bias_time_constant(freq, impedance)
    freq, impedance = one_pole(1e-12)
    with pytest.raises(Error):
        dco_sim.bias_time_constant(freq, impedance)
    freq, impedance = one_pole(1e-9)
    with pytest.raises(Error):
        dco_sim.bias_time_constant(freq, -impedance)
    impedance[20] = np.nan
    with pytest.raises(Error):
        dco_sim.bias_time_constant(freq, impedance)
    with pytest.raises(Error):
        dco_sim.bias_time_constant(freq[:10], impedance[:11])


def growing_sine(settle_tau=0.8e-9, duration=15e-9, freq=4e9):
    """A sine whose swing grows as 1 - exp(-t/settle_tau)."""
    time, value = sine(freq, duration)
    return time, value * (1 - np.exp(-time / settle_tau))


def test_amplitude_settled_at_known_envelope():
    # the swing is within 2% once exp(-t/tau) < 0.02, at 3.9 tau
    time, value = growing_sine(0.8e-9)
    settled = dco_sim.amplitude_settled_at(time, value, 12e-9)
    assert settled == pytest.approx(0.8e-9 * np.log(50), abs=0.3e-9)
    time, value = growing_sine(1.6e-9)
    assert dco_sim.amplitude_settled_at(time, value, 12e-9) == pytest.approx(
        1.6e-9 * np.log(50), abs=0.3e-9)


def test_swing_rise_at_known_envelope():
    # 90% at tau ln(10), a quarter of the 2% time for a slow start
    for tau in (0.5e-9, 1.0e-9):
        time, value = growing_sine(tau)
        assert dco_sim.swing_rise_at(time, value, 12e-9) == pytest.approx(
            tau * np.log(10), abs=0.3e-9)
    time, value = growing_sine(1.0e-9)
    assert dco_sim.swing_rise_at(time, value, 12e-9, fraction=0.5) == pytest.approx(
        np.log(2) * 1e-9, abs=0.3e-9)
    with pytest.raises(Error):
        dco_sim.swing_rise_at(time, value, 14.9e-9)


def test_amplitude_settled_at_refuses_a_moving_window():
    time, value = growing_sine(4e-9)
    with pytest.raises(Error):
        dco_sim.amplitude_settled_at(time, value, 12e-9)
    time, value = growing_sine(0.8e-9, duration=3e-9)
    with pytest.raises(Error):
        dco_sim.amplitude_settled_at(time, value, 2.9e-9)


def test_window_drift_reads_a_known_chirp_and_current():
    # frequency 4 GHz + 10 MHz/ns: the halves' centres lie 1.5 ns apart, so 15 MHz
    time = np.linspace(0, 15e-9, 3001)
    phase = 2 * np.pi * (4e9 * time + 0.5 * 1e16 * time ** 2)
    current = 12e-3 - 1e-3 * (time > 13.5e-9)
    drift, current_drift = dco_sim.window_drift(time, np.sin(phase), current, 12e-9, 15e-9)
    # each half keeps whole pairs of periods, so its centre may move by a period
    assert drift == pytest.approx(15e6, rel=0.2)
    assert current_drift == pytest.approx(-1e-3, rel=0.02)
    drift, _ = dco_sim.window_drift(time, np.sin(phase[::-1]), current, 12e-9, 15e-9)
    assert drift < 0


def test_window_drift_is_zero_for_a_steady_run_and_refuses_bad_windows():
    time, value = sine(4e9, 15.001e-9)
    current = np.full(time.size, 12e-3)
    drift, current_drift = dco_sim.window_drift(time, value, current, 12e-9, 15e-9)
    assert abs(drift) < 1e3 and current_drift == 0
    with pytest.raises(Error):
        dco_sim.window_drift(time, value, current, 12e-9, 16e-9)
    with pytest.raises(Error):
        dco_sim.window_drift(time, value, current[:-1], 12e-9, 15e-9)
    with pytest.raises(Error):
        dco_sim.window_drift(time, value, current, 14.5e-9, 15e-9)


# MODEL

def synthetic(coarse, fine, weight=0.068, shares=(1.0, 1.0, 1.0, 1.0)):
    """A DCO whose 1/f^2 (1/GHz^2) bends gently with x, 3.7 GHz at code 0."""
    x = tuning.position(coarse, fine, [weight * share for share in shares])
    return 1e9 * (1 / 3.7 ** 2 - 3.1e-4 * x + 4e-7 * x ** 2) ** -0.5


def synthetic_points(**kw):
    codes = [(0, 0), (1, 0), (2, 0), (4, 0), (8, 0), (16, 0), (32, 0), (0, 32), (30, 16),
             (30, 17), (30, 18), (30, 19), (30, 20), (30, 0), (30, 32), (31, 16), (1, 32),
             (62, 0), (62, 32), (63, 0), (63, 32)]
    return [(c, f, synthetic(c, f, **kw)) for c, f in codes]


def test_position_counts_each_core_unit():
    weights = [0.1, 0.2, 0.3, 0.4]
    assert tuning.position(5, 0, weights) == 5
    assert tuning.position(5, 3, weights) == pytest.approx(5.6)
    assert tuning.position(5, 6, weights) == pytest.approx(6.3)
    with pytest.raises(Error):
        tuning.position(5, 3, weights[:3])


def test_fit_model_recovers_a_known_dco():
    model = tuning.fit_model(synthetic_points())
    assert model["weights"] == pytest.approx([0.068] * 4, rel=1e-3)
    for coarse, fine in ((10, 7), (45, 20), (63, 32)):
        assert tuning.model_frequency(model, coarse, fine) == pytest.approx(
            synthetic(coarse, fine), rel=1e-6)


def test_fit_model_tells_a_doubled_unit():
    model = tuning.fit_model(synthetic_points(weight=0.136))
    assert model["weights"][0] == pytest.approx(0.136, rel=1e-3)


def test_fit_model_keeps_unequal_units():
    shares = (0.9, 1.1, 1.0, 1.0)
    data = synthetic_points(shares=shares)
    freqs = [f for c, fine, f in data if c == 30 and 16 <= fine <= 20]
    measured = tuning.unit_shares(freqs)
    assert measured == pytest.approx(shares, rel=2e-3)
    model = tuning.fit_model(data, measured)
    assert model["weights"] == pytest.approx([0.068 * s for s in shares], rel=2e-3)


def test_fit_model_refuses_bad_input():
    with pytest.raises(Error):
        tuning.fit_model(synthetic_points()[:4])
    with pytest.raises(Error):
        tuning.fit_model(synthetic_points(), (1.0, 1.0, 1.0))
    with pytest.raises(Error):
        tuning.fit_model(synthetic_points(), (1.0, -1.0, 1.0, 1.0))
    data = synthetic_points()
    data[3] = (4, 0, float("nan"))
    with pytest.raises(Error):
        tuning.fit_model(data)


def test_unit_shares_refuse_a_falling_unit():
    with pytest.raises(Error):
        tuning.unit_shares([4.0e9, 4.0007e9, 4.0006e9, 4.0013e9, 4.002e9])
    with pytest.raises(Error):
        tuning.unit_shares([4.0e9, 4.0007e9, 4.0014e9])


def test_model_frequency_refuses_no_frequency():
    model = {"weights": [0.07] * 4, "cubic": [0.0, 0.0, -1.0, 0.05]}
    assert tuning.model_frequency(model, 0, 0) == pytest.approx(1e9 / 0.05 ** 0.5)
    with pytest.raises(Error):
        tuning.model_frequency(model, 63, 0)


def ladder_frequency(coarse, fine):
    """10 MHz coarse steps and 0.7 MHz fine units from 3.7 GHz, in Hz."""
    return 3.7e9 + 10e6 * coarse + 0.7e6 * fine


def test_lock_code_known_answer():
    # at fine 16, code 28 runs at 3.9912 GHz and code 29 at 4.0012 GHz; both ranges hold 4.0 GHz
    assert tuning.lock_code(ladder_frequency, target=4.0e9) == 29
    assert tuning.lock_code(ladder_frequency, target=4.0045e9) == 29
    assert tuning.lock_code(ladder_frequency, target=3.9950e9) == 28
    assert tuning.lock_code(ladder_frequency, target=4.0070e9) == 30


def test_lock_code_refuses_an_unreachable_target():
    with pytest.raises(Error):
        tuning.lock_code(ladder_frequency, target=6.0e9)


# BAND EDGES

def ladder(step=10.0, span=22.0, start=3700.0, codes=64):
    fmin = start + step * np.arange(codes)
    return fmin, fmin + span


def test_band_edges_known_band():
    fmin, fmax = ladder()
    low, high = tuning.band_edges(fmin, fmax, target=4000.0)
    # overlaps run from code 1's bottom to code 62's top
    assert low == pytest.approx(fmin[1])
    assert high == pytest.approx(fmax[62])


def test_band_edges_stop_at_a_gap():
    fmin, fmax = ladder()
    fmax[40] = fmin[41] - 1.0          # codes 40 and 41 no longer overlap
    fmax[39] = fmin[41] - 1.0
    low, high = tuning.band_edges(fmin, fmax, target=4000.0)
    assert low == pytest.approx(fmin[1])
    assert high == pytest.approx(fmax[40])
    low, high = tuning.band_edges(fmin, fmax, target=4200.0)
    assert low == pytest.approx(fmin[42])
    assert high == pytest.approx(fmax[62])


def test_band_edges_without_overlap_or_target():
    fmin, fmax = ladder(span=8.0)
    with pytest.raises(Error):
        tuning.band_edges(fmin, fmax, target=4000.0)
    fmin, fmax = ladder()
    with pytest.raises(Error):
        tuning.band_edges(fmin, fmax, target=5000.0)


def test_band_edges_refuse_garbled_input():
    fmin, fmax = ladder()
    with pytest.raises(Error):
        tuning.band_edges(fmax, fmin, target=4000.0)          # swapped extremes
    with pytest.raises(Error):
        tuning.band_edges(fmin[:-1], fmax, target=4000.0)
    with pytest.raises(Error):
        tuning.band_edges([], [], target=4000.0)
    fmin[10] = np.nan
    with pytest.raises(Error):
        tuning.band_edges(fmin, fmax, target=4000.0)


# WORST CASES

@pytest.mark.parametrize("freqs, expected", [
    ([4000.0, 4000.6, 4001.3, 4001.9, 4002.6], 0.7),
    ([4002.6, 4001.9, 4001.3, 4000.6, 4000.0][::-1], 0.7),
    ([4000.0, 4000.7, 4001.3, 4001.9, 4002.5], 0.7),
    ([4000.0, 4000.6, 4001.2, 4001.8, 4002.5], 0.7),
])
def test_largest_step_in_either_order(freqs, expected):
    assert tuning.largest_step(freqs) == pytest.approx(expected)


def test_largest_step_refuses_a_falling_step_and_bad_input():
    with pytest.raises(Error):
        tuning.largest_step([4000.0, 4000.6, 4000.5, 4001.2])
    with pytest.raises(Error):
        tuning.largest_step([4000.0])
    with pytest.raises(Error):
        tuning.largest_step([4000.0, np.nan, 4001.0])


@pytest.mark.parametrize("first, second", [(1.41, 1.55), (1.55, 1.41)])
def test_worst_stress_in_either_order(first, second):
    results = {(0, 0): {"stress": first, "stress_at": "m0p vgd"},
               (30, 16): {"freq": 4e9},
               (63, 32): {"stress": second, "stress_at": "m1n vgd"}}
    value, where = tuning.worst_stress(results)
    assert value == pytest.approx(1.55)
    assert where.startswith("coarse 0 fine 0" if first > second else "coarse 63 fine 32")


def test_worst_stress_refuses_nan_and_no_runs():
    with pytest.raises(Error):
        tuning.worst_stress({(0, 0): {"stress": float("nan"), "stress_at": "m0p vgd"}})
    with pytest.raises(Error):
        tuning.worst_stress({(0, 0): {"freq": 4e9}})


def test_inverse_square_refuses_non_positive():
    assert tuning.inverse_square(2.0) == pytest.approx(0.25)
    for bad in (0.0, -4e9, float("nan")):
        with pytest.raises(Error):
            tuning.inverse_square(bad)


# COARSE BANK ALONE

def bank_vectors(caps, freq=4e9, amplitude=0.57, cycles=8.5):
    time = np.linspace(0, cycles / freq, int(cycles * 100) + 1)
    omega = 2 * np.pi * freq
    vectors = {"time": time}
    for code, cap in caps.items():
        # a differential capacitor driven by +-amplitude draws 2*amplitude*omega*C*cos, and the
        # source's own current has the opposite sign; a loss term must not read as capacitance
        vectors[f"i(vk{code}p)"] = -2 * amplitude * omega * cap * np.cos(omega * time) \
            - 1e-5 * np.sin(omega * time)
    return vectors


def test_bank_capacitance_known_values():
    caps = {code: (400 - 10 * code) * 1e-15 for code in dco_sim.BANK_CODES}
    read = dco_sim.bank_capacitance(bank_vectors(caps), 4e9, 0.57)
    for code in dco_sim.BANK_CODES:
        assert read[code] == pytest.approx(caps[code], rel=1e-4)


def test_bank_capacitance_refuses_bad_runs():
    caps = {code: 1e-13 for code in dco_sim.BANK_CODES}
    vectors = bank_vectors(caps)
    del vectors["i(vk4p)"]
    with pytest.raises(Error):
        dco_sim.bank_capacitance(vectors, 4e9, 0.57)
    with pytest.raises(Error):
        dco_sim.bank_capacitance(bank_vectors(caps, cycles=6), 4e9, 0.57)
    vectors = bank_vectors(caps)
    vectors["i(vk8p)"][10] = np.nan
    with pytest.raises(Error):
        dco_sim.bank_capacitance(vectors, 4e9, 0.57)


def test_carry_errors():
    assert dco_sim.carry_errors([5, 10, 20, 40, 80, 160]) == pytest.approx([0] * 5, abs=1e-12)
    # bit 5 one bit-0 step heavy: code 31 to 32 steps 2 LSB
    assert dco_sim.carry_errors([5, 10, 20, 40, 80, 165])[4] == pytest.approx(1.0)
    # bit 1 light: the 1 to 2 carry is short and every later carry long
    errors = dco_sim.carry_errors([5, 9, 20, 40, 80, 160])
    assert errors[0] == pytest.approx(-0.2)
    assert errors[1] == pytest.approx(0.2)
    with pytest.raises(Error):
        dco_sim.carry_errors([5, 10, 20, 40, 80])
    with pytest.raises(Error):
        dco_sim.carry_errors([0, 10, 20, 40, 80, 160])
    with pytest.raises(Error):
        dco_sim.carry_errors([5, 10, np.nan, 40, 80, 160])


# RUN FIGURES

def test_rusage_reads_ngspice_figures():
    log = ("Transient timepoints = 1620\nTransient analysis time = 35.5374\n"
           "Total analysis time (seconds) = 36.0\nTransient iterations = 5550\n")
    assert dco_sim.rusage(log) == {"points": 1620, "seconds": 35.5374, "total_seconds": 36.0,
                                   "iterations": 5550}


# SETTLING FIGURES OF THE TUNING BENCH

@pytest.mark.parametrize("swap", [False, True])
def test_tuning_settling_takes_the_worst_run(swap):
    start = (tuning.STOP_NS - tuning.WINDOW_NS) * 1e-9
    quiet = {"freq_drift": 2e3, "current_drift": -1e-6, "current": 11e-3, "bias_tau": 1.0e-9,
             "risen_at": 2e-9}
    loud = {"freq_drift": -30e3, "current_drift": 22e-6, "current": 11e-3, "bias_tau": 1.2e-9,
            "risen_at": 3e-9}
    runs = [quiet, loud][::-1] if swap else [quiet, loud]
    figures = tuning.settling({(k, 0): run for k, run in enumerate(runs)})
    assert figures["dco_drift_khz"] == pytest.approx(30)
    assert figures["dco_current_drift_pct"] == pytest.approx(0.2)
    assert figures["bias_tau_ns"] == pytest.approx(1.2)
    assert figures["settle_margin_ns"] == pytest.approx((start - 9e-9) * 1e9)


# TAP SOURCE

def test_source_resistance_known_answer():
    # 300 ohm a side against 1 kohm a side: the swing falls to 1000/1300 of its value
    assert dco_sim.source_resistance(0.70, 0.70 * 1000 / 1300, 2000) == pytest.approx(300)
    assert dco_sim.source_resistance(0.70, 0.70 * 1000 / 1600, 2000) == pytest.approx(600)


@pytest.mark.parametrize("open_swing, loaded_swing, ohms", [
    (0.5, 0.6, 2000), (0.5, 0.5, 2000), (0.5, 0.0, 2000), (0.5, 0.4, 0), (np.nan, 0.4, 2000),
])
def test_source_resistance_refuses_bad_input(open_swing, loaded_swing, ohms):
    with pytest.raises(Error):
        dco_sim.source_resistance(open_swing, loaded_swing, ohms)


# DIVIDER DRIVE

import divider  # noqa: E402

DRIVE = {"fin": 4.7e9, "swing": 0.61, "tapdc": 0.55, "rsrc": 310.0}


def test_chain_body_sets_the_drive_and_drops_models_and_cells():
    body = divider.chain_body(divider.DECK.read_text(), DRIVE)
    assert ".param fin=4.7e+09" in body
    assert ".param swing=0.61" in body and ".param rsrc=310" in body
    assert ".lib" not in body and ".include" not in body
    assert ".param vdd" not in body
    assert ".endc" in body and not any(line.strip() == ".end" for line in body.splitlines())
    assert "Bomrell divider" not in body


def test_chain_body_refuses_a_deck_without_the_drive_or_a_short_drive():
    text = divider.DECK.read_text().replace(".param tapdc=", ".param other=")
    with pytest.raises(Error):
        divider.chain_body(text, DRIVE)
    with pytest.raises(Error):
        divider.chain_body(divider.DECK.read_text(), {"fin": 4.7e9})
