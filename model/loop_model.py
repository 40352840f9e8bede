#!/usr/bin/env python3
import dataclasses
import json
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

sys.path.insert(0, str(Path(__file__).resolve().parent))
import band_search  # noqa: E402
import jitter  # noqa: E402
# The cycle core's names are re-exported for the benches and tests.
from loop_core import (DIVIDE, LFSR_BITS, PERIOD, REFERENCE_HZ, TARGET_HZ, BatchLogic, Dco,  # noqa: E402,F401
                       LoopLogic, LoopParameters, lfsr_next, simulate, simulate_batch, tdc_code)


# PHASE NOISE
def fit_phase_noise(offset_hz, dbc_hz):
    """White-FM and flicker-FM parts (a, b) of L(f) = a/f^2 + b/f^3.

    The fit is least squares on the relative error, with both parts kept
    non-negative.
    """
    offset = np.asarray(offset_hz, dtype=float)
    level = 10.0 ** (np.asarray(dbc_hz, dtype=float) / 10.0)
    if offset.ndim != 1 or offset.shape != level.shape or offset.size < 1:
        raise ValueError("phase noise needs matching one-dimensional offset and level arrays")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(level)) and np.all(offset > 0)):
        raise ValueError("phase noise offsets must be positive and finite")
    basis = np.column_stack([offset ** -2.0, offset ** -3.0]) / level[:, None]
    (white, flicker), _ = nnls(basis, np.ones(offset.size))
    return float(white), float(flicker)


def dco_noise(parameters, cycles, samples, seed):
    """Free-running time error of the DCO (s), samples points a reference cycle.

    The fractional frequency y has the one-sided spectrum
    S_y(f) = 2a/f0^2 + 2b/(f0^2 f), which is 2 L(f) f^2/f0^2. White noise is
    shaped to it in the frequency domain and integrated to time error.
    """
    count = cycles * samples
    step = PERIOD / samples
    rng = np.random.default_rng(seed)
    white = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, step)
    s_y = np.zeros_like(frequency)
    s_y[1:] = 2.0 * (parameters.white_fm + parameters.flicker_fm / frequency[1:]) / TARGET_HZ ** 2
    y = np.fft.irfft(white * np.sqrt(s_y / (2.0 * step)), n=count)
    return np.concatenate([[0.0], np.cumsum(y) * step])


def output_error(run, samples, noise_s=None):
    """DCO time error on the fine grid: piecewise linear between edges plus noise."""
    x = run["x"]
    fraction = np.arange(samples) / samples
    grid = (x[:-1, None] + fraction[None, :] * np.diff(x)[:, None]).ravel()
    grid = np.concatenate([grid, x[-1:]])
    if noise_s is not None:
        grid = grid + noise_s[:grid.size]
    time = np.arange(grid.size) * PERIOD / samples
    return time, grid


# OPERATING POINT
def at_fraction(parameters, fraction):
    """Parameters with the lock point moved to a given fraction of a fine unit.

    The lock point keeps its whole units and the DCO is shifted by less than
    one unit.
    """
    p = parameters
    units = 16 + (TARGET_HZ - p.f16_hz) / p.fine_hz_per_unit
    units = min(max(units, 6.0), 26.0)
    whole = np.floor(units)
    f16 = TARGET_HZ - (whole + fraction - 16) * p.fine_hz_per_unit
    return dataclasses.replace(p, f16_hz=float(f16)), whole + fraction


def dither_start(seed):
    """Rounding LFSR state at the start of a run with DCO noise seed seed, or None for the logic's own.

    Each noise seed gets its own dither as well, so that the seeds average
    the dither's noise too.
    """
    if seed is None:
        return None
    return 1 + (int(seed) * 2654435761) % ((1 << LFSR_BITS) - 1)


def locked_logic(parameters, units, seed=None):
    return LoopLogic(parameters, int(round(units * (1 << parameters.frac_bits))), track=True, lock=True,
                     dither_seed=dither_start(seed))


