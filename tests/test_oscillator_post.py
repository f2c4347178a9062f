import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).parent.parent / "benches" / "oscillator_post.py"
CURRENT = np.linspace(0.3e-6, 1.1e-6, 11)


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return done, figures


def write(folder, currentp, frequencyp, currentn, frequencyn, spare=None):
    spare = np.full(len(currentp), 1e-6) if spare is None else spare
    rows = zip(currentp, frequencyp, currentn, frequencyn, spare)
    lines = ["currentp_a frequencyp_hz currentn_a frequencyn_hz spare_s"]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (folder / "frequencies.txt").write_text("\n".join(lines) + "\n")


def test_straight_lines_give_ratio_and_mismatch(tmp_path):
    gain = 512e3 / 0.65e-6
    write(tmp_path, CURRENT, gain * CURRENT, CURRENT, 0.99 * gain * CURRENT)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert abs(figures["f0_ratio"] - 0.995) < 1e-4
    assert abs(figures["mismatch_pct"] - 100 * 0.01 / 0.995) < 1e-3
    assert figures["nonlinearity_pct"] < 1e-3


def test_mismatch_taken_at_equal_current(tmp_path):
    # N runs on 3 % more current along the same line, so the oscillators match
    gain = 512e3 / 0.65e-6
    write(tmp_path, CURRENT, gain * CURRENT, 1.03 * CURRENT, gain * 1.03 * CURRENT)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert abs(figures["mismatch_pct"]) < 1e-3
    write(tmp_path, 1.03 * CURRENT, 1.02 * gain * 1.03 * CURRENT, CURRENT, gain * CURRENT)
    done, figures = run(tmp_path)
    assert abs(figures["mismatch_pct"] - 100 * 0.02 / 1.01) < 1e-3


def test_worst_of_the_two_oscillators(tmp_path):
    straight = 7.9e11 * CURRENT
    bent = straight + 3e4 * ((CURRENT - 0.7e-6) / 0.4e-6) ** 2
    write(tmp_path, CURRENT, straight, CURRENT, bent)
    value = run(tmp_path)[1]["nonlinearity_pct"]
    write(tmp_path, CURRENT, bent, CURRENT, straight)
    swapped = run(tmp_path)[1]["nonlinearity_pct"]
    assert value == swapped > 1.0


def test_short_table_fails(tmp_path):
    write(tmp_path, CURRENT[:10], CURRENT[:10], CURRENT[:10], CURRENT[:10])
    assert run(tmp_path)[0].returncode != 0


def test_lock_current_outside_the_sweep_fails(tmp_path):
    low = np.linspace(0.1e-6, 0.6e-6, 11)
    write(tmp_path, low, 7.9e11 * low, low, 7.9e11 * low)
    assert run(tmp_path)[0].returncode != 0


def test_garbled_table_fails(tmp_path):
    (tmp_path / "frequencies.txt").write_text("currentp_a frequencyp_hz currentn_a frequencyn_hz spare_s\n1 2 x 4 5\n")
    assert run(tmp_path)[0].returncode != 0


def test_missing_table_fails(tmp_path):
    assert run(tmp_path)[0].returncode != 0


def test_bent_line_read_at_equal_current(tmp_path):
    # a cubic bend that a chord between neighbours would misread by about 0.02 %
    def frequency(current):
        x = (current - 0.7e-6) / 0.4e-6
        return 7.9e11 * current + 2e4 * x**2 - 5e3 * x**3
    shifted = 1.04 * CURRENT
    write(tmp_path, CURRENT, frequency(CURRENT), shifted, frequency(shifted))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert abs(figures["mismatch_pct"]) < 1e-5
    assert abs(figures["f0_ratio"] - frequency(0.65e-6) / 512e3) < 1e-4


def test_window_timed_past_its_end_fails(tmp_path):
    spare = np.full(11, 1e-6)
    spare[1] = -2e-7
    write(tmp_path, CURRENT, 7.9e11 * CURRENT, CURRENT, 7.9e11 * CURRENT, spare)
    done = run(tmp_path)[0]
    assert done.returncode != 0
    assert "[2]" in done.stderr


def test_four_column_table_of_the_pair_bench(tmp_path):
    import importlib.util

    import pytest
    spec = importlib.util.spec_from_file_location("oscillator_post", SCRIPT)
    oscillator_post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(oscillator_post)
    current = np.linspace(0.3e-6, 1.1e-6, oscillator_post.POINTS)
    frequency = 512e3 * current / 0.65e-6
    table = tmp_path / "frequencies.txt"
    rows = "\n".join(f"{i} {f} {i} {f}" for i, f in zip(current, frequency))
    table.write_text("currentp_a frequencyp_hz currentn_a frequencyn_hz\n" + rows + "\n")
    results = oscillator_post.figures(table, spare=False)
    assert results["f0_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert results["mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(SystemExit):
        oscillator_post.figures(table)
