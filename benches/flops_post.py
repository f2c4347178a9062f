"""Toggle faults of the flop bench: toggle edges that no oscillator pulse explains."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import post, waves  # noqa: E402

NAMES = ("pulsep", "pulsen", "togglep", "togglen")
SETTINGS = ("vdd", "tclock0", "tend")
TOGGLE_LAG = 20e-9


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


def analyse(columns, settings):
    time = columns["time"]
    level = settings["vdd"] / 2
    start = settings["tclock0"]
    stop = settings["tend"] - TOGGLE_LAG
    if time[-1] < stop:
        raise ValueError(f"the record ends at {time[-1]:.9g} s, before {settings['tend']:.9g} s")
    figures = {}
    faults = 0
    for side in ("p", "n"):
        pulses = waves.crossings(time, columns["pulse" + side], level)
        toggle = columns["toggle" + side]
        toggles = np.sort(np.concatenate([waves.crossings(time, toggle, level, True),
                                          waves.crossings(time, toggle, level, False)]))
        count = waves.count_between(pulses, start, stop)
        if count < 5:
            raise ValueError(f"oscillator {side.upper()} made only {count} pulses")
        figures["pulses_" + side] = count
        faults += waves.unmatched_toggles(pulses, toggles, TOGGLE_LAG, start=start, stop=stop)
    figures["toggle_faults"] = faults
    return figures


def main():
    post.wave_post("flops_post", "flops_settings.txt", "flops_waves.txt", NAMES,
                   read_settings, analyse, form="")


if __name__ == "__main__":
    main()
