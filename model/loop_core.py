import dataclasses
from collections import deque

import numpy as np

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
    saturated_share: int = 224   # saturated codes in one slip window for a loss
    slip_window: int = 256       # div_clk count window in track
    slip_tolerance: int = 1
    count_bits: int = 12         # div_clk count, taken mod 2^12
    rearm_cycles: int = 64       # quiet codes after a handover before the next
    rearm_code: int = 1
    reverse_low: int = 2         # integer part that steps down right after a step up
    reverse_high: int = 30       # and up right after a step down
    boost_shift: int = 1         # integrator step x2 after a long one-sided run in track
    settle_shift: int = 3        # integrator step x8 at larger codes while a handover settles
    boost_run: int = 32          # codes of one sign that start the boost
    boost_code: int = 1          # largest abs(code) boosted after a run; larger ones only while a step settles, and at once
    dither_seed: int = 1597334677  # rounding LFSR state at the loop enable, nonzero
    dither: int = 1              # 0 leaves the plain first-order modulator, for comparison runs
    latency: int = 2             # reference edges from a comparison to the fine register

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
# The rounding LFSR runs x^31 + x^3 + 1 twelve steps an edge, so that each
# edge's dither is twelve fresh bits of the sequence.
LFSR_BITS = 31


def lfsr_next(state):
    fresh = (state ^ (state >> 3)) & 0xFFF
    return (state >> 12) | (fresh << (LFSR_BITS - 12))


class LoopLogic:
    """Filter, modulator, handover and lock detection, bit for bit as rtl/."""

    def __init__(self, parameters, integrator, coarse=None, track=False, lock=False, dither_seed=None):
        p = parameters
        self.p = p
        self.mask = (1 << p.frac_bits) - 1
        self.dither_seed = p.dither_seed if dither_seed is None else dither_seed
        if not 0 < self.dither_seed < 1 << LFSR_BITS:
            raise ValueError("the dither seed must be a nonzero 31-bit state")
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
        self.round = 0
        self.lfsr = self.dither_seed
        self.track = self.lock = self.loss = False
        self.quiet = 0
        self.hold = 0
        self.blocked = False
        self.rearm = 0
        self.last_step = 0
        self.boost = False
        self.saturated = 0
        self.last_saturated = 0
        self.share = 0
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
        near_zero = abs(code) <= p.boost_code
        self.boost = self.track and (boosted if near_zero else self.blocked)
        if self.boost:
            ki <<= p.boost_shift if near_zero else p.settle_shift
        return kp, ki

    def edge(self, code, div_count=None):
        """One rising edge on the code in the capture register, taken at the edge before.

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
        if p.dither:
            rounded = (total + (self.lfsr & self.mask)) >> p.frac_bits
            count = min(max((self.word >> p.frac_bits) + rounded - self.round, 0), p.fine_max)
            self.round = rounded - carry
            self.lfsr = lfsr_next(self.lfsr)
        else:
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
        # A saturated run, a phase wrap from one saturated end to the other, a
        # saturated share of a slip window, or a slip of div_clk's count, all
        # armed in track. The slip window restarts at the first count of a run
        # that starts in track.
        saturated = code == -7 or code == 9
        self.saturated = min(self.saturated + 1, p.saturated_run) if saturated else 0
        wrapped = (self.last_saturated == 9 and code == -7) or (self.last_saturated == -7 and code == 9)
        self.last_saturated = code if saturated else 0
        restart = not self.track or (div_count is not None and self.slip_start is None)
        window_end = not restart and self.slip_timer == p.slip_window - 1
        share = self.share + saturated if self.track else 0
        self.share = 0 if not self.track or window_end else share
        slipped = False
        if div_count is not None and (restart or window_end):
            if window_end:
                advance = (div_count - self.slip_start) % (1 << p.count_bits)
                slipped = abs(advance - p.slip_window) > p.slip_tolerance
            self.slip_start = div_count
        self.slip_timer = 0 if restart or window_end else self.slip_timer + 1
        loss_event = self.track and (slipped or wrapped or share >= p.saturated_share
                                     or self.saturated == p.saturated_run)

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
             reference_s=None, noise_s=None, samples=1, stop=None, drift_hz=None, captured=(), forced_codes=None):
    """Runs the closed loop for a number of reference cycles.

    x[k] is div_clk's delay on reference edge k (s). The fine count taken at
    edge k sets the DCO over [k, k+1], and it comes from the code of edge
    k - latency (captured at the edge between). noise_s is the DCO's
    free-running time error on a grid of samples points a cycle, and drift_hz
    a frequency offset a cycle added to the DCO. captured holds the codes of
    the comparisons before edge 0 that are already on their way to the logic,
    oldest first, at most latency - 1 of them; without them the count holds
    until the code of edge 0 arrives. forced_codes, when given, replaces the TDC's
    code of each edge, which runs the DCO and divider in open loop.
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
    if len(captured) >= p.latency:
        raise ValueError(f"{len(captured)} captured codes, at most {p.latency - 1} are on their way")
    waiting = deque(captured)
    # div_clk's count reaches the logic through two flops
    lead = int(np.ceil(-error_s / PERIOD))
    div_counts = deque([lead - 2, lead - 1], maxlen=2)
    for k in range(cycles):
        if len(waiting) == p.latency:
            count = logic.edge(waiting.popleft(), div_counts[0])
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
        code = tdc_code(seen, thresholds) if forced_codes is None else int(forced_codes[k])
        waiting.append(code)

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




