#!/usr/bin/env python3
import dataclasses
import json
import multiprocessing
import sys
from collections import deque
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jitter  # noqa: E402

REFERENCE_HZ = 125e6
DIVIDE = 32
TARGET_HZ = REFERENCE_HZ * DIVIDE
PERIOD = 1.0 / REFERENCE_HZ


@dataclasses.dataclass
class LoopParameters:
    # LOGIC, AS IN rtl/
    frac_bits: int = 12
    fine_max: int = 32
    kp_acquire: int = 1152       # LSB of 2^-12 unit a code unit
    ki_acquire: int = 16
    kp_track: int = 192
    ki_track: int = 1
    slew_code: int = 5
    handover_units: int = 59392  # 14.5 units
    handover_hold: int = 16
    handover_low: int = 4
    handover_high: int = 28
    acquire_cycles: int = 32
    lock_cycles: int = 64
    one_sided_run: int = 16      # codes of one sign that restart the count to track
    saturated_run: int = 256     # consecutive saturated codes for a loss
    slip_window: int = 256       # div_clk count window in track
    slip_tolerance: int = 1
    rearm_cycles: int = 64       # quiet codes after a handover before the next
    rearm_code: int = 1
    reverse_low: int = 2         # integer part that steps down right after a step up
    reverse_high: int = 30       # and up right after a step down
    boost_shift: int = 3         # integrator step x8 after a long one-sided run in track
    boost_run: int = 32          # codes of one sign that start the boost
    boost_code: int = 1          # largest abs(code) boosted, except while a step settles

    # SEQUENCER AND BAND SEARCH
    bias_wait: int = 256
    search_windows: tuple = (1024, 1024, 1024, 1024, 1024, 2048)
    search_wait: int = 32
    neighbour_window: int = 2048
    count_units: int = 11469     # 2.8 units a count of a 2048 window
    preset_low: int = 4 << 12
    preset_high: int = 28 << 12
    acquire_timeout: int = 4000
    searches: int = 3
    start_cycles: int = 4        # synchroniser, reset state, search start
    restart_cycles: int = 8      # search finish, done, divider restart

    # BLOCKS
    fine_hz_per_unit: float = 0.694e6
    fine_weights_hz: tuple = None  # 32 unit weights, unit 0 first
    coarse_step_hz: float = 10.08e6
    coarse_lock_code: int = 32
    f16_hz: float = TARGET_HZ
    thresholds_ps: tuple = (-20.3, -14.3, -7.3, 0.16, 7.2, 13.2, 19.7, 26.7)
    divider_delay_s: float = 0.0
    restart_error_ps: float = 500.0
    white_fm: float = 0.0        # L(f) = white_fm / f^2 + flicker_fm / f^3
    flicker_fm: float = 0.0

    @property
    def ceiling(self):
        return self.fine_max << self.frac_bits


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


# DCO
class Dco:
    def __init__(self, parameters):
        self.p = parameters
        if parameters.fine_weights_hz is None:
            self.fine_hz = parameters.fine_hz_per_unit * (np.arange(parameters.fine_max + 1) - 16)
        else:
            weights = np.asarray(parameters.fine_weights_hz, dtype=float)
            if weights.shape != (parameters.fine_max,):
                raise ValueError("fine_weights_hz needs one weight a fine unit")
            total = np.concatenate([[0.0], np.cumsum(weights)])
            self.fine_hz = total - total[16]

    def frequency(self, coarse, count):
        p = self.p
        return p.f16_hz + (coarse - p.coarse_lock_code) * p.coarse_step_hz + self.fine_hz[count]


# TDC
def tdc_code(error_s, thresholds_ps):
    """Odd code 2n-7 of the phase error (div_clk late is positive).

    The error is wrapped into one reference period first, because the TDC
    compares each reference edge with the nearest div_clk edge.
    """
    wrapped = (error_s + 0.5 * PERIOD) % PERIOD - 0.5 * PERIOD
    error_ps = wrapped * 1e12
    ones = 0
    for threshold in thresholds_ps:
        if error_ps > threshold:
            ones += 1
    return 2 * ones - 7


