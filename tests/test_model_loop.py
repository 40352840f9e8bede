import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import band_search  # noqa: E402
import jitter  # noqa: E402
import loop_model as lm  # noqa: E402

# A sign detector: only threshold 3 lies within reach, at 0 ps.
SIGN_ONLY = (-1000.0, -999.0, -998.0, 0.0, 998.0, 999.0, 1000.0, 1001.0)


def proportional_loop():
    """Pure proportional bang-bang loop: Kp of one fine unit, no integrator, 1 MHz a unit."""
    return dataclasses.replace(lm.LoopParameters(), kp_acquire=4096, kp_track=4096, ki_acquire=0,
                               ki_track=0, fine_hz_per_unit=1e6, f16_hz=lm.TARGET_HZ,
                               thresholds_ps=SIGN_ONLY)


# PROPORTIONAL BANG-BANG LIMIT CYCLE
# One code unit moves the DCO by 1 MHz, so one cycle moves the phase by
# d = T * 1 MHz / 4 GHz = 2 ps. The code of edge k is captured at edge k+1 and
# sets the DCO over [k+2, k+3], so x[k+3] = x[k+2] - d c[k]. From x[0] = e
# (0 < e < d), with the fine register at the preset over the first two cycles:
#   k : 0  1  2  3    4     5     6     7    8  9    10    11   12  13
#   x : e  e  e  e-d  e-2d  e-3d  e-2d  e-d  e  e+d  e+2d  e+d  e   e-d
#   c : +  +  +  -    -     -     -     -    +  +    +     +    +   -
# From k = 3 the cycle has period 10 (five codes of each sign), and the phase
# is a triangle between edges with slopes of plus and minus d a cycle and 5d
# from peak to peak. Its odd harmonics n have an rms of
# (8 / pi^2) (2.5 d) / (sqrt(2) n^2): 1.4329 d for the fundamental
# (12.5 MHz), then 37.5, 62.5 and 87.5 MHz inside the band and 112.5 MHz
# outside it. The integrated jitter is
# 1.4329 d sqrt(1 + 3^-4 + 5^-4 + 7^-4) = 1.4432 d = 2.886 ps.
def test_proportional_limit_cycle_by_hand():
    p = proportional_loop()
    step = lm.PERIOD * 1e6 / lm.TARGET_HZ
    logic = lm.LoopLogic(p, 16 << 12, track=True, lock=True)
    run = lm.simulate(p, 30, logic, error_s=0.5e-12)
    expected = 0.5e-12 + step * np.array([0, 0, 0, -1, -2, -3, -2, -1, 0, 1, 2, 1, 0, -1])
    assert run["x"][:14] == pytest.approx(expected, abs=1e-18)
    assert list(run["code"][:14]) == [1, 1, 1, -1, -1, -1, -1, -1, 1, 1, 1, 1, 1, -1]
    assert np.array_equal(run["code"][3:13], run["code"][13:23])


def test_proportional_limit_cycle_jitter_by_hand():
    p = proportional_loop()
    step = lm.PERIOD * 1e6 / lm.TARGET_HZ
    cycles, samples = 1 << 16, 8
    run = lm.simulate(p, cycles, lm.LoopLogic(p, 16 << 12, track=True, lock=True), error_s=0.5e-12)
    time, error = lm.output_error(run, samples)
    assert jitter.integrated_jitter(time[:-1], error[:-1]) == pytest.approx(1.4432 * step, rel=0.01)


# TDC AND DCO
def test_tdc_code_is_odd_and_saturates():
    thresholds = (-20.0, -14.0, -7.0, 0.0, 7.0, 13.0, 19.0, 26.0)
    assert lm.tdc_code(0.5e-12, thresholds) == 1
    assert lm.tdc_code(-0.5e-12, thresholds) == -1
    assert lm.tdc_code(8e-12, thresholds) == 3
    assert lm.tdc_code(-200e-12, thresholds) == -7
    assert lm.tdc_code(200e-12, thresholds) == 9


