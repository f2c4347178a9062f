"""Model bench: block runs at the corner, then the model with a -4 dBFS tone near 100 Hz."""

import contextlib
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_blocks  # noqa: E402
from model import rnm  # noqa: E402
from tools import measure, post  # noqa: E402

CLOCKS = 2**17
SETTLE = 512            # clocks before the record; the model's lock settles in about 100
TONE_DBFS = -4.0
TONE_NEAR_HZ = 100.0
FULL_SCALE = 0.02
SEED = 1


def tone(fs):
    frequency = measure.coherent_tone(fs, CLOCKS, TONE_NEAR_HZ)
    return FULL_SCALE * 10 ** (TONE_DBFS / 20), frequency


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("model_bench: SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = time.monotonic()

    blocks = folder / "blocks"
    blocks.mkdir(parents=True, exist_ok=True)
    try:
        with open(blocks / "blocks.log", "w") as log, contextlib.redirect_stdout(log):
            params_path = model_blocks.corner(blocks)
    except (model_blocks.BlockError, OSError, ValueError) as error:
        sys.exit(f"model_bench: block runs: {error}")
    blocks_seconds = time.monotonic() - started

    try:
        params = rnm.read_params(params_path)
        amplitude, frequency = tone(params["fs"])
        bits = rnm.run(params, clocks=CLOCKS, tone=(amplitude, frequency), settle=SETTLE, seed=SEED,
                       workdir=folder / "model")
        figures = {
            "sndr_db": measure.sndr(bits, params["fs"], frequency),
            "sfdr_db": measure.sfdr(bits, params["fs"], frequency),
        }
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model_bench: model: {error}")

    figures["tone_hz"] = frequency
    figures["blocks_seconds"] = blocks_seconds
    figures["model_seconds"] = time.monotonic() - started - blocks_seconds
    post.print_figures(figures, ".5g")


if __name__ == "__main__":
    main()
