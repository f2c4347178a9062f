import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_post", ROOT / "benches" / "loop_post.py")
loop_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_post)

TCLK = 1.953125e-6
VDD = 1.8
SETTLE = 40
COUNTED = 64
TCLOCK0 = 2e-6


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


def record(c=0.34, difference=0.68, density=0.75, extra_toggle=None, slow_n=0.0, pull_in=None):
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
               "pulsep": pulsep, "pulsen": pulsen, "vtune": np.full_like(time, 0.8)}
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