def locked_batch(parameters, fractions, seeds):
    """BatchLogic locked at each run's fraction with its seed's dither, and each run's f16_hz."""
    points = [at_fraction(parameters, fraction) for fraction in fractions]
    integrators = [int(round(units * (1 << parameters.frac_bits))) for _, units in points]
    dither = [parameters.dither_seed if dither_start(seed) is None else dither_start(seed) for seed in seeds]
    logic = BatchLogic(parameters, integrators, track=True, lock=True, dither_seed=dither)
    return logic, np.array([shifted.f16_hz for shifted, _ in points])


def trajectory(parameters, cycles, integrator, error_ps=0.0, offset_hz=0.0, step_hz=0.0, step_cycle=None,
               track=True, coarse=None, captured=()):
    """Model trajectory from a given start: phase error (ps) and code per cycle.

    integrator is in LSB (6.12 fine units), offset_hz is added to the DCO's
    frequency throughout, and step_hz from step_cycle on. captured holds the
    codes already on their way to the logic at the start (see simulate).
    """
    logic = LoopLogic(parameters, int(integrator), coarse=coarse, track=track, lock=track)
    run = simulate(parameters, cycles, logic, error_s=error_ps * 1e-12, offset_hz=offset_hz,
                   step_hz=step_hz, step_cycle=step_cycle, captured=captured)
    return {"error_ps": run["x"][:-1] * 1e12, "code": run["code"], "count": run["count"],
            "integrator": run["integrator"]}


# JITTER
def jitter_run(parameters, fraction, seed, cycles=1 << 16, warm=2048, samples=8, quiet=False):
    """Integrated jitter (s) of the locked loop with the dither of seed, with its DCO noise or, when
    quiet (or seed None), without."""
    p, units = at_fraction(parameters, fraction)
    total = warm + cycles
    noise = None if seed is None or quiet else dco_noise(p, total, samples, seed)
    run = simulate(p, total, locked_logic(p, units, seed), noise_s=noise, samples=samples)
    return run_jitter(run["x"], samples, noise, warm, cycles)


def run_jitter(x, samples, noise, warm, cycles):
    time, error = output_error({"x": x}, samples, noise)
    start = warm * samples
    return jitter.integrated_jitter(time[start:start + cycles * samples],
                                    error[start:start + cycles * samples])


def jitter_grid(parameters, fractions, seeds, cycles=1 << 16, warm=2048, samples=8):
    """jitter_run() at every fraction and seed, quiet and noisy, as one batch, bit for bit.

    Returns the jitter indexed by fraction, seed and quiet (0) or noisy (1).
    """
    total = warm + cycles
    noise = np.array([np.zeros(total * samples + 1)] + [dco_noise(parameters, total, samples, seed)
                                                         for seed in seeds])
    runs = [(i, j, noisy) for i in range(len(fractions)) for j in range(len(seeds)) for noisy in (0, 1)]
    logic, f16 = locked_batch(parameters, [fractions[i] for i, _, _ in runs], [seeds[j] for _, j, _ in runs])
    run = simulate_batch(parameters, total, logic, f16, noise=noise,
                         noise_index=[(j + 1) * noisy for _, j, noisy in runs], samples=samples)
    values = np.empty((len(fractions), len(seeds), 2))
    for row, (i, j, noisy) in enumerate(runs):
        values[i, j, noisy] = run_jitter(run["x"][row], samples, noise[j + 1] if noisy else None, warm, cycles)
    return values


# JITTER TRANSFER
def probe_frequencies(cycles, low=0.2e6, high=40e6, points=18):
    """Probe frequencies with a whole number of periods in the record."""
    wanted = np.geomspace(low, high, points)
    periods = np.unique(np.round(wanted * cycles * PERIOD).astype(int))
    return periods / (cycles * PERIOD)


