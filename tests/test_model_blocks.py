import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("model_blocks", Path(__file__).parent.parent / "benches" / "model_blocks.py")
model_blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_blocks)
BlockError = model_blocks.BlockError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def one_line_error(call, *arguments):
    with pytest.raises(BlockError) as raised:
        call(*arguments)
    message = str(raised.value)
    assert message and "\n" not in message
    return message


# gm sweep

def test_gm_sweep_reads_the_good_sample():
    values = model_blocks.gm_sweep(case("model_blocks_gm_sweep_good.txt"))
    assert len(values["gm_vin"]) == 25
    assert values["gm_vin"][12] == 0
    slope = np.polyfit(values["gm_vin"], values["gm_ip_c0"], 1)[0]
    assert slope == pytest.approx(2.6e-6, rel=1e-9)
    assert values["gm_in_c1"][0] == pytest.approx(3.3766200e-07)


def test_cut_gm_sweep_fails_on_its_broken_line():
    message = one_line_error(model_blocks.gm_sweep, case("model_blocks_gm_sweep_cut.txt"))
    assert "line 16 has 3 fields" in message


def test_garbled_gm_sweep_fails_on_its_broken_line():
    message = one_line_error(model_blocks.gm_sweep, case("model_blocks_gm_sweep_garbled.txt"))
    assert "line 10 is not numeric" in message


def test_gm_sweep_with_a_point_missing_fails():
    lines = case("model_blocks_gm_sweep_good.txt").splitlines()
    message = one_line_error(model_blocks.gm_sweep, "\n".join(lines[:-1]))
    assert "24 points, expected 25" in message


# pump currents

def test_pump_currents_read_the_good_sample():
    values = model_blocks.pump_currents(case("model_blocks_pumps_good.txt"))
    assert values["pump_offset"] == pytest.approx(4.76e-9)
    assert values["pump_up_p"] == pytest.approx(15.7e-9 + 4.76e-9)
    assert values["pump_dn_n"] == pytest.approx(26.2e-9 - 4.76e-9)


def test_cut_pump_currents_fail():
    assert "no data rows" in one_line_error(model_blocks.pump_currents, case("model_blocks_pumps_cut.txt"))


def test_garbled_pump_currents_fail():
    assert "not finite" in one_line_error(model_blocks.pump_currents, case("model_blocks_pumps_garbled.txt"))


# oscillator timing on drawn ramps

def ramps(windows, dead=20e-9, depth=0.9, step=2e-9):
    """vdda, ctrlp and ctrln of two ramps whose period changes at each window start.

    Each window is (start, period of P, period of N). A ramp waits dead at vdda after each
    wrap, then falls linearly to depth below vdda."""
    time_ = np.arange(0, windows[-1][0], step)
    columns = []
    for side in (1, 2):
        periods = np.array([window[side] for window in windows[:-1]])
        starts = np.array([window[0] for window in windows[:-1]])
        period = periods[np.searchsorted(starts, time_, side="right") - 1]
        phase = np.mod(np.concatenate([[0], np.cumsum(step / period[:-1])]), 1)
        share = dead / period
        columns.append(1.8 - np.clip((phase - share) / (1 - share), 0, None) * depth)
    return time_, columns


def wave_text(time_, columns):
    rows = [" time vdda ctrlp ctrln"]
    for index in range(len(time_)):
        rows.append(" ".join(f"{value:.12e}" for value in (time_[index], 1.8, columns[0][index], columns[1][index])))
    return "\n".join(rows)


def test_oscillator_sweep_times_one_period_a_window():
    periods_p = np.linspace(3.0e-6, 1.0e-6, 9)
    periods_n = periods_p * 1.001
    starts = np.concatenate([[0], np.cumsum(4.5 * periods_n)])
    windows = [(start, period_p, period_n) for start, period_p, period_n in zip(starts, periods_p, periods_n)]
    windows.append((starts[-1], 0, 0))
    time_, columns = ramps(windows)
    text = ["start_s current_a"]
    text += [f"{start:.12e} {current:.4e}" for start, current in zip(starts[:-1], np.linspace(0.4e-6, 1.1e-6, 9))]
    text.append(f"{time_[-1]:.12e} 0")
    values = model_blocks.oscillator_sweep("\n".join(text), wave_text(time_, columns))
    assert values["osc_fp"] == pytest.approx(1 / periods_p, rel=1e-6)
    assert values["osc_fn"] == pytest.approx(1 / periods_n, rel=1e-6)