# BATCH OF RUNS
# The figures need thousands of independent runs of the same logic, so the
# cycle loop below steps a batch of them together as arrays. Every operation
# is the scalar one applied element by element, in the same order, so each run
# gives the same bits as LoopLogic and simulate() (tests/test_model_batch.py).
class BatchLogic:
    """LoopLogic for a batch of runs, one array element a run."""

    def __init__(self, parameters, integrator, coarse=None, track=False, lock=False, dither_seed=None):
        p = parameters
        self.p = p
        self.mask = (1 << p.frac_bits) - 1
        integrator = np.asarray(integrator, dtype=np.int64)
        size = integrator.size
        seed = p.dither_seed if dither_seed is None else dither_seed
        self.dither_seed = np.broadcast_to(np.asarray(seed, dtype=np.int64), (size,)).copy()
        if np.any(self.dither_seed <= 0) or np.any(self.dither_seed >= 1 << LFSR_BITS):
            raise ValueError("the dither seed must be a nonzero 31-bit state")
        self.integrator = np.clip(integrator, 0, p.ceiling)
        self.word = self.integrator.copy()
        self.accumulator = np.zeros(size, dtype=np.int64)
        self.round = np.zeros(size, dtype=np.int64)
        self.lfsr = self.dither_seed.copy()
        start = p.coarse_lock_code if coarse is None else coarse
        self.coarse = np.broadcast_to(np.asarray(start, dtype=np.int64), (size,)).copy()
        self.track = np.full(size, bool(track))
        self.lock = np.full(size, bool(lock))
        self.loss = np.zeros(size, dtype=bool)
        self.acquire = ~self.track
        self.boost = np.zeros(size, dtype=bool)
        self.handovers = np.zeros(size, dtype=np.int64)
        for name in ("quiet", "hold", "rearm", "last_step", "saturated", "last_saturated", "share", "streak",
                     "slip_timer", "slip_start"):
            setattr(self, name, np.zeros(size, dtype=np.int64))
        self.blocked = np.zeros(size, dtype=bool)
        self.positive = np.zeros(size, dtype=bool)
        self.slip_started = False
        self.saturated_any = False
        self.share_any = False
        self.none = np.zeros(size, dtype=bool)

    def count(self):
        return self.integrator >> self.p.frac_bits

    def edge(self, code, div_count=None):
        # Rare paths (handover, boost, hold, re-arm, saturation, slip window,
        # lock changes) are skipped when no run is on them, which changes no bit.
        p = self.p
        code = np.asarray(code, dtype=np.int64)
        magnitude = np.abs(code)
        none = self.none

        # HANDOVER DECISION
        units = self.integrator >> p.frac_bits
        down = up = stepped = None
        near = (units <= max(p.handover_low, p.reverse_low)) | (units >= min(p.handover_high, p.reverse_high))
        if near.any():
            armed = self.track & ~self.blocked
            low = np.where(self.last_step > 0, p.reverse_low, p.handover_low)
            high = np.where(self.last_step < 0, p.reverse_high, p.handover_high)
            down = armed & (units <= low) & (self.coarse != 0)
            up = armed & ~down & (units >= high) & (self.coarse != 63)
            stepped = down | up
            if not stepped.any():
                down = up = stepped = None

        # ONE-SIDED RUN
        positive = code > 0
        run = np.where(positive == self.positive, self.streak + 1, 1)
        one_sided = run >= p.one_sided_run
        boosted = run >= p.boost_run
        self.streak = np.minimum(run, max(p.one_sided_run, p.boost_run))
        self.positive = positive

        # P+I AND MODULATOR
        self.acquire = ~self.track | (self.hold > 0) | (magnitude >= p.slew_code)
        if self.acquire.any():
            kp = np.where(self.acquire, p.kp_acquire, p.kp_track)
            ki = np.where(self.acquire, p.ki_acquire, p.ki_track)
        else:
            kp, ki = p.kp_track, p.ki_track
        self.boost = none
        if boosted.any() or self.blocked.any():
            near_zero = magnitude <= p.boost_code
            self.boost = self.track & np.where(near_zero, boosted, self.blocked)
            shift = np.where(near_zero, p.boost_shift, p.settle_shift)
            ki = np.where(self.boost, np.left_shift(ki, shift), ki)
        base = self.integrator
        if stepped is not None:
            base = base + np.where(down, p.handover_units, np.where(up, -p.handover_units, 0))
        self.word = np.minimum(np.maximum(base + kp * code, 0), p.ceiling)
        self.integrator = np.minimum(np.maximum(base + ki * code, 0), p.ceiling)
        total = self.accumulator + (self.word & self.mask)
        carry = total >> p.frac_bits
        self.accumulator = total & self.mask
        if p.dither:
            rounded = (total + (self.lfsr & self.mask)) >> p.frac_bits
            count = np.minimum(np.maximum((self.word >> p.frac_bits) + rounded - self.round, 0), p.fine_max)
            self.round = rounded - carry
            self.lfsr = lfsr_next(self.lfsr)
        else:
            count = (self.word >> p.frac_bits) + carry

        # COARSE STEP, GAIN HOLD AND RE-ARM
        if stepped is not None:
            self.coarse = self.coarse + up - down
            self.hold = np.where(stepped, p.handover_hold, np.where(self.hold > 0, self.hold - 1, self.hold))
            self.handovers = self.handovers + stepped
            self.last_step = np.where(up, 1, np.where(down, -1, self.last_step))
        elif self.hold.any():
            self.hold = np.where(self.hold > 0, self.hold - 1, self.hold)
        if stepped is not None or self.blocked.any():
            stepped = none if stepped is None else stepped
            large = magnitude > p.rearm_code
            rearmed = self.blocked & ~stepped & ~large & (self.rearm == p.rearm_cycles - 1)
            counting = self.blocked & ~stepped & ~large & ~rearmed
            self.rearm = np.where(counting, self.rearm + 1, np.where(self.blocked | stepped, 0, self.rearm))
            self.blocked = (self.blocked & ~rearmed) | stepped

        # LOSS OF LOCK
        lost = self.loss
        saturated = (code == -7) | (code == 9)
        if saturated.any() or self.saturated_any:
            self.saturated = np.where(saturated, np.minimum(self.saturated + 1, p.saturated_run), 0)
            wrapped = ((self.last_saturated == 9) & (code == -7)) | ((self.last_saturated == -7) & (code == 9))
            self.last_saturated = np.where(saturated, code, 0)
            self.saturated_any = bool(saturated.any())
            lost = lost | (self.track & (wrapped | (self.saturated == p.saturated_run)))
        restart = ~self.track
        if div_count is not None and not self.slip_started:
            restart = ~none
        window_end = self.slip_timer == p.slip_window - 1
        if restart.any() or window_end.any():
            window_end = ~restart & window_end
            renew = restart | window_end
            if div_count is not None:
                advance = (div_count - self.slip_start) % (1 << p.count_bits)
                slipped = window_end & (np.abs(advance - p.slip_window) > p.slip_tolerance)
                self.slip_start = np.where(renew, div_count, self.slip_start)
                lost = lost | (self.track & slipped)
                self.slip_started = True
            self.slip_timer = np.where(renew, 0, self.slip_timer + 1)
        else:
            window_end = none
            self.slip_timer = self.slip_timer + 1
        if saturated.any() or self.share_any:
            share = np.where(self.track, self.share + saturated, 0)
            self.share = np.where(~self.track | window_end, 0, share)
            self.share_any = bool(self.share.any())
            lost = lost | (self.track & (share >= p.saturated_share))

        # LOCK DETECTION
        noisy = (magnitude > 1) | (one_sided & ~self.track)
        if self.lock.all() and not lost.any():
            self.quiet = np.where(noisy, 0, self.quiet)
            return count
        noisy = ~lost & noisy
        acquiring = ~lost & ~noisy & ~self.track
        locking = ~lost & ~noisy & self.track & ~self.lock
        to_track = acquiring & (self.quiet == p.acquire_cycles - 1)
        to_lock = locking & (self.quiet == p.lock_cycles - 1)
        self.quiet = np.where(lost | noisy | to_track, 0,
                              np.where((acquiring & ~to_track) | (locking & ~to_lock), self.quiet + 1, self.quiet))
        self.track = self.track | to_track
        self.lock = (self.lock | to_lock) & ~lost
        self.loss = lost
        return count


