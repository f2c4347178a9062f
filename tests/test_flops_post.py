import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flops_post", ROOT / "benches" / "flops_post.py")
flops_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flops_post)

VDD = 1.8


def record(extra_toggle=None, missed=None, pulses=20):
    time = np.arange(0, 44e-6, 0.5e-9)
    columns = {"time": time}
    for side, first in (("p", 4.3e-6), ("n", 4.9e-6)):
        edges = first + 1.9e-6 * np.arange(pulses)
        pulse = np.zeros_like(time)
        toggle = np.zeros_like(time)
        for index, edge in enumerate(edges):
            pulse[(time >= edge) & (time < edge + 12e-9)] = VDD
            if side == "p" and index == missed:
                continue
            flip = time >= edge + 0.4e-9
            toggle[flip] = VDD - toggle[flip]
        if side == "p" and extra_toggle is not None:
            flip = time >= extra_toggle
            toggle[flip] = VDD - toggle[flip]
        columns["pulse" + side] = pulse
        columns["toggle" + side] = toggle
    settings = {"vdd": VDD, "tclock0": 4e-6, "tend": 44e-6}
    return columns, settings


def test_clean_toggles_read_zero():
    figures = flops_post.analyse(*record())
    assert figures == {"pulses_p": 20, "pulses_n": 20, "toggle_faults": 0}


def test_a_flip_without_clock_and_a_missed_clock_are_counted():
    assert flops_post.analyse(*record(extra_toggle=10.0e-6))["toggle_faults"] == 1
    assert flops_post.analyse(*record(missed=5))["toggle_faults"] >= 1


def test_too_few_pulses_fail():
    with pytest.raises(ValueError):
        flops_post.analyse(*record(pulses=3))


def test_garbled_settings_fail(tmp_path):
    path = tmp_path / "flops_settings.txt"
    path.write_text("vdd 1.8 tend\n")
    with pytest.raises(ValueError):
        flops_post.read_settings(path)