def transfer(parameters, fraction, amplitude_ps, frequencies, seed=None, cycles=8192, warm=1024):
    """Complex jitter transfer at each probe frequency, from a sinusoidal reference phase.

    The output is the DCO's whole phase at the reference edges, noise
    included, because the loop removes the noise in band and the estimate's
    variance is then lowest.
    """
    p, units = at_fraction(parameters, fraction)
    total = warm + cycles
    noise = None if seed is None else dco_noise(p, total, 1, seed)
    gains = []
    for f in frequencies:
        probe = probe_wave(amplitude_ps, f, total)
        run = simulate(p, total, locked_logic(p, units, seed), reference_s=probe, noise_s=noise)
        output = run["x"][:-1] if noise is None else run["x"][:-1] + noise[:total]
        gains.append(tone_gain(output, probe, f, warm))
    return np.array(gains)


def probe_wave(amplitude_ps, frequency, total):
    return amplitude_ps * 1e-12 * np.sin(2 * np.pi * frequency * np.arange(total) * PERIOD)


def tone_gain(output, probe, frequency, warm):
    tone = np.exp(-2j * np.pi * frequency * np.arange(warm, output.size) * PERIOD)
    return np.sum((output[warm:] - np.mean(output[warm:])) * tone) / np.sum(probe[warm:] * tone)


def transfer_grid(parameters, fractions, amplitude_ps, frequencies, seeds, cycles=8192, warm=1024, chunk=1536):
    """transfer() at every fraction and seed, bit for bit, as batches of at most chunk runs.

    Returns the complex gains indexed by fraction, seed and frequency.
    """
    total = warm + cycles
    waves = np.array([probe_wave(amplitude_ps, f, total) for f in frequencies])
    noise = np.array([np.zeros(total + 1) if seed is None else dco_noise(parameters, total, 1, seed)
                      for seed in seeds])
    runs = [(i, j, m) for i in range(len(fractions)) for j in range(len(seeds)) for m in range(len(frequencies))]
    gains = np.empty((len(fractions), len(seeds), len(frequencies)), dtype=complex)
    for first in range(0, len(runs), chunk):
        batch = runs[first:first + chunk]
        logic, f16 = locked_batch(parameters, [fractions[i] for i, _, _ in batch], [seeds[j] for _, j, _ in batch])
        run = simulate_batch(parameters, total, logic, f16, waves=waves, wave_index=[m for _, _, m in batch],
                             noise=noise, noise_index=[j for _, j, _ in batch])
        for row, (i, j, m) in enumerate(batch):
            output = run["x"][row, :-1] if seeds[j] is None else run["x"][row, :-1] + noise[j, :total]
            gains[i, j, m] = tone_gain(output, waves[m], frequencies[m], warm)
    return gains


# A transfer must be below ROLL_OFF_DB at ROLL_OFF_FACTOR times its -3 dB point
# and at every probe above, so that a plateau just under -3 dB, or a gain that
# comes back up, is not read as a bandwidth. A first-order loop reads -12.3 dB.
ROLL_OFF_FACTOR = 4.0
ROLL_OFF_DB = -10.0