# LOGIC
class LoopLogic:
    """Filter, modulator, handover and lock detection, bit for bit as rtl/."""

    def __init__(self, parameters, integrator, coarse=None, track=False, lock=False):
        p = parameters
        self.p = p
        self.mask = (1 << p.frac_bits) - 1
        self.coarse = p.coarse_lock_code if coarse is None else coarse
        self.handovers = 0
        self.load(integrator)
        self.track = track
        self.lock = lock

    def load(self, preset, code=0):
        """Loop held: integrator at the preset, modulator and lock detection cleared.

        The acquire flag still shows the gains that the registers before this
        edge select, as the RTL's flag does.
        """
        p = self.p
        self.acquire = not getattr(self, "track", False) or getattr(self, "hold", 0) > 0 or abs(code) >= p.slew_code
        self.integrator = self.clamp(preset)
        self.word = self.integrator
        self.accumulator = 0
        self.track = self.lock = self.loss = False
        self.quiet = 0
        self.hold = 0
        self.blocked = False
        self.rearm = 0
        self.last_step = 0
        self.boost = False
        self.saturated = 0
        self.streak = 0
        self.positive = False
        self.slip_timer = 0
        self.slip_start = None
        return self.count()

    def clamp(self, value):
        return min(max(value, 0), self.p.ceiling)

    def count(self):
        """Fine count while the loop is held (integer part, accumulator clear)."""
        return self.integrator >> self.p.frac_bits

    def gains(self, code, boosted=False):
        """Kp and the integrator step's gain; a one-sided run in track shifts the latter."""
        p = self.p
        self.acquire = not self.track or self.hold > 0 or abs(code) >= p.slew_code
        kp, ki = (p.kp_acquire, p.ki_acquire) if self.acquire else (p.kp_track, p.ki_track)
        self.boost = self.track and boosted and (abs(code) <= p.boost_code or self.blocked)
        if self.boost:
            ki <<= p.boost_shift
        return kp, ki

    def edge(self, code, div_count=None):
        """One rising edge on the code captured at the falling edge before it.

        div_count is the synchronised div_clk count at this edge, or None
        where div_clk is known to run without a slip. Returns the fine count
        that the fine register takes at this edge.
        """
        p = self.p

        # HANDOVER DECISION
        # Taken from the registers before this edge. The shift enters the base
        # of both the word and the integrator at the same edge as the coarse step.
        # A step back against the last one needs the integrator past the reverse
        # threshold, because a carry that misses the shift lands near the first.
        units = self.integrator >> p.frac_bits
        armed = self.track and not self.blocked
        low = p.reverse_low if self.last_step > 0 else p.handover_low
        high = p.reverse_high if self.last_step < 0 else p.handover_high
        shift = coarse_step = 0
        if armed and units <= low and self.coarse != 0:
            shift, coarse_step = p.handover_units, -1
        elif armed and units >= high and self.coarse != 63:
            shift, coarse_step = -p.handover_units, 1

        # ONE-SIDED RUN
        # A long run of codes of one sign means the frequency has not settled.
        positive = code > 0
        run = self.streak + 1 if positive == self.positive else 1
        one_sided = run >= p.one_sided_run
        boosted = run >= p.boost_run
        self.streak = min(run, max(p.one_sided_run, p.boost_run))
        self.positive = positive

        # P+I AND MODULATOR
        kp, ki = self.gains(code, boosted)
        base = self.integrator + shift
        self.word = self.clamp(base + kp * code)
        self.integrator = self.clamp(base + ki * code)
        total = self.accumulator + (self.word & self.mask)
        carry = total >> p.frac_bits
        self.accumulator = total & self.mask
        count = (self.word >> p.frac_bits) + carry

        # COARSE STEP, GAIN HOLD AND RE-ARM
        if coarse_step:
            self.coarse += coarse_step
            self.hold = p.handover_hold
            self.handovers += 1
            self.blocked = True
            self.rearm = 0
            self.last_step = coarse_step
        else:
            if self.hold > 0:
                self.hold -= 1
            if self.blocked:
                if abs(code) > p.rearm_code:
                    self.rearm = 0
                elif self.rearm == p.rearm_cycles - 1:
                    self.rearm = 0
                    self.blocked = False
                else:
                    self.rearm += 1

        # LOSS OF LOCK
        # A saturated run or a slip of div_clk's count, both armed in track.
        saturated = code == -7 or code == 9
        self.saturated = min(self.saturated + 1, p.saturated_run) if saturated else 0
        slipped = False
        if div_count is not None:
            if not self.track or self.slip_start is None:
                self.slip_timer, self.slip_start = 0, div_count
            elif self.slip_timer == p.slip_window - 1:
                slipped = abs(div_count - self.slip_start - p.slip_window) > p.slip_tolerance
                self.slip_timer, self.slip_start = 0, div_count
            else:
                self.slip_timer += 1
        loss_event = self.track and (slipped or self.saturated == p.saturated_run)

        # LOCK DETECTION
        # A loss clears lock and holds the quiet count until the loop is reloaded.
        if self.loss or loss_event:
            self.quiet = 0
            self.lock = False
            self.loss = True
        elif not -1 <= code <= 1 or (one_sided and not self.track):
            self.quiet = 0
        elif not self.track:
            if self.quiet == p.acquire_cycles - 1:
                self.quiet = 0
                self.track = True
            else:
                self.quiet += 1
        elif not self.lock:
            if self.quiet == p.lock_cycles - 1:
                self.lock = True
            else:
                self.quiet += 1
        return count


