"""Linearity of the oscillator bench's frequency sweep."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.measure import nonlinearity_pct  # noqa: E402


def main():
    table = Path(os.environ["SIGNOFF_DIR"]) / "frequencies.txt"
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    if data.shape != (11, 3):
        raise SystemExit(f"{table}: expected 11 rows of current and two frequencies, got {data.shape}")

    current = data[:, 0]
    worst = max(nonlinearity_pct(current, data[:, 1]), nonlinearity_pct(current, data[:, 2]))
    print(f"nonlinearity_pct = {worst:.4f}")


if __name__ == "__main__":
    main()
