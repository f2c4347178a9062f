import math

import numpy as np
import pytest

from model.phaselock import Lock, simulate_locked
from model.quantizer import Loop, tone
from tools import waves

PERIOD = 2e-6
TOP = 1.8
TRIP = 0.92


def time_phases(wraps, instants):
    """Time since the last wrap over the cycle's length, the readout the ramp replaces."""
    after = np.searchsorted(wraps, instants, side="right")
    return (instants - wraps[after - 1]) / (wraps[after] - wraps[after - 1])


def ramp_record(wraps, dead, bend=None, step=10e-9):
    """Timing node held at TOP for dead after each wrap, then falling to TRIP at the next
    wrap. With bend = (share of the ramp's time, slope ratio) the slope changes there."""
    time = np.arange(wraps[0] - PERIOD, wraps[-1] + PERIOD, step)
    node = np.full_like(time, TOP)
    for start, stop in zip(wraps[:-1], wraps[1:]):
        ramp = (time >= start + dead) & (time < stop)
        s = (time[ramp] - start - dead) / (stop - start - dead)
        if bend is None:
            fall = s
        else:
            at, ratio = bend
            fall = np.where(s < at, s, at + (s - at) * ratio) / (at + (1 - at) * ratio)
        node[ramp] = TOP - (TOP - TRIP) * fall
    return time, node


def test_crossings_of_a_sine_rising_and_falling():
    time = np.linspace(0.1e-6, 2e-6, 19001)
    value = 0.9 + 0.9 * np.sin(2 * math.pi * 1e6 * time)
    rising = waves.crossings(time, value, 0.9, rising=True)
    falling = waves.crossings(time, value, 0.9, rising=False)
    assert np.allclose(rising, [1e-6], atol=1e-10)
    assert np.allclose(falling, [0.5e-6, 1.5e-6], atol=1e-10)


def test_crossings_need_matching_records():
    with pytest.raises(ValueError):
        waves.crossings([0, 1, 2], [0, 1], 0.5)


def test_mean_phase_folds_onto_half_a_cycle():
    assert waves.mean_phase(0.68, 0.0) == pytest.approx(0.34)
    assert waves.mean_phase(0.68, 0.99) == pytest.approx(0.335)
    assert waves.mean_phase(0.0, 0.68) == pytest.approx(0.34)


def test_phase_distance_wraps_round():
    assert waves.phase_distance(0.49, 0.01) == pytest.approx(0.02)
    assert waves.phase_distance(0.30, 0.34) == pytest.approx(0.04)
    assert waves.phase_distance(0.34, 0.30) == pytest.approx(0.04)


def test_circular_mean_across_the_fold():
    assert waves.phase_distance(waves.circular_mean([0.49, 0.01]), 0.0) < 1e-9
    assert waves.circular_mean([0.30, 0.36]) == pytest.approx(0.33, abs=1e-3)


def test_settled_clock():
    distance = np.array([0.3, 0.2, 0.01, 0.05, 0.01, 0.0, 0.0, 0.0])
    assert waves.settled_clock(distance, 0.04, hold=4) == 4
    assert waves.settled_clock(distance, 0.04, hold=5) is None
    assert waves.settled_clock(np.zeros(6), 0.04, hold=6) == 0