# LOOP
def simulate(parameters, cycles, logic, error_s=0.0, offset_hz=0.0, step_hz=0.0, step_cycle=None,
             reference_s=None, noise_s=None, samples=1, stop=None, drift_hz=None):
    """Runs the closed loop for a number of reference cycles.

    x[k] is div_clk's delay on reference edge k (s). The fine count taken at
    edge k sets the DCO over [k, k+1], and it comes from the code of edge k-1,
    so the loop has one reference cycle of latency. noise_s is the DCO's
    free-running time error on a grid of samples points a cycle, and drift_hz
    a frequency offset a cycle added to the DCO.
    """
    p = parameters
    dco = Dco(p)
    thresholds = p.thresholds_ps
    x = np.empty(cycles + 1)
    frequency = np.empty(cycles)
    codes = np.empty(cycles, dtype=int)
    counts = np.empty(cycles, dtype=int)
    integrators = np.empty(cycles, dtype=int)
    coarse = np.empty(cycles, dtype=int)
    lock_cycle = track_cycle = loss_cycle = None

    x[0] = error_s
    count = logic.count()
    code = None
    # div_clk's count reaches the logic through two flops
    lead = int(np.ceil(-error_s / PERIOD))
    div_counts = deque([lead - 2, lead - 1], maxlen=2)
    for k in range(cycles):
        if code is not None:
            count = logic.edge(code, div_counts[0])
        div_counts.append(k + int(np.ceil(-x[k] / PERIOD)))
        if track_cycle is None and logic.track:
            track_cycle = k
        if lock_cycle is None and logic.lock:
            lock_cycle = k
        if loss_cycle is None and logic.loss:
            loss_cycle = k

        seen = x[k]
        if noise_s is not None:
            seen += noise_s[k * samples]
        if reference_s is not None:
            seen -= reference_s[k]
        code = tdc_code(seen, thresholds)

        f = dco.frequency(logic.coarse, count) + offset_hz
        if step_cycle is not None and k >= step_cycle:
            f += step_hz
        if drift_hz is not None:
            f += drift_hz[k]
        frequency[k] = f
        x[k + 1] = x[k] + PERIOD * (1.0 - f / TARGET_HZ)
        codes[k] = code
        counts[k] = count
        integrators[k] = logic.integrator
        coarse[k] = logic.coarse
        if stop is not None and stop(logic, k):
            cycles = k + 1
            break

    return {"x": x[:cycles + 1], "code": codes[:cycles], "count": counts[:cycles],
            "integrator": integrators[:cycles], "coarse": coarse[:cycles],
            "frequency": frequency[:cycles], "track_cycle": track_cycle,
            "lock_cycle": lock_cycle, "loss_cycle": loss_cycle}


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


def locked_logic(parameters, units):
    return LoopLogic(parameters, int(round(units * (1 << parameters.frac_bits))), track=True, lock=True)