def test_tdc_wraps_past_half_a_period():
    thresholds = (-20.0, -14.0, -7.0, 0.0, 7.0, 13.0, 19.0, 26.0)
    assert lm.tdc_code(lm.PERIOD - 1e-12, thresholds) == -1


def test_dco_fine_weights_and_coarse_step():
    p = dataclasses.replace(lm.LoopParameters(), fine_weights_hz=tuple([1e6] * 16 + [2e6] * 16),
                            coarse_step_hz=10e6, coarse_lock_code=30, f16_hz=4e9)
    dco = lm.Dco(p)
    assert dco.frequency(30, 16) == 4e9
    assert dco.frequency(30, 17) == 4e9 + 2e6
    assert dco.frequency(30, 15) == 4e9 - 1e6
    assert dco.frequency(31, 16) == 4e9 + 10e6


def test_late_div_clk_speeds_the_dco_up():
    p = lm.LoopParameters()
    run = lm.simulate(p, 3, lm.LoopLogic(p, 16 << 12), error_s=30e-12)
    assert run["code"][0] == 9 and run["count"][1] == 16 and run["count"][2] == 18


# PHASE NOISE
def test_phase_noise_fit_recovers_both_parts():
    offset = np.array([1e4, 1e5, 1e6, 1e7])
    white, flicker = 3e-1, 2e3
    level = 10 * np.log10(white / offset ** 2 + flicker / offset ** 3)
    assert lm.fit_phase_noise(offset, level) == pytest.approx((white, flicker), rel=1e-6)


def test_phase_noise_fit_rejects_garbled_curves():
    for offset, level in (([], []), ([1e6, -1e5], [-115, -95]), ([1e6], [np.nan]), ([1e6, 1e5], [-115])):
        with pytest.raises(ValueError):
            lm.fit_phase_noise(offset, level)


def test_noise_sequence_has_the_curve_per_cycle_variance():
    # White FM of L(f) at f gives sigma^2 = L f^2 T / f0^2 a reference cycle.
    p = dataclasses.replace(lm.LoopParameters(), white_fm=10 ** -11.5 * 1e12)
    steps = np.diff(lm.dco_noise(p, 1 << 16, 4, seed=3)[::4])
    expected = np.sqrt(10 ** -11.5 * 1e12 * lm.PERIOD) / lm.TARGET_HZ
    assert np.std(steps) == pytest.approx(expected, rel=0.03)


def test_noise_sequence_is_seeded():
    p = dataclasses.replace(lm.LoopParameters(), white_fm=1.0, flicker_fm=1e3)
    assert np.array_equal(lm.dco_noise(p, 1024, 4, 1), lm.dco_noise(p, 1024, 4, 1))
    assert not np.array_equal(lm.dco_noise(p, 1024, 4, 1), lm.dco_noise(p, 1024, 4, 2))


# JITTER TRANSFER
def test_bandwidth_of_a_known_first_order_response():
    frequencies = np.geomspace(1e5, 4e7, 40)
    gains = 1 / np.sqrt(1 + (frequencies / 3e6) ** 2)
    bandwidth, peaking = lm.bandwidth_and_peaking(frequencies, gains)
    assert bandwidth == pytest.approx(3e6, rel=0.02)
    assert peaking == 0.0


def test_peaking_of_a_known_second_order_response():
    # 1 / (s^2 + 2 zeta s + 1) peaks at 1 / (2 zeta sqrt(1 - zeta^2)), 4.85 dB for zeta 0.3.
    frequencies = np.geomspace(1e5, 4e7, 4000)
    s = 1j * frequencies / 2e6
    _, peaking = lm.bandwidth_and_peaking(frequencies, np.abs(1 / (s ** 2 + 0.6 * s + 1)))
    assert peaking == pytest.approx(-20 * np.log10(0.6 * np.sqrt(1 - 0.09)), abs=0.01)


