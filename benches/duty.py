#!/usr/bin/env python3
"""Duty cycle at the serializer clock pin, read from the waveform that benches/dcc.sp writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_CYCLES = 8


class DutyError(ValueError):
    pass


def read_waveform(path, name):
    """time and one named column of an ngspice wrdata file (single scale, names on the first line)."""
    path = Path(path)
    if not path.is_file():
        raise DutyError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DutyError(f"{path} holds no data")
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise DutyError(f"{path}: the first column is not time")
    if name.lower() not in header:
        raise DutyError(f"{path} has no column {name}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise DutyError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise DutyError(f"{path}: rows do not match the {len(header)} names")
    return data[:, 0], data[:, header.index(name.lower())]


def read_marks(path):
    """The 'name = number' lines of the deck's search record."""
    path = Path(path)
    if not path.is_file():
        raise DutyError(f"{path} is missing")
    marks = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        try:
            marks[name.strip()] = float(value)
        except ValueError:
            raise DutyError(f"{path}: cannot read '{line.strip()}'") from None
    return marks


def crossings(time, signal, level, rising):
    """Times where the signal crosses level upwards (or downwards), linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_duties(time, signal, level, start, stop, min_cycles=MIN_CYCLES):
    """Each whole cycle's high time over its period (percent), from rise to rise, inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise DutyError("time and signal differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise DutyError("the waveform holds a value that is not finite")
    if not math.isfinite(level) or not start < stop:
        raise DutyError("the level or the window is not usable")
    if np.any(np.diff(time) <= 0):
        raise DutyError("time does not increase")
    if start < time[0] or stop > time[-1]:
        raise DutyError("the window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    time, signal = time[inside], signal[inside]
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    if rises.size < min_cycles + 1:
        raise DutyError(f"{max(rises.size - 1, 0)} whole cycles in the window, fewer than {min_cycles}")
    duties = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise DutyError(f"{fall.size} falling edges between rises at {first:.4e} and {second:.4e} s")
        duties.append(100.0 * (fall[0] - first) / (second - first))
    return np.array(duties), rises


def duty_percent(time, signal, level, start, stop, min_cycles=MIN_CYCLES):
    """Mean high time over mean period (percent) of the whole cycles inside [start, stop]."""
    duties, rises = cycle_duties(time, signal, level, start, stop, min_cycles)
    periods = np.diff(rises)
    return float(np.sum(duties * periods) / np.sum(periods))


def farthest_from_half(values):
    """The value farthest from 50%, the first of them on a tie."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise DutyError("no finite duty to pick from")
    return max(values, key=lambda value: abs(value - 50.0))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    marks = read_marks(folder / "dcc_search.txt")
    needed = ("supply", "untrimmed_from", "untrimmed_to", "trimmed_from", "trimmed_to")
    missing = [name for name in needed if name not in marks]
    if missing:
        raise DutyError(f"the search record has no {', '.join(missing)}")
    time, pin = read_waveform(folder / "dcc_pin.txt", "v(ser_clk)")
    level = 0.5 * marks["supply"]
    untrimmed = duty_percent(time, pin, level, marks["untrimmed_from"], marks["untrimmed_to"])
    duties, _ = cycle_duties(time, pin, level, marks["trimmed_from"], marks["trimmed_to"])
    trimmed = duty_percent(time, pin, level, marks["trimmed_from"], marks["trimmed_to"])
    print(f"duty_pct = {trimmed:.4f}")
    print(f"untrimmed_pct = {untrimmed:.4f}")
    print(f"worst_cycle_pct = {farthest_from_half(duties):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DutyError, OSError) as error:
        print(f"duty failed: {error}", file=sys.stderr)
        sys.exit(1)
