import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).parent.parent / "benches" / "oscillator_post.py"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def write(folder, rows):
    lines = ["current_a frequencyp_hz frequencyn_hz"] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (folder / "frequencies.txt").write_text("\n".join(lines) + "\n")


def test_worst_of_the_two_oscillators(tmp_path):
    current = np.linspace(0.1e-6, 0.35e-6, 11)
    straight = 3.6e11 * current
    bent = straight + 2e3 * ((current - 0.225e-6) / 0.125e-6) ** 2
    write(tmp_path, zip(current, straight, bent))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("=")[1])
    write(tmp_path, zip(current, bent, straight))
    swapped = float(run(tmp_path).stdout.split("=")[1])
    assert value == swapped > 1.0


def test_short_table_fails(tmp_path):
    current = np.linspace(0.1e-6, 0.35e-6, 10)
    write(tmp_path, zip(current, current, current))
    assert run(tmp_path).returncode != 0


def test_missing_table_fails(tmp_path):
    assert run(tmp_path).returncode != 0