def test_transfer_reader_rejects_garbled_input():
    frequencies = np.geomspace(1e5, 4e7, 10)
    with pytest.raises(ValueError):
        lm.bandwidth_and_peaking(frequencies, np.ones(10))
    with pytest.raises(ValueError):
        lm.bandwidth_and_peaking(frequencies[::-1], np.linspace(1, 0.1, 10))
    with pytest.raises(ValueError):
        lm.bandwidth_and_peaking(frequencies, np.linspace(1, 0.1, 9))


def test_bounded_reader_names_the_side_of_a_point_outside_the_probes():
    frequencies = np.geomspace(2e5, 4e7, 10)
    # a loop that no longer follows the probe: already -6 dB at the lowest probe
    assert lm.bandwidth_and_peaking(frequencies, np.full(10, 0.5), bounded=True) == (2e5, 0.0, -1)
    # a flat transfer: the -3 dB point lies above the highest probe
    top, peaking, side = lm.bandwidth_and_peaking(frequencies, np.full(10, 1.2), bounded=True)
    assert (top, side) == (pytest.approx(4e7), 1)
    assert peaking == pytest.approx(20 * np.log10(1.2))
    # inside the probes it reads as the strict reader does
    gains = 1 / np.sqrt(1 + (frequencies / 3e6) ** 2)
    corner, _, side = lm.bandwidth_and_peaking(frequencies, gains, bounded=True)
    assert side == 0 and corner == pytest.approx(lm.bandwidth_and_peaking(frequencies, gains)[0])


def test_reader_fails_on_a_plateau_under_minus_3_db():
    # a first-order fall to -3.4 dB that then stays flat, as at half a unit with the plain modulator
    frequencies = lm.probe_frequencies(8192)
    gains = np.maximum(1 / np.sqrt(1 + (frequencies / 3e6) ** 2), 10 ** (-3.4 / 20))
    with pytest.raises(ValueError, match="roll off"):
        lm.bandwidth_and_peaking(frequencies, gains)
    assert lm.bandwidth_and_peaking(frequencies, gains, bounded=True) == (frequencies[-1], 0.0, 2)


def test_reader_fails_on_a_gain_that_comes_back():
    # a dip to -12 dB near 8 MHz and back above -10 dB by 20 MHz
    frequencies = lm.probe_frequencies(8192)
    gains_db = -20 * np.log10(np.sqrt(1 + (frequencies / 2e6) ** 2)) + 12 * np.exp(-np.log(frequencies / 25e6) ** 2)
    with pytest.raises(ValueError, match="roll off"):
        lm.bandwidth_and_peaking(frequencies, 10 ** (gains_db / 20))


@pytest.mark.parametrize("slope, rolls_off", [(3.25, False), (3.75, True)])
def test_roll_off_is_judged_at_four_times_the_bandwidth(slope, rolls_off):
    # -3 dB at 2 MHz, then slope dB an octave: -9.5 or -10.5 dB at 8 MHz
    frequencies = np.geomspace(2e5, 4e7, 60)
    gains = 10 ** (np.minimum(0.0, -3.0 - slope * np.log2(frequencies / 2e6)) / 20)
    corner, _, side = lm.bandwidth_and_peaking(frequencies, gains, bounded=True)
    assert side == (0 if rolls_off else 2)
    assert corner == pytest.approx(2e6, rel=0.01) if rolls_off else corner == pytest.approx(4e7)


# WORST OVER PROBE AMPLITUDES
def probe_results(peakings):
    return {name: {"peaking": value, "peaking_fraction": 0.01 * n}
            for n, (name, value) in enumerate(peakings.items())}


