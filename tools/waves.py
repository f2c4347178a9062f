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
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names) + 1:
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, expected {len(names) + 1}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not all numbers") from None
    data = np.array(rows)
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


RAMP_STEP = 0.01        # share of the swing between the two levels that place a ramp's start
MAX_DEAD = 0.25         # share of a cycle; a longer dead window means the node never left reset
MIN_SAMPLES = 4         # waveform points inside a cycle


def cycle_ramp(time, node, start, stop, min_swing):
    """Ramp of one cycle of a timing node that ramps down between wraps at start and stop.

    Returns the ramp's start (where the node leaves its reset level), that level, the
    trip level (the node's lowest point before the next wrap) and the time of that point.
    The reset switch closes before the pulse that marks the wrap crosses, so the node turns
    back up a little before the wrap. The node sits near vdda while
    it is reset, so the start is found by extending the line through the ramp's crossings
    one and two RAMP_STEP of the swing below the reset level back to that level. A level
    just under the reset level would place the start late by the depth over the slope."""
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    if last - first < MIN_SAMPLES:
        raise ValueError(f"{last - first} waveform points in the cycle from {start:.9g} s to {stop:.9g} s")
    times = np.concatenate([[start], time[first:last], [stop]])
    values = np.concatenate([[np.interp(start, time, node)], node[first:last], [np.interp(stop, time, node)]])
    peak = int(np.argmax(values))
    top = values[peak]
    lowest = peak + int(np.argmin(values[peak:]))
    bottom = float(values[lowest])
    swing = top - bottom
    if not swing >= min_swing:
        raise ValueError(f"the timing node swings {swing:.3g} V in the cycle from {start:.9g} s, "
                         f"less than {min_swing:.3g} V: no ramp")
    levels = []
    for depth in (RAMP_STEP, 2 * RAMP_STEP):
        level = top - depth * swing
        below = np.flatnonzero(values[peak:] < level)
        index = peak + int(below[0])
        v0, v1 = values[index - 1], values[index]
        t0, t1 = times[index - 1], times[index]
        levels.append(t0 + (v0 - level) / (v0 - v1) * (t1 - t0))
    ramp_start = max(2 * levels[0] - levels[1], times[peak])
    if (ramp_start - start) / (stop - start) > MAX_DEAD:
        raise ValueError(f"the ramp of the cycle from {start:.9g} s starts "
                         f"{(ramp_start - start) / (stop - start):.3f} of a cycle after its wrap")
    return ramp_start, float(top), bottom, float(times[lowest])


def ramp_phases(time, node, wraps, instants, period=None, min_swing=0.2):
    """Phase in cycles (0 at a wrap) of an oscillator at each instant, from its timing node.

    On the ramp the phase is d + q (1 - d), with q the node's fall from its reset level over
    that cycle's whole fall to the trip level, and d the cycle's dead window (wrap to the
    ramp's start) over its period. Inside the dead window it is the time since the wrap over
    the period. This is the event model's phase (model/phaselock.py): the RZ DAC bends the
    ramp in the data half, so the time since the wrap misreads it. Between the node's lowest
    point and the wrap the reset has begun and the ramp is complete, so the phase is 1.

    The dead window is timed against the cycle's own period, or against period when one is
    given. The event model times it against the clock period, and with the RZ DAC a single
    cycle can be 10 % longer or shorter than that, which moves the phase in and near the
    dead window by d times as much. Each instant needs a wrap on either side. Returns the
    phases and the d of each instant's cycle."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    wraps = np.asarray(wraps, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.shape != node.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and node must be one-dimensional records of one length")
    if wraps.size < 2 or np.any(np.diff(wraps) <= 0):
        raise ValueError(f"{wraps.size} wraps; at least two, rising, are needed")
    if period is not None and not period > 0:
        raise ValueError(f"period must be positive, got {period!r}")
    if wraps[0] < time[0] or wraps[-1] > time[-1]:
        raise ValueError("a wrap lies outside the record")
    after = np.searchsorted(wraps, instants, side="right")
    if np.any(after == 0) or np.any(after == wraps.size):
        raise ValueError("an instant is not bracketed by two wraps")
    phase = np.empty(instants.size)
    dead = np.empty(instants.size)
    cycles = {}
    for index, (instant, cycle) in enumerate(zip(instants, after - 1)):
        start, stop = wraps[cycle], wraps[cycle + 1]
        if cycle not in cycles:
            cycles[cycle] = cycle_ramp(time, node, start, stop, min_swing)
        ramp_start, top, bottom, lowest = cycles[cycle]
        length = stop - start if period is None else period
        share = (ramp_start - start) / length
        if instant < ramp_start:
            phase[index] = (instant - start) / length
        elif instant >= lowest:
            phase[index] = 1.0
        else:
            fall = (top - np.interp(instant, time, node)) / (top - bottom)
            phase[index] = share + min(max(fall, 0.0), 1.0) * (1 - share)
        dead[index] = share
    return phase, dead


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


def toggle_window(pulses, start, stop, lag, early=5e-9):
    """Edges of the span of toggle edges that belongs to the pulses in [start, stop).

    A toggle edge belongs to the pulse it follows within lag (or leads by at most early), so
    the span is [start, stop), moved past the toggle edge of a pulse just before start,
    stretched over the toggle edge of the last pulse inside, and cut before the toggle edge
    of a pulse just after stop."""
    pulses = np.sort(np.asarray(pulses, dtype=float))
    inside = pulses[(pulses >= start) & (pulses < stop)]
    earlier = pulses[pulses < start]
    later = pulses[pulses >= stop]
    lower, upper = start, stop
    if earlier.size:
        lower = max(lower, earlier[-1] + lag)
    if inside.size:
        lower = min(lower, inside[0] - early)
        upper = max(upper, inside[-1] + lag)
    if later.size:
        upper = min(upper, later[0] - early)
    return lower, upper


def unmatched_toggles(pulses, toggles, lag, early=5e-9, start=None, stop=None):
    """Toggle edges with no pulse near them, plus pulses with other than one toggle edge near
    them, over the pulses in [start, stop) and the toggle edges that belong to them.

    A toggle edge belongs to a pulse when it lies from early before the pulse's mid-supply
    crossing to lag after it: the flop triggers low on a slow pulse edge, so its output can
    cross mid-supply a few ps before the pulse does."""
    pulses = np.sort(np.asarray(pulses, dtype=float))
    toggles = np.sort(np.asarray(toggles, dtype=float))
    lower, upper = toggle_window(pulses, -np.inf if start is None else start,
                                 np.inf if stop is None else stop, lag, early)
    toggles = toggles[(toggles >= lower) & (toggles < upper)]
    if start is not None:
        pulses = pulses[pulses >= start]
    if stop is not None:
        pulses = pulses[pulses < stop]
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
