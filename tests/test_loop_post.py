import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "loop_post.py"
SPEC = importlib.util.spec_from_file_location("loop_post", SCRIPT)
loop_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_post)

TCLK = 1.953125e-6
VDD = 1.8
SETTLE = 40
COUNTED = 64
TCLOCK0 = 2e-6


def timing_node(time, wraps, dead=30e-9, top=VDD, trip=VDD - 0.88):
    """Timing node held at top for dead after each wrap, then ramping straight down to trip
    at the next wrap (before the first wrap, a ramp of the first cycle's length)."""
    wraps = np.concatenate([[2 * wraps[0] - wraps[1]], wraps, [2 * wraps[-1] - wraps[-2]]])
    cycle = np.clip(np.searchsorted(wraps, time, side="right") - 1, 0, wraps.size - 2)
    start = wraps[cycle] + dead
    fall = np.clip((time - start) / (wraps[cycle + 1] - start), 0.0, 1.0)
    return top - (top - trip) * fall


def square(time, edges_up, width, level=VDD):
    value = np.zeros_like(time)
    for edge in edges_up:
        value[(time >= edge) & (time < edge + width)] = level
    return value


def toggle_from(time, pulses, lag=0.4e-9):
    state = np.zeros_like(time)
    for edge in pulses:
        state[time >= edge + lag] = VDD - state[time >= edge + lag]
    return state


def record(c=0.34, difference=0.68, density=0.75, extra_toggle=None, slow_n=0.0, pull_in=None,
           bump=None):
    clocks = SETTLE + COUNTED + 1
    tend = TCLOCK0 + (clocks - 0.5) * TCLK
    time = np.arange(0, tend, 1e-9)
    rising = TCLOCK0 + np.arange(clocks) * TCLK
    clk = square(time, rising, TCLK / 2)

    # wraps placed so that the phases at CLK rising are c + D/2 and c - D/2
    first = np.arange(-1, clocks + 1)
    wraps_p = TCLOCK0 + (first - (c + difference / 2)) * TCLK
    wraps_n = TCLOCK0 + (first - (c - difference / 2)) * TCLK * (1 + slow_n)
    if pull_in is not None:
        # both oscillators 0.1 cycle late until clock pull_in, as during a pull-in
        wraps_p = np.where(first < pull_in, wraps_p + 0.1 * TCLK, wraps_p)
        wraps_n = np.where(first < pull_in, wraps_n + 0.1 * TCLK, wraps_n)
    if bump is not None:
        # both oscillators' wraps just before CLK rising edge bump[0] late by bump[1] cycle
        wraps_p = np.where(first == bump[0], wraps_p + bump[1] * TCLK, wraps_p)
        wraps_n = np.where(first == bump[0], wraps_n + bump[1] * TCLK, wraps_n)
    wraps_p = wraps_p[wraps_p > 0]
    wraps_n = wraps_n[wraps_n > 0]
    pulsep = square(time, wraps_p, 5e-9)
    pulsen = square(time, wraps_n, 5e-9)
    togglep = toggle_from(time, wraps_p)
    if extra_toggle is not None:
        togglep[time >= extra_toggle] = VDD - togglep[time >= extra_toggle]
    togglen = toggle_from(time, wraps_n)

    # DOUT: a repeating pattern of the given density, changing just after CLK rising
    pattern = (np.arange(clocks) % 4) < round(4 * density)
    dout = np.zeros_like(time)
    for k, bit in enumerate(pattern):
        if bit:
            dout[(time >= rising[k] + 1e-9) & (time < rising[k] + TCLK + 1e-9)] = VDD
    columns = {"time": time, "clk": clk, "dout": dout, "togglep": togglep, "togglen": togglen,
               "pulsep": pulsep, "pulsen": pulsen, "vtune": np.full_like(time, 0.8),
               "outp": timing_node(time, wraps_p), "outn": timing_node(time, wraps_n)}
    settings = {"vin": 0.01, "vdd": VDD, "tclk": TCLK, "tclock0": TCLOCK0,
                "settle": SETTLE, "counted": COUNTED}
    return columns, settings


def test_locked_loop_reads_its_density():
    figures = loop_post.analyse(*record())
    assert figures["density"] == pytest.approx(0.75)
    assert figures["density_error"] == pytest.approx(0.0)
    assert figures["c_mean"] == pytest.approx(0.34, abs=1e-3)
    assert figures["pulses_p"] == figures["toggles_p"] == COUNTED
    assert figures["fp_khz"] == pytest.approx(512, rel=1e-3)
    assert figures["toggles_agree"] == 1
    assert figures["phase_locked"] == 1


def test_pull_in_before_the_hold_window_counts():
    figures = loop_post.analyse(*record(pull_in=SETTLE - loop_post.LOCK_HOLD - 2))
    assert figures["phase_locked"] == 1
    assert figures["density_error"] == pytest.approx(0.0)


