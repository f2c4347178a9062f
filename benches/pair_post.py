"""Linearity, centre frequency and P/N difference of the drawn pair's sweep."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from oscillator_post import figures  # noqa: E402


def main():
    table = Path(os.environ["SIGNOFF_DIR"]) / "frequencies.txt"
    results = figures(table, spare=False)
    print(f"nonlinearity_pct = {results['nonlinearity_pct']:.5g}")
    print(f"f0_ratio = {results['f0_ratio']:.5g}")
    print(f"fp_minus_fn_pct = {results['mismatch_pct']:.5g}")


if __name__ == "__main__":
    main()