def test_oscillator_sweep_needs_its_windows():
    message = one_line_error(model_blocks.oscillator_sweep, "start_s current_a\n0 4e-7\n1e-5 0", "t a b c\n0 1 1 1")
    assert "expected 9 windows" in message


def test_dead_window_is_wrap_to_restart():
    time_, columns = ramps([(0, 1.0e-6, 1.1e-6), (6e-6, 0, 0)], dead=25e-9)
    assert model_blocks.dead_window(wave_text(time_, columns)) == pytest.approx(25e-9, abs=3e-9)


# parameter file

def parameters():
    values = {name: 1e-9 for name in model_blocks.SCALARS}
    values.update({"fs": 512e3, "chop_clocks": 16, "vdd": 1.8})
    for axis, tables in model_blocks.TABLES.items():
        values[axis] = [0.1, 0.2, 0.3]
        for table in tables:
            values[table] = [1.0, 2.0, 3.0]
    return values


def read_back(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            continue
        name, *numbers = line.split()
        assert name not in values
        values[name] = [float(number) for number in numbers]
    return values


def test_writer_follows_the_format(tmp_path):
    path = tmp_path / "params.txt"
    model_blocks.write_params(path, parameters(), "tt\nsecond line")
    text = path.read_text()
    assert text.startswith("# tt\n# second line\n")
    assert text.endswith("\n")
    values = read_back(path)
    assert values["fs"] == [512e3]
    assert values["chop_clocks"] == [16]
    for axis, tables in model_blocks.TABLES.items():
        assert values[axis] == [0.1, 0.2, 0.3]
        for table in tables:
            assert len(values[table]) == len(values[axis])
    assert set(values) == set(parameters())


def test_writer_keeps_nine_digits(tmp_path):
    values = parameters()
    values["filter_r"] = 1495959.5912
    model_blocks.write_params(tmp_path / "params.txt", values, "")
    assert "filter_r 1495959.59\n" in (tmp_path / "params.txt").read_text()


@pytest.mark.parametrize("change, words", [
    (lambda values: values.pop("sum_tau"), "sum_tau is missing"),
    (lambda values: values.update(osc_fp=[1.0, 2.0]), "osc_fp has 2 values"),
    (lambda values: values.update(lock_vtune=[0.3, 0.2, 0.1]), "does not rise"),
    (lambda values: values.update(pfd_reset=float("nan")), "pfd_reset is not finite"),
    (lambda values: values.update(stray=1.0), "unknown names stray"),
    (lambda values: values.update(osc_dead=[1e-8, 2e-8]), "osc_dead must be a single value"),
])
def test_writer_refuses_a_bad_set(tmp_path, change, words):
    values = parameters()
    change(values)
    assert words in one_line_error(model_blocks.write_params, tmp_path / "params.txt", values, "")
    assert not (tmp_path / "params.txt").exists()


# decks

def test_deck_gets_header_netlist_and_params_after_its_title(tmp_path):
    source = tmp_path / "block.sp"
    source.write_text("block title\nr1 a 0 1k\n.end\n")
    text = model_blocks.deck_text(source, "/h/header.spice", "/n/cells.spice", {"vlock": 0.8495})
    assert text.splitlines() == ["block title", '.include "/h/header.spice"', '.include "/n/cells.spice"',
                                 ".param vlock = 0.8495", "r1 a 0 1k", ".end"]


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* empty\n")
    source = tmp_path / "broken.sp"
    source.write_text("broken\nv1 a 0 1\nx1 a 0 missing_cell\n.control\nop\n.endc\n.end\n")
    message = one_line_error(model_blocks.run_deck, "broken", tmp_path, tmp_path / "header.spice",
                             tmp_path / "cells.spice", None, source)
    assert message.startswith("broken: ")