def simulate_batch(parameters, cycles, logic, f16_hz, error_s=0.0, offset_hz=0.0, step_hz=0.0, step_cycle=None,
                   waves=None, wave_index=None, noise=None, noise_index=None, samples=1, record=False):
    """simulate() for a batch of runs that differ in f16_hz, start, offset, step, reference and noise.

    waves holds reference phase rows (s) and noise DCO noise rows, and
    wave_index and noise_index pick a row for each run. Returns x for every
    run, and the per-cycle records of simulate() when record is set.
    """
    p = parameters
    dco = Dco(p)
    size = logic.integrator.size
    f16 = np.broadcast_to(np.asarray(f16_hz, dtype=float), (size,))
    error = np.broadcast_to(np.asarray(error_s, dtype=float), (size,))
    offset = np.broadcast_to(np.asarray(offset_hz, dtype=float), (size,))
    step = np.broadcast_to(np.asarray(step_hz, dtype=float), (size,))
    thresholds = np.asarray(p.thresholds_ps, dtype=float)
    x = np.empty((size, cycles + 1))
    names = ("code", "count", "integrator", "coarse")
    records = {name: np.empty((size, cycles), dtype=np.int64) for name in names} if record else {}
    if record:
        records["frequency"] = np.empty((size, cycles))
    first = {name: np.full(size, -1) for name in ("track", "lock", "loss")}
    unset = dict.fromkeys(first, True)

    x[:, 0] = error
    count = logic.count()
    waiting = deque()
    lead = np.ceil(-error / PERIOD).astype(np.int64)
    older, newer = lead - 2, lead - 1
    for k in range(cycles):
        if len(waiting) == p.latency:
            count = logic.edge(waiting.popleft(), older)
        older, newer = newer, k + np.ceil(-x[:, k] / PERIOD).astype(np.int64)
        for name in unset:
            state = getattr(logic, name)
            if unset[name] and state.any():
                first[name] = np.where((first[name] < 0) & state, k, first[name])
                unset[name] = bool(np.any(first[name] < 0))

        seen = x[:, k]
        if noise is not None:
            seen = seen + noise[:, k * samples][noise_index]
        if waves is not None:
            seen = seen - waves[:, k][wave_index]
        wrapped = (seen + 0.5 * PERIOD) % PERIOD - 0.5 * PERIOD
        code = 2 * np.searchsorted(thresholds, wrapped * 1e12, side="left") - 7
        waiting.append(code)

        f = f16 + (logic.coarse - p.coarse_lock_code) * p.coarse_step_hz + dco.fine_hz[count] + offset
        if step_cycle is not None and k >= step_cycle:
            f = f + step
        x[:, k + 1] = x[:, k] + PERIOD * (1.0 - f / TARGET_HZ)
        if record:
            records["code"][:, k] = code
            records["count"][:, k] = count
            records["integrator"][:, k] = logic.integrator
            records["coarse"][:, k] = logic.coarse
            records["frequency"][:, k] = f

    result = {"x": x, **records}
    for name, cycle in first.items():
        result[f"{name}_cycle"] = [None if c < 0 else int(c) for c in cycle]
    return result
