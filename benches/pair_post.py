"""Linearity, centre frequency and P/N difference of the drawn pair's sweep."""

import os
import sys
import warnings
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from oscillator_post import figures  # noqa: E402


def analyse(folder):
    """Figures of one sweep folder. A missing or unreadable table raises, naming the file."""
    table = Path(folder) / "frequencies.txt"
    if not table.is_file():
        raise FileNotFoundError(f"{table}: no frequency table")
    # an empty table reads as no rows, which figures() reports; its warning would add lines
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            results = figures(table, spare=False)
    except ValueError as error:
        raise ValueError(f"{table}: unreadable table ({error})") from None
    return {
        "nonlinearity_pct": results["nonlinearity_pct"],
        "f0_ratio": results["f0_ratio"],
        "fp_minus_fn_pct": results["mismatch_pct"],
    }


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("pair_post: SIGNOFF_DIR is not set")
    try:
        results = analyse(os.environ["SIGNOFF_DIR"])
    except (OSError, ValueError) as error:
        sys.exit(f"pair_post: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