@pytest.mark.parametrize("small, step", [(0.6, 2.9), (2.9, 0.6)])
def test_peaking_is_the_worst_probe_in_either_order(small, step):
    results = probe_results({"probe_0p5ps_": small, "probe_step_": step})
    peaking, name, fraction = lm.worst_peaking(results, ["probe_0p5ps_", "probe_step_"])
    assert peaking == 2.9
    assert (name, fraction) == (("probe_step_", 0.01) if step > small else ("probe_0p5ps_", 0.0))


def test_peaking_with_a_probe_missing_or_garbled_fails():
    names = list(lm.probe_amplitudes(lm.LoopParameters()))
    results = probe_results(dict.fromkeys(names[:-1], 0.5))
    with pytest.raises(ValueError):
        lm.worst_peaking(results, names)
    results = probe_results(dict.fromkeys(names, 0.5))
    results["probe_2ps_"]["peaking"] = float("nan")
    with pytest.raises(ValueError):
        lm.worst_peaking(results, names)
    with pytest.raises(ValueError):
        lm.worst_peaking(results, [])


def test_small_probes_get_more_seeds():
    assert lm.probe_seeds((1, 2, 3), 0.25) == tuple(range(1, 13))
    assert lm.probe_seeds((1, 2, 3), 0.5) == (1, 2, 3)
    assert lm.probe_seeds((1, 2, 3), 4.0) == (1, 2, 3)


def test_probe_amplitudes_run_from_a_quarter_ps_to_one_tdc_step():
    amplitudes = lm.probe_amplitudes(lm.LoopParameters())
    assert list(amplitudes.values())[:-1] == [0.25, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0]
    assert amplitudes["probe_0p25ps_"] == 0.25 and amplitudes["probe_1ps_"] == 1.0
    assert amplitudes["probe_step_"] == pytest.approx(47.0 / 7.0)


# BAND SEARCH
def test_search_keeps_the_nearer_code_and_presets_from_its_count():
    p = dataclasses.replace(lm.LoopParameters(), f16_hz=lm.TARGET_HZ + 0.3 * 10.08e6, coarse_lock_code=36)
    coarse, preset, cycles = band_search.search(p, lm.Dco(p), np.random.default_rng(1))
    assert coarse == 36
    assert 16 << 12 > preset >= (16 << 12) - 2 * p.count_units
    assert cycles == 7 * 32 + 5 * 1024 + 2 * 2048


def test_search_preset_is_clamped():
    p = dataclasses.replace(lm.LoopParameters(), f16_hz=lm.TARGET_HZ - 40e6, coarse_lock_code=63)
    _, preset, _ = band_search.search(p, lm.Dco(p), np.random.default_rng(1))
    assert preset == p.preset_high


def test_lock_sequence_at_typical_locks_inside_the_budget():
    result = band_search.lock_sequence(lm.LoopParameters(), seed=1, restart_sign=1.0)
    assert result["searches"] == 1 and not result["slipped"] and not result["loss"]
    assert result["lock_cycles"] * lm.PERIOD < 100e-6
    assert 4 <= result["fine_range"][0] and result["fine_range"][1] <= 28


# FIGURES FROM BLOCKS
def test_blocks_with_garbled_thresholds_are_refused():
    blocks = {"fine_hz_per_unit": 0.694e6, "coarse_step_hz": 10.08e6, "f16_hz": 4e9,
              "thresholds_ps": [1, 2, 3], "restart_error_ps": 500, "phase_noise": None}
    with pytest.raises(ValueError):
        lm.parameters_from_blocks(blocks)
    blocks["thresholds_ps"] = [8, 7, 6, 5, 4, 3, 2, 1]
    with pytest.raises(ValueError):
        lm.parameters_from_blocks(blocks)
    del blocks["f16_hz"]
    with pytest.raises(KeyError):
        lm.parameters_from_blocks(blocks)


