"""Pull-in, lock point and step response of the phase lock bench."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import post, waves  # noqa: E402

NAMES = ("clk", "pulsep", "pulsen", "togglep", "togglen", "vtune", "outp", "outn")
SETTINGS = ("vdd", "tclk", "tramp", "tclock0", "stepclock", "after")
LOCK_LIMIT = 0.04       # cycles
LOCK_HOLD = 32          # clocks
AVERAGE = 16            # clocks of vtune averaged before the step and at the end
NOT_LOCKED = 9999


def read_settings(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no settings file")
    fields = path.read_text().split()
    if len(fields) != 2 * len(SETTINGS) or tuple(fields[0::2]) != SETTINGS:
        raise ValueError(f"{path}: expected {' '.join(SETTINGS)} with their values")
    try:
        settings = {name: float(value) for name, value in zip(fields[0::2], fields[1::2])}
    except ValueError as error:
        raise ValueError(f"{path}: unreadable value ({error})") from None
    if not all(math.isfinite(value) for value in settings.values()):
        raise ValueError(f"{path}: every setting must be a finite number")
    return settings


def mean_phase_at(time, nodes, wraps, instants, period):
    """Mean phase at each instant, and the dead windows of both oscillators' cycles there.

    Both are NaN where an oscillator has no wrap on both sides or no readable ramp, which
    happens only while the supply comes up and the lock pulls in."""
    c = np.full(len(instants), np.nan)
    dead = np.full((2, len(instants)), np.nan)
    for index, instant in enumerate(instants):
        try:
            readings = [waves.ramp_phases(time, node, wrap, [instant], period=period)
                        for node, wrap in zip(nodes, wraps)]
        except ValueError:
            continue
        c[index] = waves.mean_phase(readings[0][0][0], readings[1][0][0])
        dead[:, index] = [reading[1][0] for reading in readings]
    return c, dead


def clock_averages(time, value, edges):
    """Mean of value over each interval between successive edges."""
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    area = np.interp(edges, time, cumulative)
    return np.diff(area) / np.diff(edges)


def overshoot_pct(averages, step_index):
    """Overshoot of a step response, clock by clock, as a share of its settled change."""
    before = np.mean(averages[step_index - AVERAGE:step_index])
    final = np.mean(averages[-AVERAGE:])
    change = final - before
    if abs(change) < 1e-3:
        raise ValueError(f"vtune moved by only {change * 1e3:.3f} mV after the step")
    excursion = np.max(np.sign(change) * (averages[step_index:] - final))
    return 100 * max(0.0, excursion) / abs(change), change


def analyse(columns, settings):
    time = columns["time"]
    level = settings["vdd"] / 2
    tclk = settings["tclk"]
    step = int(settings["stepclock"])
    after = int(settings["after"])
    rising = waves.crossings(time, columns["clk"], level, rising=True)
    rising = rising[rising > settings["tclock0"] - tclk / 2]
    if rising.size < step + after:
        raise ValueError(f"{rising.size} CLK rising edges, expected {step + after}")
    rising = rising[:step + after]

    # mean phase at each CLK rising edge before the step, and the pull-in
    wraps = [waves.crossings(time, columns["pulse" + side], level) for side in ("p", "n")]
    nodes = [columns["out" + side] for side in ("p", "n")]
    c, _ = mean_phase_at(time, nodes, wraps, rising[:step], tclk)
    settled = c[step - LOCK_HOLD:step]
    if np.any(np.isnan(settled)):
        # read again without the guard, so the message says what is wrong
        for node, wrap in zip(nodes, wraps):
            waves.ramp_phases(time, node, wrap, rising[step - LOCK_HOLD:step], period=tclk)
        raise ValueError("no mean phase over the clocks before the step")
    c_settled = waves.circular_mean(settled)
    distance = np.where(np.isnan(c), 0.25, waves.phase_distance(c, c_settled))
    first = waves.settled_clock(distance, LOCK_LIMIT, LOCK_HOLD)
    if first is None:
        lock_clocks = NOT_LOCKED
    else:
        lock_clocks = math.ceil((rising[first] - settings["tramp"]) / tclk)

    # vtune, clock by clock, through the step
    averages = clock_averages(time, columns["vtune"], rising)
    overshoot, change = overshoot_pct(averages, step)

    deviation = (settled - c_settled + 0.25) % 0.5 - 0.25
    return {
        "lock_clocks": lock_clocks,
        "c_settled": c_settled,
        "c_ripple": float(np.ptp(deviation)),
        "c_jitter_rms": float(np.std(deviation)),
        "vtune_v": float(np.mean(averages[step - AVERAGE:step])),
        "vtune_step_mv": change * 1e3,
        "overshoot_pct": overshoot,
    }


def main():
    post.wave_post("phaselock_post", "phaselock_settings.txt", "phaselock_waves.txt", NAMES,
                   read_settings, analyse)


if __name__ == "__main__":
    main()