def trajectory(parameters, cycles, integrator, error_ps=0.0, offset_hz=0.0, step_hz=0.0, step_cycle=None,
               track=True, coarse=None):
    """Model trajectory from a given start: phase error (ps) and code per cycle.

    integrator is in LSB (6.12 fine units), offset_hz is added to the DCO's
    frequency throughout, and step_hz from step_cycle on.
    """
    logic = LoopLogic(parameters, int(integrator), coarse=coarse, track=track, lock=track)
    run = simulate(parameters, cycles, logic, error_s=error_ps * 1e-12, offset_hz=offset_hz,
                   step_hz=step_hz, step_cycle=step_cycle)
    return {"error_ps": run["x"][:-1] * 1e12, "code": run["code"], "count": run["count"],
            "integrator": run["integrator"]}


# JITTER
def jitter_run(parameters, fraction, seed, cycles=1 << 16, warm=2048, samples=8):
    """Integrated jitter (s) of the locked loop, with DCO noise or without (seed None)."""
    p, units = at_fraction(parameters, fraction)
    total = warm + cycles
    noise = None if seed is None else dco_noise(p, total, samples, seed)
    run = simulate(p, total, locked_logic(p, units), noise_s=noise, samples=samples)
    time, error = output_error(run, samples, noise)
    start = warm * samples
    return jitter.integrated_jitter(time[start:start + cycles * samples],
                                    error[start:start + cycles * samples])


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
    k = np.arange(total)
    gains = []
    for f in frequencies:
        probe = amplitude_ps * 1e-12 * np.sin(2 * np.pi * f * k * PERIOD)
        run = simulate(p, total, locked_logic(p, units), reference_s=probe, noise_s=noise)
        output = run["x"][:-1] if noise is None else run["x"][:-1] + noise[:total]
        tone = np.exp(-2j * np.pi * f * k[warm:] * PERIOD)
        gains.append(np.sum((output[warm:] - np.mean(output[warm:])) * tone) / np.sum(probe[warm:] * tone))
    return np.array(gains)


