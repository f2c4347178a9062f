"""Pull-in, lock point and step response of the phase lock bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import waves  # noqa: E402

NAMES = ("clk", "pulsep", "pulsen", "togglep", "togglen", "vtune", "outp", "outn")
SETTINGS = ("vdd", "tclk", "tramp", "tclock0", "stepclock", "after")
LOCK_LIMIT = 0.04       # cycles
LOCK_HOLD = 32          # clocks
AVERAGE = 16            # clocks of vtune averaged before the step and at the end
NOT_LOCKED = 9999


def read_settings(path):
    fields = Path(path).read_text().split()
    if len(fields) != 2 * len(SETTINGS) or tuple(fields[0::2]) != SETTINGS:
        raise ValueError(f"{path}: expected {' '.join(SETTINGS)} with their values")
    return {name: float(value) for name, value in zip(fields[0::2], fields[1::2])}


def mean_phase_at(wraps_p, wraps_n, instants):
    """Mean phase at each instant, NaN where an oscillator has no wrap on both sides."""
    c = np.full(len(instants), np.nan)
    for index, instant in enumerate(instants):
        try:
            c[index] = waves.mean_phase(waves.phases(wraps_p, [instant])[0],
                                        waves.phases(wraps_n, [instant])[0])
        except ValueError:
            pass
    return c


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
    wraps_p = waves.crossings(time, columns["pulsep"], level)
    wraps_n = waves.crossings(time, columns["pulsen"], level)
    c = mean_phase_at(wraps_p, wraps_n, rising[:step])
    settled = c[step - LOCK_HOLD:step]
    if np.any(np.isnan(settled)):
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
    folder = Path(os.environ["SIGNOFF_DIR"])
    settings = read_settings(folder / "phaselock_settings.txt")
    columns = waves.read_wrdata(folder / "phaselock_waves.txt", NAMES)
    for name, value in analyse(columns, settings).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