def test_read_wrdata(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time a b\n 0 1 2\n 1e-9 3 4\n")
    columns = waves.read_wrdata(path, ("a", "b"))
    assert list(columns["b"]) == [2, 4]
    with pytest.raises(ValueError):
        waves.read_wrdata(path, ("a",))
    path.write_text(" time a b\n 0 1 2\n 1e-9 3 x\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(path, ("a", "b"))
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "missing.txt", ("a", "b"))


def test_unmatched_toggles():
    pulses = np.array([1.0, 2.0, 3.0, 4.0])
    good = pulses + 0.01
    assert waves.unmatched_toggles(pulses, good, lag=0.05) == 0
    assert waves.unmatched_toggles(pulses, good, lag=0.05, early=0.001) == 0
    assert waves.unmatched_toggles(pulses, np.append(good, 2.5), lag=0.05) == 1
    assert waves.unmatched_toggles(pulses, good[[0, 1, 3]], lag=0.05) == 1
    assert waves.unmatched_toggles(pulses, np.sort(np.append(good, 3.02)), lag=0.05) == 1
    assert waves.unmatched_toggles(pulses, good, lag=0.05, start=2.5) == 0
    assert waves.unmatched_toggles(pulses, pulses - 0.001, lag=0.05, early=0.005) == 0
    assert waves.unmatched_toggles(pulses, np.sort(np.append(good, 2.9)), lag=0.05, early=0.005) == 1


def test_a_straight_ramp_reads_the_time_since_the_wrap():
    wraps = np.arange(4) * PERIOD
    time, node = ramp_record(wraps, 40e-9)
    instants = np.array([0.3, 1.5, 2.9]) * PERIOD
    phase, dead = waves.ramp_phases(time, node, wraps, instants)
    assert np.allclose(phase, [0.3, 0.5, 0.9], atol=2e-4)
    assert np.allclose(dead, 0.02, atol=2e-4)


def test_a_bent_ramp_reads_its_charge():
    # slope doubles halfway through the ramp's time, so two thirds of the fall is left there
    wraps = np.arange(3) * PERIOD
    dead = 40e-9
    time, node = ramp_record(wraps, dead, bend=(0.5, 2.0))
    middle = dead + 0.5 * (PERIOD - dead)
    phase, _ = waves.ramp_phases(time, node, wraps, [middle, PERIOD + middle])
    assert np.allclose(phase, 0.02 + 0.98 / 3, atol=3e-4)
    assert time_phases(wraps, [middle])[0] == pytest.approx(0.51)


def test_an_instant_in_the_dead_window_reads_the_time_since_the_wrap():
    wraps = np.array([0.0, 1.0, 2.1]) * PERIOD
    time, node = ramp_record(wraps, 50e-9)
    phase, dead = waves.ramp_phases(time, node, wraps, [PERIOD + 22e-9, 30e-9])
    assert np.allclose(phase, [22e-9 / (1.1 * PERIOD), 0.015], atol=1e-6)
    assert np.allclose(dead, [50e-9 / (1.1 * PERIOD), 0.025], atol=2e-4)
    phase, dead = waves.ramp_phases(time, node, wraps, [PERIOD + 22e-9], period=PERIOD)
    assert phase[0] == pytest.approx(0.011, abs=1e-6)
    assert dead[0] == pytest.approx(0.025, abs=2e-4)


def test_the_reset_level_may_sit_above_the_ramp():
    # a kick at the switch's turn-off lifts the node for a few ns before the ramp
    wraps = np.arange(3) * PERIOD
    time, node = ramp_record(wraps, 40e-9, step=1e-9)
    kick = np.zeros_like(time)
    for wrap in wraps:
        after = np.maximum(time - wrap - 40e-9, 0.0)
        kick += np.where(time >= wrap + 40e-9, 0.01 * np.exp(-after / 3e-9), 0.0)
    phase, dead = waves.ramp_phases(time, node + kick, wraps, [0.5 * PERIOD])
    assert dead[0] == pytest.approx(0.02, abs=0.002)
    assert phase[0] == pytest.approx(0.5, abs=0.01)


def test_an_instant_after_the_reset_began_reads_a_whole_cycle():
    # the reset switch lifts the node for 0.6 ns before the pulse crosses at the wrap
    wraps = np.arange(4) * PERIOD
    step = 0.05e-9
    time, node = ramp_record(wraps, 40e-9, step=step)
    early = 0.6e-9
    for wrap in wraps[1:]:
        lifted = (time >= wrap - early) & (time < wrap)
        node[lifted] = TRIP + (TOP - TRIP) * (time[lifted] - wrap + early) / 2e-9
    instants = np.array([PERIOD - 0.1e-9, 2 * PERIOD - 0.4e-9, 3 * PERIOD - 0.7e-9])
    phase, _ = waves.ramp_phases(time, node, wraps, instants)
    assert phase[:2] == pytest.approx([1.0, 1.0])
    assert phase[2] == pytest.approx(1.0 - 0.7e-9 / (PERIOD - 40e-9) * 0.98, abs=1e-4)
    c = waves.mean_phase(phase, np.full(3, 0.66))
    assert np.all(waves.phase_distance(c, 0.33) < 1e-3)


def test_a_node_that_does_not_ramp_fails():
    wraps = np.arange(3) * PERIOD
    time = np.arange(-PERIOD, 3 * PERIOD, 10e-9)
    with pytest.raises(ValueError, match="no ramp"):
        waves.ramp_phases(time, np.full_like(time, TOP), wraps, [0.5 * PERIOD])
    _, node = ramp_record(wraps, 0.6 * PERIOD)
    with pytest.raises(ValueError, match="after its wrap"):
        waves.ramp_phases(time[:node.size], node, wraps, [0.5 * PERIOD])


def test_instants_outside_the_wraps_fail():
    wraps = np.arange(3) * PERIOD
    time, node = ramp_record(wraps, 40e-9)
    for instant in (-0.1 * PERIOD, 2.5 * PERIOD):
        with pytest.raises(ValueError, match="bracketed"):
            waves.ramp_phases(time, node, wraps, [instant])
    with pytest.raises(ValueError, match="wraps"):
        waves.ramp_phases(time, node, wraps[:1], [0.5 * PERIOD])
    with pytest.raises(ValueError, match="points"):
        waves.ramp_phases(time[::100], node[::100], wraps, [0.5 * PERIOD])


def node_from_model(record, lane, t_dead, depth=TOP - TRIP):
    """Timing node of one oscillator of the event model, on the model's grid, with its
    resets and ramp starts."""
    ramp = record["ramp"]
    wraps = record["wraps"][lane]
    time = np.concatenate([ramp["time"], wraps, wraps + 1e-9, wraps + t_dead])
    node = np.concatenate([TOP - depth * ramp["progress"][lane], np.full(wraps.size, TRIP),
                           np.full(2 * wraps.size, TOP)])
    order = np.argsort(time, kind="stable")
    return time[order], node[order]


@pytest.mark.parametrize("g", [0.25, 0.46])
def test_readout_follows_the_event_model(g):
    fs = 512e3
    t_dead = 50e-9
    loop = Loop(f0_ratio=1.0, g=g, i_osc=0.65e-6, noise_density=0.0, t_dead=t_dead, lock=Lock())
    clocks = 300
    _, record = simulate_locked(loop, tone(clocks, fs, 2000.0, 0.0126), trace=True, ramp_samples=16)
    clock = np.arange(100, clocks - 2)
    instants = clock / fs
    expected = record["c"][clock]

    # clocks on which N sits in its dead window
    in_dead = record["ramp"]["hold"][1][clock * 32] > 0
    assert 0.05 < in_dead.mean() < 0.5

    readings = {"clock": [], "own": [], "time": []}
    for lane in (0, 1):
        time, node = node_from_model(record, lane, t_dead)
        wraps = record["wraps"][lane]
        readings["clock"].append(waves.ramp_phases(time, node, wraps, instants, period=1 / fs)[0])
        readings["own"].append(waves.ramp_phases(time, node, wraps, instants)[0])
        readings["time"].append(time_phases(wraps, instants))
    error = {name: (waves.mean_phase(*phases) - expected + 0.25) % 0.5 - 0.25
             for name, phases in readings.items()}
    assert np.max(np.abs(error["clock"])) < 1e-3
    assert np.max(np.abs(error["own"])) < 3e-3
    assert np.ptp(error["time"]) > 0.025
    assert np.max(np.abs(error["clock"][in_dead])) < 1e-3


def test_phase_readout_does_not_care_which_oscillator_leads():
    wraps_early = np.arange(5) * PERIOD
    wraps_late = wraps_early + 0.3 * PERIOD
    time, early = ramp_record(wraps_early, 40e-9)
    late = np.interp(time - 0.3 * PERIOD, time, early)
    instants = np.array([1.2, 2.2, 3.2]) * PERIOD
    first = waves.mean_phase(waves.ramp_phases(time, early, wraps_early, instants)[0],
                             waves.ramp_phases(time, late, wraps_late, instants)[0])
    second = waves.mean_phase(waves.ramp_phases(time, late, wraps_late, instants)[0],
                              waves.ramp_phases(time, early, wraps_early, instants)[0])
    assert np.allclose(first, second)
    assert np.allclose(first, (0.2 + 0.9) / 2 % 0.5, atol=1e-3)


def test_toggle_window_follows_the_counted_pulses():
    pulses = np.array([0.999, 2.0, 3.0, 4.0, 5.004])
    lower, upper = waves.toggle_window(pulses, 1.0, 5.0, lag=0.02, early=0.001)
    assert lower == pytest.approx(1.019)
    assert upper == pytest.approx(5.0)
    assert waves.toggle_window(pulses, 1.0, 5.003, lag=0.02, early=0.001)[1] == pytest.approx(5.003)
    assert waves.toggle_window(pulses, 1.0, 5.01, lag=0.02, early=0.001)[1] == pytest.approx(5.024)
    assert waves.toggle_window(pulses, 0.99, 4.0, lag=0.02, early=0.001) == pytest.approx((0.99, 3.999))
    assert waves.toggle_window(pulses, 6.0, 7.0, lag=0.02) == pytest.approx((6.0, 7.0))


def test_unmatched_toggles_leave_out_pulses_just_outside_the_window():
    # one pulse 4 ns after the window's end and one 1 ns before its start, each toggling
    pulses = np.array([0.999, 2.0, 3.0, 4.0, 5.004]) * 1e-6
    toggles = pulses + 0.4e-9
    assert waves.unmatched_toggles(pulses, toggles, 20e-9, start=1e-6, stop=5e-6) == 0
    assert waves.unmatched_toggles(pulses, toggles[1:4], 20e-9, start=1e-6, stop=5e-6) == 0
    assert waves.unmatched_toggles(pulses, np.sort(np.append(toggles, 4.6e-6)), 20e-9,
                                   start=1e-6, stop=5e-6) == 1
    assert waves.unmatched_toggles(pulses, np.sort(np.append(toggles, 1.6e-6)), 20e-9,
                                   start=1e-6, stop=5e-6) == 1
    assert waves.unmatched_toggles(pulses, np.sort(np.append(toggles, 1.01e-6)), 20e-9,
                                   start=1e-6, stop=5e-6) == 0
