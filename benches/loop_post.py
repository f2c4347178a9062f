"""Density, lock and toggle checks of the loop bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import waves  # noqa: E402

NAMES = ("clk", "dout", "togglep", "togglen", "pulsep", "pulsen", "vtune", "outp", "outn")
SETTINGS = ("vin", "vdd", "tclk", "tclock0", "settle", "counted")
LOCK_LIMIT = 0.04       # cycles, mean phase against its settled value
LOCK_HOLD = 8           # clocks before the counted window; the count itself must stay locked too
FULL_SCALE = 0.02
TOGGLE_LAG = 20e-9      # s; a toggle edge follows its pulse by the flop's delay, well under this


def read_settings(path):
    fields = Path(path).read_text().split()
    if len(fields) != 2 * len(SETTINGS) or tuple(fields[0::2]) != SETTINGS:
        raise ValueError(f"{path}: expected {' '.join(SETTINGS)} with their values")
    return {name: float(value) for name, value in zip(fields[0::2], fields[1::2])}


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

    # pulses against toggle edges, each oscillator
    figures = {}
    consistent = True
    for side in ("p", "n"):
        pulses = waves.crossings(time, columns["pulse" + side], level)
        toggle = columns["toggle" + side]
        toggles = np.sort(np.concatenate([waves.crossings(time, toggle, level, True),
                                          waves.crossings(time, toggle, level, False)]))
        pulse_count = waves.count_between(pulses, start, stop)
        toggle_count = waves.count_between(toggles, start + TOGGLE_LAG, stop + TOGGLE_LAG)
        state = waves.level_at(time, toggle, [start + TOGGLE_LAG, stop + TOGGLE_LAG]) > level
        parity_agrees = bool((state[0] != state[1]) == (pulse_count % 2 == 1))
        consistent &= (pulse_count == toggle_count) and parity_agrees
        figures["pulses_" + side] = pulse_count
        figures["toggles_" + side] = toggle_count
        figures["f" + side + "_khz"] = pulse_count / (stop - start) / 1e3
        figures["wraps_" + side] = pulses

    # mean phase at CLK rising, from the settle window's last clocks through the count
    rising = waves.crossings(time, columns["clk"], level, rising=True)
    lock_start = start - LOCK_HOLD * tclk
    instants = rising[(rising > lock_start - tclk / 2) & (rising < stop - tclk / 2)]
    c = waves.mean_phase(waves.phases(figures.pop("wraps_p"), instants),
                         waves.phases(figures.pop("wraps_n"), instants))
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
    folder = Path(os.environ["SIGNOFF_DIR"])
    settings = read_settings(folder / "loop_settings.txt")
    columns = waves.read_wrdata(folder / "loop_waves.txt", NAMES)
    for name, value in analyse(columns, settings).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