def test_pull_in_inside_the_hold_window_voids_the_figure():
    figures = loop_post.analyse(*record(pull_in=SETTLE - 2))
    assert figures["phase_locked"] == 0
    assert figures["density_error"] == 1.0


def test_density_error_follows_the_sign_of_vin():
    columns, settings = record(density=0.25)
    assert loop_post.analyse(columns, settings)["density_error"] == pytest.approx(0.5)
    settings["vin"] = -0.01
    assert loop_post.analyse(columns, settings)["density_error"] == pytest.approx(0.0)


def test_false_toggle_voids_the_figure():
    start = TCLOCK0 + (SETTLE + 10.5) * TCLK
    figures = loop_post.analyse(*record(extra_toggle=start))
    assert figures["toggles_agree"] == 0
    assert figures["density_error"] == 1.0


def test_slipping_oscillator_voids_the_figure():
    figures = loop_post.analyse(*record(slow_n=0.05))
    assert figures["density_error"] == 1.0


def test_garbled_settings_fail(tmp_path):
    path = tmp_path / "loop_settings.txt"
    path.write_text("vin 0 vdd 1.8 tclk\n")
    with pytest.raises(ValueError):
        loop_post.read_settings(path)


def test_short_window_fails():
    columns, settings = record()
    settings["counted"] = COUNTED + 8
    with pytest.raises(ValueError):
        loop_post.analyse(columns, settings)


@pytest.mark.parametrize("edge, offset, counted", [(SETTLE + COUNTED, 4e-9, COUNTED - 1),
                                                    (SETTLE, -1e-9, COUNTED)])
def test_a_pulse_next_to_a_window_edge_keeps_a_clean_run(edge, offset, counted):
    # P wraps 0.01 cycle before CLK rising, but the wrap at one window edge moves to offset
    # from it, with its toggle edge
    columns, settings = record(c=0.3, difference=-0.58, bump=(edge, 0.01 + offset / TCLK))
    pulses = loop_post.waves.crossings(columns["time"], columns["pulsep"], VDD / 2)
    edge_time = TCLOCK0 + edge * TCLK
    assert np.min(np.abs(pulses - edge_time - offset)) < 1e-9
    figures = loop_post.analyse(columns, settings)
    assert figures["toggles_agree"] == 1
    assert figures["toggles_p"] == figures["pulses_p"] == counted
    assert figures["phase_locked"] == 1


@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_spread_reads_the_worst_clock_either_way(shift):
    # Both wraps before one counted clock come 0.02 cycle late (early). An oscillator at
    # phase p there reads (1 - p) of that lower (higher) at that clock and p of it a clock
    # earlier, so with P at 0.54 and N at 0.14 the mean moves by 0.66 and 0.34 of it.
    figures = loop_post.analyse(*record(difference=0.4, bump=(SETTLE + 20, shift)))
    assert figures["c_spread"] == pytest.approx(0.66 * 0.02, abs=3e-4)
    assert figures["c_mean"] == pytest.approx(0.34, abs=1e-3)
    assert figures["phase_locked"] == 1


def test_cut_record_fails():
    columns, settings = record()
    keep = columns["time"] < TCLOCK0 + (SETTLE + COUNTED // 2) * TCLK
    with pytest.raises(ValueError, match="expected 64"):
        loop_post.analyse({name: value[keep] for name, value in columns.items()}, settings)


def test_a_timing_node_without_ramps_fails():
    columns, settings = record()
    columns["outn"] = np.full_like(columns["time"], VDD)
    with pytest.raises(ValueError, match="no ramp"):
        loop_post.analyse(columns, settings)


def write_run(folder, settings=True, rows=None, garble=False):
    if settings:
        (folder / "loop_settings.txt").write_text(
            f"vin 0.01 vdd {VDD} tclk {TCLK} tclock0 {TCLOCK0} settle {SETTLE} counted {COUNTED}\n")
    if rows is None:
        return
    columns, _ = record()
    data = np.column_stack([columns["time"]] + [columns[name] for name in loop_post.NAMES])[rows]
    lines = [" time " + " ".join(loop_post.NAMES)] + [" ".join(f"{value:.9g}" for value in row) for row in data]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2][:12]
    (folder / "loop_waves.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("damage, named", [
    ("no settings", "loop_settings.txt"),
    ("no waves", "loop_waves.txt"),
    ("cut", "loop_waves.txt"),
    ("garbled", "loop_waves.txt"),
])
def test_a_bad_run_fails_with_one_line(tmp_path, damage, named):
    if damage == "no settings":
        write_run(tmp_path, settings=False)
    elif damage == "no waves":
        write_run(tmp_path)
    elif damage == "cut":
        write_run(tmp_path, rows=slice(0, 90000, 7))
    else:
        write_run(tmp_path, rows=slice(0, 20000, 7), garble=True)
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip().splitlines()
    assert len(message) == 1, result.stderr
    assert named in message[0]
