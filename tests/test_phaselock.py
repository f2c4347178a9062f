import math
from dataclasses import replace

import numpy as np
import pytest

from model.phaselock import Lock, lock_point, simulate_locked
from model.quantizer import Loop, chop_states, simulate, tone

LOCKED = Loop(f0_ratio=1.0, g=0.3, i_osc=0.65e-6, noise_density=0.0, lock=Lock())
PURE = replace(LOCKED, g=0.0, offset=0.0, mismatch=0.0)
SINE = tone(1500, 512e3, 2000.0, 0.0126)


def stepped_reference(loop, vin, steps_per_half=400):
    """The locked loop in fine time steps, each wrap placed by linear interpolation."""
    lock = loop.lock
    half = 0.5 / loop.fs
    dt = half / steps_per_half
    f0 = loop.f0_ratio * loop.fs
    base = 1 / (1 / f0 - loop.t_dead)
    rates = (base * (1 + loop.mismatch / 2), base * (1 - loop.mismatch / 2))
    gm_per_volt = loop.g / (2 * loop.full_scale)
    decay = math.exp(-dt / loop.tau)
    c_total = lock.c1 + lock.c2
    tau_f = lock.r * lock.c1 * lock.c2 / c_total
    filter_decay = math.exp(-dt / tau_f)
    charge, across = c_total * lock.vtune_start, 0.0
    phase, dead, toggle, wraps, detector = [0.0, 0.0], [0.0, 0.0], [0, 0], [0, 0], [0, 0]
    sum_node = 0.0
    high, low = chop_states(len(vin), loop.chop_clocks, loop.chop_edge)
    bits, mean_phase = [], []

    def vtune():
        return (charge + lock.c1 * across) / c_total

    def common(v):
        a = v / lock.knee
        return lock.i_lock / loop.i_osc * (2 * a + a * a)

    for k, value in enumerate(vin):
        dout = toggle[0] ^ toggle[1]
        bits.append(dout)
        theta = [wraps[side] + (loop.t_dead - dead[side]) * loop.fs if dead[side] > 0
                 else wraps[side] + loop.t_dead * loop.fs + phase[side] * (1 - loop.t_dead * loop.fs)
                 for side in (0, 1)]
        mean_phase.append(sum(theta) / 2 - k)
        for chop, dac_on in ((int(high[k]), True), (int(low[k]), False)):
            if not dac_on:
                detector = [min(state + 1, 1) for state in detector]
            sign = 1 - 2 * chop
            target = sign * value * gm_per_volt + gm_per_volt * loop.offset
            if dac_on:
                target -= loop.g * (2 * (dout ^ chop) - 1)
            for _ in range(steps_per_half):
                mean = target + (sum_node - target) * loop.tau / dt * (1 - decay)
                sum_node = target + (sum_node - target) * decay
                pump = lock.i_cp * (sum(state == 1 for state in detector)
                                    - sum(state == -1 for state in detector) - lock.sink)
                before = vtune()
                settled = pump * lock.r * lock.c1 / c_total
                charge += pump * dt
                across = settled + (across - settled) * filter_decay
                shared = (common(before) + common(vtune())) / 2
                for side, direction in ((0, 1), (1, -1)):
                    rate = rates[side] * (1 + shared + direction * sign * mean / 2)
                    left = dt
                    if dead[side] > 0:
                        used = min(dead[side], left)
                        dead[side] -= used
                        left -= used
                    while left > 0:
                        if phase[side] + rate * left >= 1:
                            left -= (1 - phase[side]) / rate
                            toggle[side] ^= 1
                            wraps[side] += 1
                            if detector[side] > -1:
                                # the step's pump charge assumed the old state for all of dt
                                detector[side] -= 1
                                charge -= lock.i_cp * left
                                across -= lock.i_cp * left / lock.c2
                            phase[side] = 0.0
                            used = min(loop.t_dead, left)
                            dead[side] = loop.t_dead - used
                            left -= used
                        else:
                            phase[side] += rate * left
                            left = 0.0
    return np.array(bits, dtype=np.uint8), np.array(mean_phase)


@pytest.mark.parametrize("settings", [
    dict(),
    dict(f0_ratio=0.85, g=0.45, t_dead=50e-9, lock=Lock(sink=0.4)),
])
def test_events_match_fine_time_steps(settings):
    loop = replace(LOCKED, **settings)
    vin = SINE[:160]
    bits, record = simulate(loop, vin, trace=True)
    reference_bits, reference_phase = stepped_reference(loop, vin)
    assert np.array_equal(bits, reference_bits)
    assert np.max(np.abs(record["c"] - reference_phase)) < 1e-5


