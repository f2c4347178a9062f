import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "phaselock_post.py"
SPEC = importlib.util.spec_from_file_location("phaselock_post", SCRIPT)
phaselock_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(phaselock_post)

TCLK = 1.953125e-6
VDD = 1.8
STEP = 80
AFTER = 40
TRAMP = 2e-6
TCLOCK0 = 3e-6


def timing_node(time, wraps, dead=30e-9, top=VDD, trip=VDD - 0.88):
    """Timing node held at top for dead after each wrap, then ramping straight down to trip
    at the next wrap (before the first wrap, a ramp of the first cycle's length)."""
    wraps = np.concatenate([[2 * wraps[0] - wraps[1]], wraps, [2 * wraps[-1] - wraps[-2]]])
    cycle = np.clip(np.searchsorted(wraps, time, side="right") - 1, 0, wraps.size - 2)
    start = wraps[cycle] + dead
    fall = np.clip((time - start) / (wraps[cycle + 1] - start), 0.0, 1.0)
    return top - (top - trip) * fall


def square(time, edges, width):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = VDD
    return value


def record(lock_tau=6.0, start_error=0.2, overshoot=0.2, settled=0.34, wobble=0.0):
    clocks = STEP + AFTER + 1
    time = np.arange(0, TCLOCK0 + (clocks - 0.5) * TCLK, 2e-9)
    rising = TCLOCK0 + np.arange(clocks) * TCLK
    k = np.arange(clocks)
    c = settled + start_error * np.exp(-k / lock_tau) + wobble * (-1.0) ** k
    difference = 0.4
    wraps_p = rising - np.mod(c + difference / 2, 1.0) * TCLK
    wraps_n = rising - np.mod(c - difference / 2, 1.0) * TCLK
    extra = rising[-1] + 0.6 * TCLK
    wraps_p = np.append(wraps_p, extra)
    wraps_n = np.append(wraps_n, extra + 0.1 * TCLK)

    # vtune flat per clock: 0.80 V, then a -20 mV step with the given overshoot
    per_clock = np.full(clocks, 0.80)
    per_clock[STEP:] = 0.78
    per_clock[STEP + 1] = 0.78 - 0.02 * overshoot
    per_clock[STEP + 2] = 0.78 - 0.01 * overshoot
    index = np.clip(np.searchsorted(rising, time, side="right") - 1, 0, clocks - 1)
    vtune = per_clock[index]

    columns = {"time": time, "clk": square(time, rising, TCLK / 2),
               "pulsep": square(time, wraps_p[wraps_p > 0], 5e-9),
               "pulsen": square(time, wraps_n[wraps_n > 0], 5e-9),
               "togglep": np.zeros_like(time), "togglen": np.zeros_like(time), "vtune": vtune,
               "outp": timing_node(time, wraps_p), "outn": timing_node(time, wraps_n)}
    settings = {"vdd": VDD, "tclk": TCLK, "tramp": TRAMP, "tclock0": TCLOCK0,
                "stepclock": STEP, "after": AFTER}
    return columns, settings


def test_pull_in_and_step():
    figures = phaselock_post.analyse(*record())
    assert figures["c_settled"] == pytest.approx(0.34, abs=2e-3)
    # 0.2 exp(-k/6) falls under 0.04 at k = 9.7, so clock 10, one clock after the ramp ends
    assert figures["lock_clocks"] == 11
    assert figures["overshoot_pct"] == pytest.approx(20, abs=0.5)
    assert figures["vtune_step_mv"] == pytest.approx(-20, abs=0.1)
    assert figures["c_ripple"] < 3e-3


def test_slower_pull_in_reads_more_clocks():
    fast = phaselock_post.analyse(*record(lock_tau=6.0))["lock_clocks"]
    slow = phaselock_post.analyse(*record(lock_tau=12.0))["lock_clocks"]
    assert slow > 1.8 * fast


def test_no_overshoot_reads_zero():
    assert phaselock_post.analyse(*record(overshoot=0.0))["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_never_settling_reads_not_locked():
    figures = phaselock_post.analyse(*record(wobble=0.12))
    assert figures["lock_clocks"] == phaselock_post.NOT_LOCKED
    assert figures["c_ripple"] > 0.05


def test_flat_vtune_fails():
    columns, settings = record()
    columns["vtune"] = np.full_like(columns["time"], 0.8)
    with pytest.raises(ValueError):
        phaselock_post.analyse(columns, settings)


def test_garbled_settings_fail(tmp_path):
    path = tmp_path / "phaselock_settings.txt"
    path.write_text("vdd 1.8 tclk 2e-6\n")
    with pytest.raises(ValueError):
        phaselock_post.read_settings(path)


def test_cut_record_fails():
    columns, settings = record()
    keep = columns["time"] < TCLOCK0 + (STEP + AFTER // 2) * TCLK
    with pytest.raises(ValueError, match="CLK rising edges"):
        phaselock_post.analyse({name: value[keep] for name, value in columns.items()}, settings)


def test_a_timing_node_without_ramps_fails():
    columns, settings = record()
    columns["outp"] = np.full_like(columns["time"], VDD)
    with pytest.raises(ValueError, match="no ramp"):
        phaselock_post.analyse(columns, settings)


def write_run(folder, settings=True, rows=None, garble=False):
    if settings:
        (folder / "phaselock_settings.txt").write_text(
            f"vdd {VDD} tclk {TCLK} tramp {TRAMP} tclock0 {TCLOCK0} stepclock {STEP} after {AFTER}\n")
    if rows is None:
        return
    columns, _ = record()
    data = np.column_stack([columns["time"]] + [columns[name] for name in phaselock_post.NAMES])[rows]
    lines = [" time " + " ".join(phaselock_post.NAMES)]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in data]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace(" ", " nan", 1)
    (folder / "phaselock_waves.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, named", [
    ("no settings", "phaselock_settings.txt"),
    ("no waves", "phaselock_waves.txt"),
    ("cut", "phaselock_waves.txt"),
    ("garbled", "phaselock_waves.txt"),
])
def test_a_bad_run_fails_with_one_line(tmp_path, damage, named):
    if damage == "no settings":
        write_run(tmp_path, settings=False)
    elif damage == "no waves":
        write_run(tmp_path)
    elif damage == "cut":
        write_run(tmp_path, rows=slice(0, 60000, 3))
    else:
        write_run(tmp_path, rows=slice(0, 20000, 3), garble=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip().splitlines()
    assert len(message) == 1, result.stderr
    assert named in message[0]
