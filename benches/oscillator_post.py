"""Linearity, centre frequency and P/N mismatch of the oscillator bench's sweep."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.measure import nonlinearity_pct  # noqa: E402

FS = 512e3
LOCK_CURRENT = 0.65e-6
POINTS = 11


def at_current(current, frequency, target, name):
    """Frequency at one control current, from a cubic through the four nearest points.

    A straight chord between two levels reads up to about 0.015 % of f0 off, and differently for
    P and N when their currents differ."""
    if np.any(np.diff(current) <= 0):
        raise SystemExit(f"{name}: the control currents do not rise along the sweep: {current}")
    if not current[0] <= target <= current[-1]:
        raise SystemExit(f"{name}: {target:.3g} A lies outside the swept {current[0]:.3g} to {current[-1]:.3g} A")
    nearest = np.sort(np.argsort(np.abs(current - target))[:4])
    offset = (current[nearest] - target) / np.ptp(current[nearest])
    return float(np.polyfit(offset, frequency[nearest], 3)[-1])


def figures(table, spare=True):
    """Figures of a sweep table; spare=False reads a table without the spare-time column."""
    columns = 5 if spare else 4
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    if data.shape != (POINTS, columns):
        raise SystemExit(f"{table}: expected {POINTS} rows of {columns} columns (current and frequency for P "
                         f"and N{', spare time' if spare else ''}), got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(data[:, :4] <= 0):
        raise SystemExit(f"{table}: every current and frequency must be positive and finite")
    if spare:
        overrun = np.flatnonzero(data[:, 4] <= 0)
        if overrun.size:
            raise SystemExit(f"{table}: windows {(overrun + 1).tolist()} were timed past their ends")

    currentp, frequencyp, currentn, frequencyn = data[:, :4].T
    nonlinearity = max(nonlinearity_pct(currentp, frequencyp), nonlinearity_pct(currentn, frequencyn))

    # both oscillators at the same current, so that the gm_stage mirrors' mismatch drops out
    centrep = at_current(currentp, frequencyp, LOCK_CURRENT, "P")
    centren = at_current(currentn, frequencyn, LOCK_CURRENT, "N")
    centre = (centrep + centren) / 2
    return {
        "nonlinearity_pct": nonlinearity,
        "f0_ratio": centre / FS,
        "mismatch_pct": 100 * (centrep - centren) / centre,
    }


def main():
    table = Path(os.environ["SIGNOFF_DIR"]) / "frequencies.txt"
    for name, value in figures(table).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