def bandwidth_and_peaking(frequencies, gains, bounded=False):
    """-3 dB frequency (Hz) and peaking (dB) of a jitter transfer.

    A -3 dB point outside the probed frequencies raises, and so does a
    transfer that does not roll off, unless bounded asks for a bound in place
    of the bandwidth and a third value that says what it is: 0 a bandwidth, -1
    the lowest probe (already below -3 dB there), +1 the highest probe (never
    below -3 dB) and +2 the highest probe for a transfer that does not roll off.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = 20 * np.log10(np.asarray(gains, dtype=float))
    if frequencies.size < 3 or frequencies.shape != gains_db.shape or not np.all(np.isfinite(gains_db)):
        raise ValueError("transfer needs matching finite gains at three or more frequencies")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("probe frequencies must increase")
    peaking = float(max(0.0, gains_db.max()))
    below = np.nonzero(gains_db < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        if not bounded:
            raise ValueError("the -3 dB point lies outside the probed frequencies")
        if below.size == 0:
            return float(frequencies[-1]), peaking, 1
        return float(frequencies[0]), peaking, -1
    i = below[0]
    f0, f1 = np.log(frequencies[i - 1]), np.log(frequencies[i])
    g0, g1 = gains_db[i - 1], gains_db[i]
    corner = np.exp(f0 + (-3.0 - g0) * (f1 - f0) / (g1 - g0))

    # ROLL-OFF
    far = ROLL_OFF_FACTOR * corner
    if far > frequencies[-1]:
        highest = np.inf
    else:
        at_far = np.interp(np.log(far), np.log(frequencies), gains_db)
        highest = max(at_far, gains_db[frequencies > far].max(initial=-np.inf))
    if not highest < ROLL_OFF_DB:
        if not bounded:
            raise ValueError(f"the transfer does not roll off: {highest:.1f} dB at or above "
                             f"{ROLL_OFF_FACTOR:g} times its -3 dB point of {corner / 1e6:.3g} MHz")
        return float(frequencies[-1]), peaking, 2
    if bounded:
        return float(corner), peaking, 0
    return float(corner), peaking


# TRACKING
def follows_step(parameters, fraction, step_hz, cycles=3000, step_cycle=256):
    """True if track follows a DCO frequency step with no slip, no loss and a resettled code."""
    p, units = at_fraction(parameters, fraction)
    run = simulate(p, cycles, locked_logic(p, units), step_hz=step_hz, step_cycle=step_cycle)
    slipped = np.any(np.abs(run["x"]) > 0.5 * PERIOD)
    settled = np.all(np.abs(run["code"][-p.lock_cycles:]) <= 1)
    return (not slipped) and run["loss_cycle"] is None and settled


def max_track_step(parameters, fractions=(0.0, 0.25, 0.5, 0.75), high_hz=40e6, iterations=12):
    """Largest step (Hz) of either sign that track follows at every fraction, by bisection."""
    def follows(step):
        return all(follows_step(parameters, f, sign * step) for f in fractions for sign in (1, -1))

    low = 0.0
    if follows(high_hz):
        return high_hz
    for _ in range(iterations):
        middle = 0.5 * (low + high_hz)
        if follows(middle):
            low = middle
        else:
            high_hz = middle
    return low


# LINEAR BUDGET
def linear_budget(parameters, bandwidth_hz, f_low=10e3, f_high=100e6):
    """Rms jitter (s) by source from linear estimates, as a cross-check.

    The modulator leaves a time error of T K/f0 times its phase residue: a
    uniform residue (variance 1/12) without the dither, and with it a random
    rounding whose variance u(1 - u) averages 1/6 over the fraction u. The
    bang-bang limit cycle is taken as a square wave of one proportional step
    of phase. The DCO's noise is high-passed at the loop's bandwidth.
    """
    p = parameters
    modulator = PERIOD * p.fine_hz_per_unit / TARGET_HZ / np.sqrt(6.0 if p.dither else 12.0)
    limit_cycle = PERIOD * p.kp_track / (1 << p.frac_bits) * p.fine_hz_per_unit / TARGET_HZ
    f = np.geomspace(f_low, f_high, 2000)
    s_x = 2.0 * (p.white_fm / f ** 2 + p.flicker_fm / f ** 3) / (2 * np.pi * TARGET_HZ) ** 2
    high_pass = f ** 2 / (f ** 2 + bandwidth_hz ** 2)
    dco = np.sqrt(np.trapezoid(s_x * high_pass, f))
    total = np.sqrt(modulator ** 2 + limit_cycle ** 2 + dco ** 2)
    return {"modulator": modulator, "limit_cycle": limit_cycle, "dco": dco, "total": total}


# FIGURES
# The deterministic jitter peaks within a few hundredths of a unit of a whole
# fine code, so the jitter runs add fractions there. The probes run on a grid
# of fractions (probe_grid), and the track steps on four.
FRACTIONS = (0.0, 0.25, 0.5, 0.75)
JITTER_FRACTIONS = (0.0, 0.005, 0.02, 0.25, 0.5, 0.75, 0.98, 0.995)


def probe_grid(parameters, steps=100):
    """Fractions of the lock point's fine code for the probes: steps of 1/steps, and a half and a
    whole track Kp either side of a whole code."""
    kp = parameters.kp_track / (1 << parameters.frac_bits)
    near = (0.5 * kp, kp, 1.0 - kp, 1.0 - 0.5 * kp)
    return tuple(sorted({round(step / steps, 6) for step in range(steps)} | {round(f, 6) for f in near}))


def parameters_from_blocks(blocks, base=None):
    """Loop parameters with the block figures of one corner."""
    p = base or LoopParameters()
    changes = {
        "fine_hz_per_unit": float(blocks["fine_hz_per_unit"]),
        "coarse_step_hz": float(blocks["coarse_step_hz"]),
        "f16_hz": float(blocks["f16_hz"]),
        "thresholds_ps": tuple(float(t) for t in blocks["thresholds_ps"]),
        "divider_delay_s": float(blocks.get("divider_delay_s", 0.0)),
        "restart_error_ps": float(blocks["restart_error_ps"]),
    }
    if len(changes["thresholds_ps"]) != 8 or any(np.diff(changes["thresholds_ps"]) <= 0):
        raise ValueError("thresholds_ps needs eight increasing thresholds")
    if blocks.get("coarse_lock_code") is not None:
        changes["coarse_lock_code"] = int(blocks["coarse_lock_code"])
    if blocks.get("fine_weights_hz") is not None:
        changes["fine_weights_hz"] = tuple(float(w) for w in blocks["fine_weights_hz"])
    noise = blocks.get("phase_noise")
    if noise is None:
        noise = DEFAULT_PHASE_NOISE
    changes["white_fm"], changes["flicker_fm"] = fit_phase_noise(noise["offset_hz"], noise["dbc_hz"])
    for name, value in changes.items():
        if isinstance(value, float) and not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return dataclasses.replace(p, **changes)


# Used when the blocks carry no phase-noise curve: the DCO's share of the
# jitter budget, -115 dBc/Hz at 1 MHz, all white FM.
DEFAULT_PHASE_NOISE = {"offset_hz": [1e6], "dbc_hz": [-115.0]}


def tdc_step_ps(parameters):
    return (parameters.thresholds_ps[-1] - parameters.thresholds_ps[0]) / 7.0


# PROBE AMPLITUDES
# The peaking row is the worst over these reference tones and one TDC step.
# The bandwidth row stays at 0.5 ps.
PROBE_AMPLITUDES_PS = (0.25, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0)
BANDWIDTH_AMPLITUDE_PS = 0.5


def probe_name(amplitude_ps):
    """Figure prefix of a probe amplitude, for example probe_0p25ps_."""
    return "probe_" + f"{amplitude_ps:g}".replace(".", "p") + "ps_"


def probe_amplitudes(parameters):
    """Every peaking probe by its figure prefix: the fixed amplitudes, then one TDC step."""
    amplitudes = {probe_name(a): a for a in PROBE_AMPLITUDES_PS}
    amplitudes["probe_step_"] = tdc_step_ps(parameters)
    return amplitudes


def probe_seeds(seeds, amplitude_ps):
    """Noise seeds of a probe: seeds, and below 0.5 ps further seeds, (0.5/A)^2 times as many in all.

    The estimate's noise goes as one over the probe, so the extra seeds hold a
    small probe's noise at the level of the 0.5 ps probe's.
    """
    factor = max(1, int(round((BANDWIDTH_AMPLITUDE_PS / amplitude_ps) ** 2)))
    return tuple(seeds) + tuple(max(seeds) + 1 + k for k in range((factor - 1) * len(seeds)))


def worst_peaking(results, names):
    """Largest peaking over the probes named, as (peaking dB, name, fraction).

    results maps each probe's prefix to its transfer_figures(). A probe that
    is missing, or whose peaking is not a finite number, raises, so that the
    row is never judged on part of the sweep.
    """
    missing = [name for name in names if name not in results]
    if missing or not names:
        raise ValueError(f"peaking needs every probe amplitude, missing {missing or 'all'}")
    worst = None
    for name in names:
        peaking = float(results[name]["peaking"])
        if not np.isfinite(peaking):
            raise ValueError(f"probe {name} gave no finite peaking")
        if worst is None or peaking > worst[0]:
            worst = (peaking, name, results[name]["peaking_fraction"])
    return worst


def probe_figures(parameters, amplitude_ps, seeds, frequencies, fractions=FRACTIONS, pool=None):
    """transfer_figures() of one probe amplitude over the fractions."""
    jobs = submit_transfers(pool or SerialPool(), parameters, amplitude_ps, seeds, frequencies, fractions)
    return transfer_figures(frequencies, fractions, collect_transfers(jobs))


# Fractions a transfer job, so that four workers share a probe's grid evenly.
PROBE_JOB_FRACTIONS = 26


def submit_transfers(pool, parameters, amplitude_ps, seeds, frequencies, fractions):
    return [pool.submit(transfer_grid, parameters, fractions[first:first + PROBE_JOB_FRACTIONS], amplitude_ps,
                        frequencies, tuple(seeds))
            for first in range(0, len(fractions), PROBE_JOB_FRACTIONS)]


def collect_transfers(jobs):
    return np.concatenate([job.result() for job in jobs], axis=0)


def transfer_figures(frequencies, fractions, gains):
    """Bandwidth and peaking over the fractions, from complex gains indexed by fraction, seed and
    frequency (averaged over the seeds before the magnitude is taken).

    The bandwidth is the fraction's value farthest outside, or nearest a limit
    of, 1 to 5 MHz. A fraction whose -3 dB point lies outside the probes, or
    whose transfer does not roll off, counts with a probe frequency beyond the
    true bandwidth, so that a broken loop still gives a figure that fails.
    """
    bandwidths, peakings, sides = [], [], []
    for row in gains:
        bandwidth, peaking, side = bandwidth_and_peaking(frequencies, np.abs(np.mean(row, axis=0)), bounded=True)
        bandwidths.append(bandwidth)
        peakings.append(peaking)
        sides.append(side)
    bandwidths, sides = np.array(bandwidths), np.array(sides)
    worst = int(np.argmax(np.abs(np.log(bandwidths / np.sqrt(1e6 * 5e6)))))
    peak = int(np.argmax(peakings))
    return {"bandwidth": bandwidths[worst], "bandwidth_fraction": fractions[worst],
            "peaking": peakings[peak], "peaking_fraction": fractions[peak],
            "low": bandwidths.min(), "high": bandwidths.max(),
            "outside": int(np.sum((sides == 1) | (sides == -1))), "flat": int(np.sum(sides == 2))}


# WORKER PROCESSES
# Every run below is seeded and independent of the others, so a worker gives
# the same bits as the serial path, and the results are reduced in the serial
# order. Workers are forked, so they inherit the caller's sys.path and modules.
MAX_WORKERS = 4


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


class SerialPool:
    def submit(self, function, *args, **kwargs):
        return Done(function(*args, **kwargs))

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


def model_pool(workers):
    if not 1 <= workers <= MAX_WORKERS:
        raise ValueError(f"workers must lie between 1 and {MAX_WORKERS}")
    if workers == 1:
        return SerialPool()
    return ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork"))


def run(blocks, seeds=(1, 2, 3), parameters=None, fractions=None, jitter_fractions=JITTER_FRACTIONS,
        workers=MAX_WORKERS):
    """Every figure of the model at one corner, from the block figures, over workers processes
    (1 runs everything in this one)."""
    p = parameters_from_blocks(blocks, parameters)
    figures = {}
    frequencies = probe_frequencies(8192)
    amplitudes = probe_amplitudes(p)
    grid = probe_grid(p) if fractions is None else tuple(fractions)

    # Longest runs first, so that the short ones fill the workers at the end.
    with model_pool(workers) as pool:
        probes = {name: submit_transfers(pool, p, amplitude, probe_seeds(seeds, amplitude), frequencies, grid)
                  for name, amplitude in amplitudes.items()}
        jitter_job = pool.submit(jitter_grid, p, jitter_fractions, tuple(seeds))
        sweep_job = pool.submit(band_search.lock_sweep, p)
        track = pool.submit(max_track_step, p, FRACTIONS)

        # JITTER
        # Each seed runs with its own dither, once with its DCO noise and once
        # without. The deterministic part is the run without noise, which holds
        # the rounding and the limit cycle. The random part is the quadrature
        # difference of the two, because the bang-bang loop mixes them. DCO noise
        # can break up a limit cycle and leave a noisy run below the quiet one,
        # so the total is the worst of every run, noisy or not.
        values = jitter_job.result()
        quiet, noisy = values[..., 0], values[..., 1]
        total = np.maximum(noisy, quiet)
        figures["jitter_ps"] = total.max() * 1e12
        figures["jitter_random_ps"] = np.sqrt(np.maximum(noisy ** 2 - quiet ** 2, 0.0)).max() * 1e12
        figures["jitter_deterministic_ps"] = quiet.max() * 1e12
        figures["jitter_worst_fraction"] = jitter_fractions[int(np.argmax(total)) // len(seeds)]

        # JITTER TRANSFER
        # Every amplitude runs on the whole grid. The bandwidth row takes the
        # 0.5 ps probe and the peaking row the worst probe, each printed with
        # the fraction that gave it.
        results = {name: transfer_figures(frequencies, grid, collect_transfers(jobs))
                   for name, jobs in probes.items()}
        row = results[probe_name(BANDWIDTH_AMPLITUDE_PS)]
        figures["bandwidth_mhz"] = row["bandwidth"] / 1e6
        figures["bandwidth_fraction"] = row["bandwidth_fraction"]
        figures["bandwidth_low_mhz"] = row["low"] / 1e6
        figures["bandwidth_high_mhz"] = row["high"] / 1e6
        figures["bandwidth_outside_probes"] = row["outside"]
        figures["bandwidth_flat_fractions"] = row["flat"]
        peaking, worst, fraction = worst_peaking(results, list(amplitudes))
        figures["peaking_db"] = peaking
        figures["peaking_amplitude_ps"] = amplitudes[worst]
        figures["peaking_fraction"] = fraction
        figures["probe_step_ps"] = amplitudes["probe_step_"]
        for name, result in results.items():
            figures[f"{name}bandwidth_mhz"] = result["bandwidth"] / 1e6
            figures[f"{name}bandwidth_fraction"] = result["bandwidth_fraction"]
            figures[f"{name}peaking_db"] = result["peaking"]
            figures[f"{name}peaking_fraction"] = result["peaking_fraction"]
            figures[f"{name}outside_probes"] = result["outside"]
            figures[f"{name}flat_fractions"] = result["flat"]
        figures["probe_fractions"] = len(grid)

        # TRACKING AND LOCK
        figures["max_track_step_mhz"] = track.result() / 1e6
        sweep = sweep_job.result()

    locked = [r["lock_cycles"] for r in sweep if r["lock_cycles"] is not None]
    figures["lock_us"] = (max(locked) if len(locked) == len(sweep) else float("nan")) * PERIOD * 1e6
    figures["lock_failures"] = sum(
        r["lock_cycles"] is None or r["slipped"] or r["loss"] or r["searches"] > 1
        or not (4 <= r["fine_range"][0] and r["fine_range"][1] <= 28) for r in sweep)

    # LINEAR BUDGET
    budget = linear_budget(p, figures["bandwidth_low_mhz"] * 1e6)
    for name, value in budget.items():
        figures[f"budget_{name}_ps"] = value * 1e12
    return figures


def main(argv):
    import argparse

    parser = argparse.ArgumentParser(description="Loop model figures at one corner.")
    parser.add_argument("blocks", help="JSON file of block figures")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override an integer loop parameter, for example kp_track=192")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS,
                        help=f"model processes at once, 1 to {MAX_WORKERS} (1 runs serially)")
    options = parser.parse_args(argv[1:])

    base = LoopParameters()
    for item in options.set:
        name, _, value = item.partition("=")
        if name not in {field.name for field in dataclasses.fields(LoopParameters)}:
            parser.error(f"no loop parameter {name}")
        base = dataclasses.replace(base, **{name: int(value)})
        print(f"# {name} = {int(value)}")

    blocks = json.loads(Path(options.blocks).read_text())
    for name, value in run(blocks, parameters=base, workers=options.workers).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
