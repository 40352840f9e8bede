#!/usr/bin/env python3
"""DCO phase noise by source, estimated from kicked transients and .noise at the cycle's bias
points (ngspice has no periodic noise analysis and its devices are silent in transient)."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_sim  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
BOLTZMANN = 1.380649e-23

# lock codes of the tuning bench (coarse near 4.0 GHz at fine 16)
LOCK_CODES = {"tt": 36, "ss": 51, "ff": 16}
FINE = 16
STEPS_PER_CYCLE = 200
F_GUESS = 4.0e9

# KICKS
# A kick is a 10 ps trapezoid (4 ps edges) of KICK_CHARGE; its time is the charge centroid.
KICK_CHARGE = 100e-15
KICK_EDGE = 4e-12
KICK_FLAT = 2e-12
DRAIN_KICKS = 24
SUPPLY_KICKS = 4
GATE_KICKS = 12
SPACING_CYCLES = 5
SUPPLY_SPACING_CYCLES = 12
SKIP_CYCLES = 3
SETTLE_NS = 8.0
HARMONICS = 7

# NOISE
INSTANTS = 16
OFFSETS = np.logspace(4, 8, 41)
WHITE_HZ = 4.0e9


# EDGE AND PHASE READERS

def edges(time, signal):
    """Rising and falling crossings of signal less its mean, by linear interpolation."""
    time, signal = dco_sim.checked_waveform(time, signal)
    signal = signal - np.mean(signal)
    found = []
    for rising in (True, False):
        if rising:
            index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
        else:
            index = np.nonzero((signal[:-1] >= 0) & (signal[1:] < 0))[0]
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        found.append(t0 - v0 * (t1 - t0) / (v1 - v0))
    return found[0], found[1]


def merged_edges(rise, fall):
    """Both edge lists in time order with a flag for falling edges, after checking that they
    alternate at about half a period."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.ndim != 1 or fall.ndim != 1 or rise.size < 4 or fall.size < 4:
        raise spicerun.SimulationError("fewer than four edges of each kind")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise spicerun.SimulationError("an edge time is not finite")
    times = np.concatenate([rise, fall])
    falling = np.concatenate([np.zeros(rise.size, bool), np.ones(fall.size, bool)])
    order = np.argsort(times, kind="stable")
    times, falling = times[order], falling[order]
    if np.any(falling[1:] == falling[:-1]):
        raise spicerun.SimulationError("rising and falling edges do not alternate")
    gaps = np.diff(times)
    half = np.median(gaps)
    if half <= 0 or np.any(gaps < 0.5 * half) or np.any(gaps > 1.5 * half):
        raise spicerun.SimulationError("an edge is missing or extra")
    return times, falling


def phase_steps(rise, fall, kicks, skip_cycles=SKIP_CYCLES, degree=3):
    """Phase shift (rad, positive when the edges come earlier) left by each kick, and the rms
    residual (rad) of the fit.

    The edge times are fitted in one least-squares solve: a polynomial in the half-cycle index
    takes up the slow drift of the frequency, a constant the offset of the falling edges, and one
    step for each kick. The edges within skip_cycles after a kick are left out, because the
    amplitude is still settling there."""
    times, falling = merged_edges(rise, fall)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or not np.all(np.isfinite(kicks)):
        raise spicerun.SimulationError("no kick times")
    if np.any(np.diff(kicks) <= 0):
        raise spicerun.SimulationError("kick times do not increase")
    period = 2 * np.median(np.diff(times))
    skip = skip_cycles * period
    if kicks[0] - times[0] < 2 * period or times[-1] - kicks[-1] < skip + 2 * period:
        raise spicerun.SimulationError("kicks too near the ends of the window")
    if np.any(np.diff(kicks) < skip + period):
        raise spicerun.SimulationError("kicks too close for their edges to be read")

    keep = np.ones(times.size, bool)
    for kick in kicks:
        keep &= ~((times > kick) & (times <= kick + skip))
    index = np.arange(times.size, dtype=float)
    scaled = 2 * index / (times.size - 1) - 1
    columns = [scaled ** power for power in range(degree + 1)]
    columns.append(falling.astype(float))
    columns += [(times > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(columns)[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, times[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise spicerun.SimulationError("the phase fit is singular")
    residual = times[keep] - matrix @ solution
    shifts = solution[degree + 2:]
    scale = 2 * np.pi / period
    return -shifts * scale, float(np.sqrt(np.mean(residual ** 2)) * scale)


def kick_phases(rise, kicks):
    """Phase (rad, 0 to 2 pi) of the oscillation at each kick, counted from the last rising edge
    before it over the period of the two cycles before that."""
    rise = np.asarray(rise, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = np.nonzero(rise <= kick)[0]
        if before.size < 3:
            raise spicerun.SimulationError("fewer than three rising edges before a kick")
        last = before[-1]
        period = 0.5 * (rise[last] - rise[last - 2])
        phase = 2 * np.pi * (kick - rise[last]) / period
        if not 0 <= phase < 2 * np.pi * 1.05:
            raise spicerun.SimulationError("a kick falls in a stretched cycle")
        phases.append(phase % (2 * np.pi))
    return np.array(phases)


# ISF

def isf_fit(phases, values, harmonics=HARMONICS):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of a periodic function sampled at phases,
    by least squares."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise spicerun.SimulationError("phases and values differ in shape")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise spicerun.SimulationError("an ISF sample is not finite")
    if phases.size < 2 * harmonics + 2:
        raise spicerun.SimulationError(f"{phases.size} samples for {harmonics} harmonics")
    ordered = np.sort(phases % (2 * np.pi))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * np.pi]]))
    if gaps.max() > np.pi / harmonics:
        raise spicerun.SimulationError("the kicks leave a gap in the cycle")
    matrix = fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def isf_eval(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_matrix(np.asarray(phases, dtype=float), harmonics) @ coefficients


# PHASE NOISE

def cyclostationary_dbc(isf, white, excess, offsets):
    """L(f) in dBc/Hz of one noise current with the ISF isf (rad/C) at the instants of one cycle.

    white holds its white density (A^2/Hz) at each instant and excess its density above white at
    each instant and offset (instants by offsets). The white part enters through the ISF's rms
    value, the excess, which is slow, through its mean over the cycle."""
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    excess = np.asarray(excess, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if isf.ndim != 1 or white.shape != isf.shape or excess.shape != (isf.size, offsets.size):
        raise spicerun.SimulationError("ISF and noise densities differ in shape")
    if np.any(white < 0) or np.any(excess < 0) or np.any(offsets <= 0):
        raise spicerun.SimulationError("negative density or offset")
    slow = np.mean(isf[:, None] * np.sqrt(excess), axis=0) ** 2
    fast = np.mean(isf ** 2 * white)
    return 10 * np.log10((slow + fast) / (2 * (2 * np.pi * offsets) ** 2))


def power_sum_dbc(curves):
    curves = [np.asarray(curve, dtype=float) for curve in curves]
    if not curves:
        raise spicerun.SimulationError("no curves to add")
    return 10 * np.log10(np.sum([10 ** (curve / 10) for curve in curves], axis=0))
