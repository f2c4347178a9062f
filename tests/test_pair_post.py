import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pair_post.py"
SPEC = importlib.util.spec_from_file_location("pair_post", SCRIPT)
pair_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pair_post)

CURRENTS = np.linspace(0.30e-6, 1.10e-6, 11)
HZ_PER_AMP = 512e3 / 0.65e-6


def write_table(folder, rows=11, bump=0.0, difference=0.0):
    """A sweep with straight P and N lines, N lower by difference (a share), and bump (Hz)
    added to N's middle point."""
    currents = CURRENTS[:rows]
    frequencyp = HZ_PER_AMP * currents
    frequencyn = HZ_PER_AMP * currents * (1 - difference)
    frequencyn[5] += bump
    lines = ["currentp_a frequencyp_hz currentn_a frequencyn_hz"]
    lines += [f"{a:.9g} {b:.9g} {a:.9g} {c:.9g}" for a, b, c in zip(currents, frequencyp, frequencyn)]
    (folder / "frequencies.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_straight_lines_read_their_centre_and_difference(tmp_path):
    write_table(tmp_path, difference=0.002)
    figures = pair_post.analyse(tmp_path)
    assert figures["f0_ratio"] == pytest.approx(0.999, abs=1e-6)
    assert figures["fp_minus_fn_pct"] == pytest.approx(0.2 / 0.999, abs=1e-5)
    assert figures["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-6)


def test_a_bent_point_reads_its_share_of_the_span(tmp_path):
    # one point off by e moves the fitted line at that point by e/11 (it sits at the mean)
    span = HZ_PER_AMP * np.ptp(CURRENTS)
    write_table(tmp_path, bump=0.001 * span)
    assert pair_post.analyse(tmp_path)["nonlinearity_pct"] == pytest.approx(0.1 * 10 / 11, rel=1e-4)


def test_main_prints_the_three_figures(tmp_path):
    write_table(tmp_path, difference=-0.001)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["nonlinearity_pct", "f0_ratio", "fp_minus_fn_pct"]
    assert float(result.stdout.splitlines()[2].split(" = ")[1]) == pytest.approx(-0.1, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing", "cut", "garbled", "empty", "negative"])
def test_a_bad_table_fails_with_one_line(tmp_path, damage):
    table = tmp_path / "frequencies.txt"
    if damage == "cut":
        write_table(tmp_path, rows=7)
    elif damage != "missing":
        write_table(tmp_path)
        lines = table.read_text().splitlines()
        if damage == "garbled":
            lines[4] = lines[4].replace(" ", " x", 1)
        elif damage == "empty":
            lines = lines[:1]
        else:
            lines[3] = "-" + lines[3]
        table.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip().splitlines()
    assert len(message) == 1, result.stderr
    assert "frequencies.txt" in message[0]


def test_no_folder_fails_with_one_line():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.strip() == "pair_post: SIGNOFF_DIR is not set"
