import math
from dataclasses import replace

import numpy as np
import pytest

from model.quantizer import Loop, chop_states, simulate, tone
from tools import measure

QUIET = Loop(noise_density=0.0)
IDEAL = replace(QUIET, tau=0.0, t_dead=0.0, offset=0.0, mismatch=0.0)


def stepped_reference(loop, vin, steps_per_half=300):
    """The same loop in fine time steps, each wrap placed by linear interpolation."""
    half = 0.5 / loop.fs
    dt = half / steps_per_half
    f0 = loop.f0_ratio * loop.fs
    base = 1 / (1 / f0 - loop.t_dead)
    rates = (base * (1 + loop.mismatch / 2), base * (1 - loop.mismatch / 2))
    gm_per_volt = loop.g / (2 * loop.full_scale)
    decay = math.exp(-dt / loop.tau)
    phase, dead, toggle = [0.0, 0.0], [0.0, 0.0], [0, 0]
    sum_node = 0.0
    high, low = chop_states(len(vin), loop.chop_clocks, loop.chop_edge)
    bits = []

    for k, value in enumerate(vin):
        dout = toggle[0] ^ toggle[1]
        bits.append(dout)
        for chop, dac_on in ((int(high[k]), True), (int(low[k]), False)):
            sign = 1 - 2 * chop
            target = sign * value * gm_per_volt + gm_per_volt * loop.offset
            if dac_on:
                target -= loop.g * (2 * (dout ^ chop) - 1)
            for _ in range(steps_per_half):
                mean = target + (sum_node - target) * loop.tau / dt * (1 - decay)
                sum_node = target + (sum_node - target) * decay
                for side, direction in ((0, 1), (1, -1)):
                    rate = rates[side] * (1 + direction * sign * mean / 2)
                    left = dt
                    if dead[side] > 0:
                        used = min(dead[side], left)
                        dead[side] -= used
                        left -= used
                    while left > 0:
                        if phase[side] + rate * left >= 1:
                            left -= (1 - phase[side]) / rate
                            toggle[side] ^= 1
                            phase[side] = 0.0
                            used = min(loop.t_dead, left)
                            dead[side] = loop.t_dead - used
                            left -= used
                        else:
                            phase[side] += rate * left
                            left = 0.0
    return np.array(bits, dtype=np.uint8)


@pytest.mark.parametrize("settings", [
    dict(f0_ratio=0.43, g=0.73, t_dead=50e-9),
    dict(f0_ratio=0.97, g=1.0, t_dead=100e-9, chop_edge="fall"),
    dict(f0_ratio=0.12, g=0.3, t_dead=0.0, tau=300e-9, mismatch=0.01, offset=5e-3),
])
def test_events_match_fine_time_steps(settings):
    loop = replace(QUIET, **settings)
    vin = 0.015 * np.sin(2 * np.pi * np.arange(240) / 120)
    assert np.array_equal(simulate(loop, vin), stepped_reference(loop, vin))


@pytest.mark.parametrize("vin", [-0.01, -0.005, 0.0, 0.005, 0.01, 0.015])
def test_density_follows_input(vin):
    bits = simulate(IDEAL, np.full(4096 + 256, vin))[256:]
    assert measure.density_error(bits, vin) < 0.002


def test_positive_input_raises_density():
    loop = replace(QUIET, offset=0.0)
    up = simulate(loop, np.full(2048, 0.01))[256:].mean()
    down = simulate(loop, np.full(2048, -0.01))[256:].mean()
    assert up > 0.7 and down < 0.3


def test_batched_loops_match_single_runs():
    ratios, gains, dead = [0.27, 0.41, 0.77], [0.5, 0.73, 1.0], [0.0, 20e-9, 100e-9]
    vin = tone(600, 512e3, 1000.0, 0.012)
    batch = simulate(replace(QUIET, f0_ratio=np.array(ratios), g=np.array(gains),
                             t_dead=np.array(dead)), vin)
    assert batch.shape == (3, 600)
    for row, (ratio, g, t_dead) in zip(batch, zip(ratios, gains, dead)):
        assert np.array_equal(row, simulate(replace(QUIET, f0_ratio=ratio, g=g, t_dead=t_dead), vin))


def test_noise_is_seeded():
    vin = np.full(1000, 0.003)
    first = simulate(Loop(seed=5), vin)
    assert np.array_equal(first, simulate(Loop(seed=5), vin))
    assert not np.array_equal(first, simulate(Loop(seed=6), vin))


def test_chop_edges():
    high, low = chop_states(32, 16, "rise")
    assert list(np.flatnonzero(np.diff(high))) == [7, 15, 23]
    assert np.array_equal(high, low)
    high, low = chop_states(32, 16, "fall")
    assert list(np.flatnonzero(np.diff(low))) == [6, 14, 22, 30]
    assert low[7] != high[7] and low[6] == high[6]


def test_good_placement_beats_the_half_rate_hole():
    clocks = 2**14
    frequency = measure.coherent_tone(512e3, clocks, 100)
    loop = replace(QUIET, f0_ratio=np.array([0.39, 0.50]), g=np.array([0.73, 0.73]),
                   t_dead=np.array([20e-9, 20e-9]))
    bits = simulate(loop, tone(clocks + 256, 512e3, frequency, 0.02 * 10 ** (-4 / 20)))[:, 256:]
    good, hole = (measure.sndr(record, 512e3, frequency) for record in bits)
    assert good > 45 and hole < 30


@pytest.mark.parametrize("loop, vin", [
    (QUIET, []),
    (QUIET, [0.0, np.nan]),
    (QUIET, np.zeros((2, 4))),
    (replace(QUIET, chop_edge="middle"), np.zeros(16)),
    (replace(QUIET, f0_ratio=1.0, t_dead=2e-6), np.zeros(16)),
    (replace(QUIET, f0_ratio=-0.2), np.zeros(16)),
])
def test_bad_input_raises(loop, vin):
    with pytest.raises(ValueError):
        simulate(loop, vin)