def test_probe_is_followed_in_band_and_filtered_out_of_it():
    # The DCO's noise makes the bang-bang loop act near its linear gain. A
    # probe scaled wrong by 2 would read 6 dB, and a sign error would read a
    # gain near -1 at low frequency.
    p = dataclasses.replace(lm.LoopParameters(), white_fm=10 ** -11.5 * 1e12)
    frequencies = lm.probe_frequencies(8192)[[2, 17]]
    gains = lm.transfer(p, 0.25, 0.5, frequencies, seed=1)
    assert abs(abs(gains[0]) - 1.0) < 0.2 and gains[0].real > 0.5
    assert abs(gains[1]) < 0.5


# RUN BOOST AND REVERSE THRESHOLDS
def ramp_codes(parameters, ramp_cycles=2000, settle=500):
    """Largest abs(code) of the locked loop while the DCO ramps by two fine units and back."""
    p, units = lm.at_fraction(parameters, 0.3)
    rate = 2.0 * p.fine_hz_per_unit / ramp_cycles
    k = np.arange(settle + 2 * ramp_cycles + 500) - settle
    drift = rate * np.clip(np.minimum(k, 2 * ramp_cycles - k), 0, None)
    run = lm.simulate(p, k.size, lm.locked_logic(p, units), drift_hz=drift)
    return int(np.max(np.abs(run["code"][settle:]))), run["loss_cycle"]


def test_two_unit_ramp_needs_the_x8_run_boost():
    # The 2000-cycle ramp needs 4.1 LSB a cycle at abs(code) <= 1, so the x2
    # boost lets it reach the slew rule, without a loss.
    p = lm.LoopParameters()
    assert ramp_codes(p) == (5, None)
    assert ramp_codes(p, ramp_cycles=20000) == (1, None)
    assert ramp_codes(dataclasses.replace(p, boost_shift=3)) == (1, None)


def integrator_steps(logic, code, count):
    """The integrator's step at each of count edges of one code, and the P term's at each."""
    steps, proportional = [], []
    for _ in range(count):
        before = logic.integrator
        logic.edge(code)
        steps.append(logic.integrator - before)
        proportional.append(logic.word - before)
    return steps, proportional


def test_run_boost_shifts_the_integrator_step_only():
    p = lm.LoopParameters()
    logic = lm.LoopLogic(p, 16 << 12, track=True, lock=True)
    steps, proportional = integrator_steps(logic, 1, 36)
    assert proportional == [p.kp_track] * 36
    assert steps == [1] * 31 + [2] * 5
    before = logic.integrator
    logic.edge(-1)
    assert logic.integrator - before == -1 and not logic.boost


def reverse_step(first_units, first_code, second_units):
    """Coarse step after a first step from first_units and 70 quiet edges, with the integrator
    then at second_units."""
    p = lm.LoopParameters()
    logic = lm.LoopLogic(p, first_units << 12, track=True, lock=True)
    logic.edge(first_code)
    first = logic.coarse
    for n in range(70):
        logic.edge(1 if n % 2 else -1)
    logic.integrator = (second_units << 12) + 2048
    logic.edge(1)
    return first - 32, logic.coarse - first


@pytest.mark.parametrize("first_units, first_code, second_units, expected", [
    (28, -1, 4, (1, 0)), (28, -1, 3, (1, 0)), (28, -1, 2, (1, -1)), (28, -1, 28, (1, 1)),
    (4, 1, 28, (-1, 0)), (4, 1, 29, (-1, 0)), (4, 1, 30, (-1, 1)), (4, 1, 4, (-1, -1)),
])
def test_reverse_thresholds(first_units, first_code, second_units, expected):
    assert reverse_step(first_units, first_code, second_units) == expected


def test_run_boost_leaves_larger_codes_alone_outside_a_step():
    p = lm.LoopParameters()
    logic = lm.LoopLogic(p, 16 << 12, track=True, lock=True)
    steps, _ = integrator_steps(logic, 3, 40)
    assert steps == [3 * p.ki_track] * 40