def test_no_pump_current_is_the_free_running_loop():
    free = replace(LOCKED, f0_ratio=0.43, g=0.73, i_osc=0.22e-6, lock=None)
    idle = replace(free, lock=Lock(i_cp=1e-40, sink=0.0, i_lock=0.1e-6, gm=0.5e-6))
    assert np.array_equal(simulate(free, SINE), simulate(idle, SINE))


def test_zero_sink_locks_at_half_a_cycle():
    _, record = simulate(replace(PURE, lock=Lock(sink=0.0)), np.zeros(600), trace=True)
    assert abs(lock_point(record["c"][300:]) - 0.5) < 1e-3
    bits, record = simulate(replace(LOCKED, lock=Lock(sink=0.0)), np.zeros(2000), trace=True)
    assert abs(lock_point(record["c"][1500:]) - 0.5) < 0.01
    assert min(bits[1500:].mean(), 1 - bits[1500:].mean()) < 0.02


@pytest.mark.parametrize("sink", [0.2, 0.32, 0.5])
def test_sink_sets_the_lock_point(sink):
    _, record = simulate(replace(LOCKED, lock=Lock(sink=sink)), SINE, trace=True)
    assert abs(lock_point(record["c"][500:]) - (0.5 - sink / 2)) < 0.01


def test_pump_mismatch_moves_the_lock_point():
    loop = replace(LOCKED, lock=Lock(mismatch=np.array([0.0, 0.2])))
    _, record = simulate(loop, SINE, trace=True)
    shift = lock_point(record["c"][1, 500:]) - lock_point(record["c"][0, 500:])
    assert 0.025 < shift < 0.045


@pytest.mark.parametrize("f0_ratio", [0.75, 1.3, 1.9])
def test_pulls_in_from_far_off(f0_ratio):
    loop = replace(LOCKED, f0_ratio=f0_ratio)
    _, record = simulate(loop, np.zeros(400), trace=True)
    c = record["c"]
    assert abs(lock_point(c[250:]) - 0.337) < 0.01
    assert np.ptp(c[128:]) < 0.03


def test_half_rate_lock_alternates_by_half_a_cycle():
    loop = replace(LOCKED, f0_ratio=0.5, lock=Lock(sink=1.0, divide=2))
    _, record = simulate(loop, np.zeros(800), trace=True)
    c = record["c"][400:]
    assert abs(lock_point(c[::2]) - 0.25) < 0.02
    assert abs((c[1::2].mean() - c[::2].mean()) % 1 - 0.5) < 0.02


def test_vtune_noise_moves_the_mean_phase_and_is_seeded():
    loop = replace(PURE, lock=Lock(vtune_noise=np.array([0.0, 20e-6])))
    _, record = simulate(loop, np.zeros(1200), trace=True)
    quiet, noisy = (np.std(row[400:]) for row in record["c"])
    assert quiet < 1e-9 and noisy > 1e-3
    _, again = simulate(loop, np.zeros(1200), trace=True)
    assert np.array_equal(record["c"], again["c"])


def test_batched_loops_match_single_runs():
    sinks, gains = [0.25, 0.32, 0.45], [0.24, 0.3, 0.46]
    loop = replace(LOCKED, g=np.array(gains), lock=Lock(sink=np.array(sinks)))
    batch = simulate(loop, SINE[:600])
    for row, sink, g in zip(batch, sinks, gains):
        assert np.array_equal(row, simulate(replace(LOCKED, g=g, lock=Lock(sink=sink)), SINE[:600]))


def test_step_response_settles_on_the_new_lock_point():
    loop = replace(PURE, lock=Lock(step_clock=200, step_sink=-0.04))
    _, record = simulate(loop, np.zeros(600), trace=True)
    c = record["c"]
    assert abs(c[500:].mean() - c[100:200].mean() - 0.02) < 0.002


@pytest.mark.parametrize("lock", [
    Lock(i_cp=-30e-9),
    Lock(c1=0.0),
    Lock(r="1.5M"),
    Lock(law="cubic"),
    Lock(sink=2.5),
    Lock(sink=np.array([0.3, np.nan])),
    Lock(mismatch=1.5),
    Lock(vtune_noise=-1e-6),
    Lock(divide=0),
    Lock(i_lock=1e-6),
    Lock(vtune_start=-0.5),
    Lock(step_clock=-1),
    "square",
])
def test_bad_lock_raises(lock):
    with pytest.raises(ValueError):
        simulate(replace(LOCKED, lock=lock), np.zeros(16))


def test_trace_needs_the_lock():
    with pytest.raises(ValueError):
        simulate(replace(LOCKED, lock=None), np.zeros(16), trace=True)
    with pytest.raises(ValueError):
        simulate_locked(LOCKED, [])


def test_lock_point_refuses_garbage():
    for bad in ([], [0.3, np.nan], np.zeros((2, 3)), "0.34"):
        with pytest.raises(ValueError):
            lock_point(bad)
