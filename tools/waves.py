"""Edges, bits and oscillator phases from ngspice waveforms written with wrdata."""

import math
from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with 'time' and one array for each name, in the file's order.
    A missing file, a short header, or a row that is not all numbers raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty waveform file")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise ValueError(f"{path}: header has {len(header)} columns, expected time and {len(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: expected rows of {len(names) + 1} numbers")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time must be finite and non-decreasing")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names, start=1):
        columns[name] = data[:, index]
    return columns


def crossings(time, value, level, rising=True):
    """Times at which value crosses level upwards (or downwards), interpolated linearly."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and value must be one-dimensional records of one length")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    share = (level - v0) / (v1 - v0)
    return time[index] + share * (time[index + 1] - time[index])


def level_at(time, value, instants):
    """value interpolated at each instant."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the record")
    return np.interp(instants, time, value)


def count_between(events, start, stop):
    """Events in [start, stop)."""
    events = np.asarray(events)
    return int(np.count_nonzero((events >= start) & (events < stop)))


def phases(wraps, instants):
    """Phase in cycles (0 at a wrap) of an oscillator at each instant.

    The phase is the time since the last wrap over that cycle's own length, so it needs a
    wrap on each side of every instant."""
    wraps = np.asarray(wraps, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if wraps.size < 2:
        raise ValueError("at least two wraps are needed")
    after = np.searchsorted(wraps, instants, side="right")
    if np.any(after == 0) or np.any(after == wraps.size):
        raise ValueError("an instant is not bracketed by two wraps")
    last = wraps[after - 1]
    following = wraps[after]
    return (instants - last) / (following - last)


def mean_phase(phase_p, phase_n):
    """Mean phase c of the pair, folded onto [0, 0.5).

    The mean of two phases is defined only to half a cycle: c and c + 0.5 are the same
    state with P and N exchanged."""
    return np.mod((np.asarray(phase_p) + np.asarray(phase_n)) / 2, 0.5)


def phase_distance(a, b):
    """Distance between mean phases on the half-cycle circle."""
    difference = np.mod(np.asarray(a) - np.asarray(b), 0.5)
    return np.minimum(difference, 0.5 - difference)


def circular_mean(c):
    """Mean of mean phases on the half-cycle circle."""
    angle = 4 * math.pi * np.asarray(c, dtype=float)
    return float(np.mod(math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (4 * math.pi), 0.5))


def settled_clock(distance, limit, hold):
    """First clock from which every later clock stays within limit, if at least hold
    clocks remain; None otherwise."""
    distance = np.asarray(distance, dtype=float)
    outside = np.nonzero(distance > limit)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if distance.size - first < hold:
        return None
    return first


def unmatched_toggles(pulses, toggles, lag, early=5e-9, start=None, stop=None):
    """Toggle edges with no pulse near them, plus pulses with other than one toggle edge near
    them, over [start, stop) of the pulses.

    A toggle edge belongs to a pulse when it lies from early before the pulse's mid-supply
    crossing to lag after it: the flop triggers low on a slow pulse edge, so its output can
    cross mid-supply a few ps before the pulse does."""
    pulses = np.sort(np.asarray(pulses, dtype=float))
    toggles = np.sort(np.asarray(toggles, dtype=float))
    if start is not None:
        pulses = pulses[pulses >= start]
        toggles = toggles[toggles >= start - early]
    if stop is not None:
        pulses = pulses[pulses < stop]
        toggles = toggles[toggles < stop + lag]
    first = np.searchsorted(toggles, pulses - early, side="left")
    within = np.searchsorted(toggles, pulses + lag, side="right") - first
    bad_pulses = int(np.count_nonzero(within != 1))
    nearest_after = np.searchsorted(pulses, toggles - lag, side="left")
    index = np.minimum(nearest_after, max(pulses.size - 1, 0))
    if pulses.size == 0:
        orphan = np.ones(toggles.size, dtype=bool)
    else:
        offset = toggles - pulses[index]
        orphan = (offset > lag) | (offset < -early)
    return bad_pulses + int(np.count_nonzero(orphan))
