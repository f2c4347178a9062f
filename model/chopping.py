"""Chopper states of the retimed CHOP."""

import numpy as np


def chop_states(clocks, chop_clocks=16, chop_edge="rise"):
    """Chopper state (0 straight, 1 crossed) in the high and low half of every clock."""
    if chop_clocks < 2 or chop_clocks % 2:
        raise ValueError("chop_clocks must be even and at least 2")
    half = chop_clocks // 2
    index = np.arange(clocks)
    high = (index // half) % 2
    if chop_edge == "rise":
        low = high
    elif chop_edge == "fall":
        low = ((index + 1) // half) % 2
    else:
        raise ValueError(f"chop_edge must be 'rise' or 'fall', got {chop_edge!r}")
    return high.astype(np.int8), low.astype(np.int8)