def bandwidth_and_peaking(frequencies, gains, bounded=False):
    """-3 dB frequency (Hz) and peaking (dB) of a jitter transfer.

    A -3 dB point outside the probed frequencies raises, unless bounded asks
    for the nearest probe frequency in its place and a third value that says
    on which side it lies (-1 below the lowest probe, +1 above the highest)."""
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

    The modulator's error is a first-order shaped fine-unit error, so the
    time error it leaves is T K/f0 times a uniform residue. The bang-bang
    limit cycle is taken as a square wave of one proportional step of phase.
    The DCO's noise is high-passed at the loop's bandwidth.
    """
    p = parameters
    modulator = PERIOD * p.fine_hz_per_unit / TARGET_HZ / np.sqrt(12.0)
    limit_cycle = PERIOD * p.kp_track / (1 << p.frac_bits) * p.fine_hz_per_unit / TARGET_HZ
    f = np.geomspace(f_low, f_high, 2000)
    s_x = 2.0 * (p.white_fm / f ** 2 + p.flicker_fm / f ** 3) / (2 * np.pi * TARGET_HZ) ** 2
    high_pass = f ** 2 / (f ** 2 + bandwidth_hz ** 2)
    dco = np.sqrt(np.trapezoid(s_x * high_pass, f))
    total = np.sqrt(modulator ** 2 + limit_cycle ** 2 + dco ** 2)
    return {"modulator": modulator, "limit_cycle": limit_cycle, "dco": dco, "total": total}


# FIGURES
# The deterministic jitter peaks within a few hundredths of a unit of a whole
# fine code, so the jitter runs add fractions there.
FRACTIONS = (0.0, 0.25, 0.5, 0.75)
JITTER_FRACTIONS = (0.0, 0.005, 0.02, 0.25, 0.5, 0.75, 0.98, 0.995)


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


def probe_figures(parameters, amplitude_ps, seeds, frequencies, fractions=FRACTIONS, pool=None):
    """Worst bandwidth (farthest outside or nearest a limit of 1 to 5 MHz) and peaking over the
    fractions, and how many fractions put the -3 dB point outside the probes.

    Such a fraction counts with the nearest probe frequency, a bound that lies
    beyond the true bandwidth, so that a loop that no longer tracks the probe
    still gives a figure."""
    jobs = submit_transfers(pool or SerialPool(), parameters, amplitude_ps, seeds, frequencies, fractions)
    return transfer_figures(frequencies, jobs)


def submit_transfers(pool, parameters, amplitude_ps, seeds, frequencies, fractions):
    return [[pool.submit(transfer, parameters, fraction, amplitude_ps, frequencies, seed=seed)
             for seed in seeds] for fraction in fractions]


def transfer_figures(frequencies, jobs):
    bandwidths, peakings, outside = [], [], 0
    for row in jobs:
        gains = np.abs(np.mean([job.result() for job in row], axis=0))
        bandwidth, peaking, side = bandwidth_and_peaking(frequencies, gains, bounded=True)
        bandwidths.append(bandwidth)
        peakings.append(peaking)
        outside += side != 0
    bandwidths = np.array(bandwidths)
    worst = bandwidths[np.argmax(np.abs(np.log(bandwidths / np.sqrt(1e6 * 5e6))))]
    return worst, max(peakings), bandwidths.min(), bandwidths.max(), outside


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


def run(blocks, seeds=(1, 2, 3), parameters=None, fractions=FRACTIONS, jitter_fractions=JITTER_FRACTIONS,
        workers=MAX_WORKERS):
    """Every figure of the model at one corner, from the block figures, over workers processes
    (1 runs everything in this one)."""
    import band_search

    p = parameters_from_blocks(blocks, parameters)
    figures = {}
    frequencies = probe_frequencies(8192)
    amplitudes = (0.5, 1.0, tdc_step_ps(p))

    # Longest runs first, so that the short jitter runs fill the workers at the end.
    with model_pool(workers) as pool:
        probes = [submit_transfers(pool, p, amplitude, seeds, frequencies, fractions) for amplitude in amplitudes]
        track = pool.submit(max_track_step, p, fractions)
        sweep_job = pool.submit(band_search.lock_sweep, p)
        jitter_jobs = [[pool.submit(jitter_run, p, fraction, seed) for seed in (None,) + tuple(seeds)]
                       for fraction in jitter_fractions]

        # JITTER
        # The deterministic part is the noiseless run. The random part is the
        # quadrature difference of the noisy and the noiseless run at the same
        # fraction, because the bang-bang loop mixes the two. DCO noise can break
        # up a limit cycle and leave a noisy run below the noiseless one, so the
        # total is the worst of every run, noisy or not.
        total, random_part, deterministic = [], [], []
        for quiet_job, *noisy_jobs in jitter_jobs:
            quiet = quiet_job.result()
            deterministic.append(quiet)
            for job in noisy_jobs:
                noisy = job.result()
                total.append(max(noisy, quiet))
                random_part.append(np.sqrt(max(noisy ** 2 - quiet ** 2, 0.0)))
        figures["jitter_ps"] = max(total) * 1e12
        figures["jitter_random_ps"] = max(random_part) * 1e12
        figures["jitter_deterministic_ps"] = max(deterministic) * 1e12
        figures["jitter_worst_fraction"] = jitter_fractions[int(np.argmax(total)) // len(seeds)]

        # JITTER TRANSFER
        bandwidth, peaking, low, high, outside = transfer_figures(frequencies, probes[0])
        figures["bandwidth_mhz"] = bandwidth / 1e6
        figures["bandwidth_low_mhz"] = low / 1e6
        figures["bandwidth_high_mhz"] = high / 1e6
        figures["bandwidth_outside_probes"] = outside
        figures["peaking_db"] = peaking
        bandwidth, peaking, _, _, outside = transfer_figures(frequencies, probes[1])
        figures["probe_1ps_bandwidth_mhz"] = bandwidth / 1e6
        figures["probe_1ps_outside_probes"] = outside
        figures["probe_1ps_peaking_db"] = peaking
        bandwidth, peaking, _, _, outside = transfer_figures(frequencies, probes[2])
        figures["probe_step_bandwidth_mhz"] = bandwidth / 1e6
        figures["probe_step_outside_probes"] = outside
        figures["probe_step_peaking_db"] = peaking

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
