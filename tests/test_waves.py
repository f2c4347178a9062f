import math

import numpy as np
import pytest

from tools import waves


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


def test_phases_between_wraps():
    wraps = np.array([0.0, 1.0, 3.0])
    assert np.allclose(waves.phases(wraps, [0.25, 2.0]), [0.25, 0.5])
    with pytest.raises(ValueError):
        waves.phases(wraps, [3.5])
    with pytest.raises(ValueError):
        waves.phases(wraps, [-0.1])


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
