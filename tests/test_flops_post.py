import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "flops_post.py"
SPEC = importlib.util.spec_from_file_location("flops_post", SCRIPT)
flops_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flops_post)

VDD = 1.8


def record(extra_toggle=None, missed=None, pulses=20, first_p=4.3e-6):
    time = np.arange(0, 44e-6, 0.5e-9)
    columns = {"time": time}
    for side, first in (("p", first_p), ("n", 4.9e-6)):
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


@pytest.mark.parametrize("first_p", [
    4e-6 - 1e-9,                                            # 1 ns before tclock0
    44e-6 - flops_post.TOGGLE_LAG + 4e-9 - 19 * 1.9e-6,     # the last 4 ns after the window
])
def test_a_pulse_next_to_a_window_edge_is_no_fault(first_p):
    figures = flops_post.analyse(*record(first_p=first_p))
    assert figures["pulses_p"] == 19
    assert figures["toggle_faults"] == 0


@pytest.mark.parametrize("damage, named", [
    ("no settings", "flops_settings.txt"),
    ("no waves", "flops_waves.txt"),
    ("cut", "flops_waves.txt"),
    ("garbled", "flops_waves.txt"),
])
def test_a_bad_run_fails_with_one_line(tmp_path, damage, named):
    if damage != "no settings":
        (tmp_path / "flops_settings.txt").write_text(f"vdd {VDD} tclock0 4e-06 tend 4.4e-05\n")
    if damage in ("cut", "garbled"):
        columns, _ = record()
        rows = slice(0, 40000) if damage == "cut" else slice(0, 2000)
        data = np.column_stack([columns["time"]] + [columns[name] for name in flops_post.NAMES])[rows]
        lines = [" time " + " ".join(flops_post.NAMES)]
        lines += [" ".join(f"{value:.9g}" for value in row) for row in data]
        if damage == "garbled":
            lines[100] = lines[100][:5]
        (tmp_path / "flops_waves.txt").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip().splitlines()
    assert len(message) == 1, result.stderr
    assert named in message[0]
