"""Density, lock and toggle checks of the loop bench."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import post, waves  # noqa: E402

NAMES = ("clk", "dout", "togglep", "togglen", "pulsep", "pulsen", "vtune", "outp", "outn")
SETTINGS = ("vin", "vdd", "tclk", "tclock0", "settle", "counted")
LOCK_LIMIT = 0.04       # cycles, mean phase against its settled value
LOCK_HOLD = 8           # clocks before the counted window; the count itself must stay locked too
FULL_SCALE = 0.02
TOGGLE_LAG = 20e-9      # s; a toggle edge follows its pulse by the flop's delay, well under this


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
    """Figures of one loop run. density_error is 1 when any check voids the count."""
    time = columns["time"]
    level = settings["vdd"] / 2
    tclk = settings["tclk"]
    settle = int(settings["settle"])
    counted = int(settings["counted"])
    start = settings["tclock0"] + settle * tclk
    stop = start + counted * tclk

    # bits: DOUT at CLK falling, half a clock after it changed
    falling = waves.crossings(time, columns["clk"], level, rising=False)
    window = falling[(falling > start) & (falling < stop)]
    if window.size != counted:
        raise ValueError(f"{window.size} CLK falling edges in the counted window, expected {counted}")
    bits = waves.level_at(time, columns["dout"], window) > level
    density = float(np.mean(bits))

    # pulses against the toggle edges that belong to them, each oscillator
    figures = {}
    consistent = True
    wraps = {}
    for side in ("p", "n"):
        pulses = waves.crossings(time, columns["pulse" + side], level)
        toggle = columns["toggle" + side]
        toggles = np.sort(np.concatenate([waves.crossings(time, toggle, level, True),
                                          waves.crossings(time, toggle, level, False)]))
        pulse_count = waves.count_between(pulses, start, stop)
        lower, upper = waves.toggle_window(pulses, start, stop, TOGGLE_LAG)
        if upper > time[-1]:
            raise ValueError(f"the record ends at {time[-1]:.9g} s, inside the toggle window")
        toggle_count = waves.count_between(toggles, lower, upper)
        state = waves.level_at(time, toggle, [lower, upper]) > level
        parity_agrees = bool((state[0] != state[1]) == (pulse_count % 2 == 1))
        consistent &= (pulse_count == toggle_count) and parity_agrees
        figures["pulses_" + side] = pulse_count
        figures["toggles_" + side] = toggle_count
        figures["f" + side + "_khz"] = pulse_count / (stop - start) / 1e3
        wraps[side] = pulses

    # mean phase at CLK rising, from the settle window's last clocks through the count
    rising = waves.crossings(time, columns["clk"], level, rising=True)
    lock_start = start - LOCK_HOLD * tclk
    instants = rising[(rising > lock_start - tclk / 2) & (rising < stop - tclk / 2)]
    if instants.size != LOCK_HOLD + counted:
        raise ValueError(f"{instants.size} CLK rising edges from the hold window through the count, "
                         f"expected {LOCK_HOLD + counted}")
    c = waves.mean_phase(*(waves.ramp_phases(time, columns["out" + side], wraps[side], instants,
                                             period=tclk)[0] for side in ("p", "n")))
    inside = instants > start
    c_settled = waves.circular_mean(c[inside])
    before = waves.phase_distance(c[~inside], c_settled)
    during = waves.phase_distance(c[inside], c_settled)
    locked = bool(before.size >= LOCK_HOLD and before.max() <= LOCK_LIMIT and during.max() <= LOCK_LIMIT)

    slip = abs(figures["pulses_p"] - figures["pulses_n"])
    ideal = (1 + settings["vin"] / FULL_SCALE) / 2
    density_error = abs(density - ideal)
    if not (consistent and locked and slip <= 2):
        density_error = 1.0

    figures.update({
        "density": density,
        "toggles_agree": int(consistent),
        "phase_locked": int(locked),
        "c_mean": c_settled,
        "c_spread": float(during.max()),
        "c_before": float(before.max()),
        "vtune_v": float(np.mean(columns["vtune"][(time > start) & (time < stop)])),
        "density_error": density_error,
    })
    return figures


def main():
    post.wave_post("loop_post", "loop_settings.txt", "loop_waves.txt", NAMES,
                   read_settings, analyse)


if __name__ == "__main__":
    main()
