import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import rnm
from model.phaselock import Lock, lock_point
from model.quantizer import Loop, simulate, tone
from tools import measure

TYPICAL = Path(__file__).parent / "cases" / "model_params_tt.txt"
FS = 512e3
FULL_SCALE = 0.02

# the event model at the architecture's operating point
LOOP = Loop(f0_ratio=1.0, g=0.3, i_osc=0.65e-6, t_dead=50e-9, tau=100e-9, offset=2e-3,
            mismatch=0.0003, noise_density=4e-6 / math.sqrt(999),
            lock=Lock(i_cp=12e-9, sink=0.32, r=1.5e6, c1=16e-12, c2=0.9e-12, gm=2.3e-6,
                      i_lock=0.45e-6))


BUILD = {}


@pytest.fixture(scope="module", autouse=True)
def shared_build(tmp_path_factory):
    BUILD["folder"] = tmp_path_factory.mktemp("rnm-build")


def model_run(*args, **kwargs):
    """The model, compiled once for this module's tests."""
    kwargs.setdefault("build_dir", BUILD["folder"])
    return rnm.run(*args, **kwargs)


@pytest.fixture(scope="module")
def typical():
    return rnm.read_params(TYPICAL)


def test_typical_file_reads_back(tmp_path, typical):
    assert set(typical) == set(rnm.NAMES)
    copy = tmp_path / "copy.txt"
    rnm.write_params(copy, typical, "round trip")
    again = rnm.read_params(copy)
    for name in rnm.NAMES:
        assert np.allclose(again[name], typical[name], rtol=1e-11, atol=0)
    assert copy.read_text().startswith("# round trip\n")


@pytest.fixture(scope="module")
def slow_ramp(typical):
    """Mean input and density of each 256-clock stretch of a ramp across +-19.5 mV."""
    settle, stretch, stretches = 256, 256, 64
    ramp = np.linspace(-0.0195, 0.0195, stretch * stretches)
    vin = np.concatenate([np.full(settle, ramp[0]), ramp])
    bits = model_run(typical, ramp.size, vin=vin, settle=settle)
    density = bits.reshape(stretches, stretch).mean(axis=1)
    return ramp.reshape(stretches, stretch).mean(axis=1), density, stretch


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending rnm_ramp_step): the worst "
                   "256-clock stretch is 3.1 steps off, since the ideal line leaves out the loop's "
                   "own gain and offset and the phase difference spans more than one DAC step")
def test_ramp_density_within_a_step(slow_ramp):
    middle, density, stretch = slow_ramp
    ideal = (1 + middle / FULL_SCALE) / 2
    error = np.abs(density - ideal)
    assert error.max() <= 1 / stretch, f"worst stretch off by {error.max() * stretch:.2f} steps"


def test_ramp_density_follows_a_straight_line(slow_ramp):
    # Over N clocks the density can miss its line by the phase difference's whole span, the
    # locked window 2 - 4c plus one DAC step g, over the step: (2 - 4c + g) / (g N).
    middle, density, stretch = slow_ramp
    slope, intercept = np.polyfit(middle, density, 1)
    c, g = 0.34, 0.3
    bound = (2 - 4 * c + g) / (g * stretch)
    assert np.abs(density - intercept - slope * middle).max() <= bound
    assert slope * 2 * FULL_SCALE == pytest.approx(1.0, abs=0.02)
    assert intercept == pytest.approx(0.5, abs=0.01)


def test_sndr_matches_the_event_model(tmp_path):
    clocks, settle = 2**16, 256
    frequency = measure.coherent_tone(FS, clocks, 100)
    amplitude = FULL_SCALE * 10 ** (-4 / 20)
    params = rnm.event_model_params(LOOP)
    rnm.write_params(tmp_path / "event_model.txt", params, "event model at the operating point")

    bits = model_run(tmp_path / "event_model.txt", clocks, tone=(amplitude, frequency),
                   settle=settle, workdir=tmp_path / "run")
    reference = simulate(LOOP, tone(clocks + settle, FS, frequency, amplitude))[settle:]
    model_sndr = measure.sndr(bits, FS, frequency)
    reference_sndr = measure.sndr(reference, FS, frequency)
    assert model_sndr > 55
    assert abs(model_sndr - reference_sndr) < 1.0, (model_sndr, reference_sndr)


def test_follows_the_event_model_clock_by_clock():
    # no differential current at the start, where the two models start the sum node differently
    quiet = replace(LOOP, noise_density=0.0, offset=0.0, mismatch=0.0)
    bits, record = model_run(rnm.event_model_params(quiet), 300, trace=True)
    reference, lock = simulate(quiet, np.zeros(300), trace=True)
    assert np.array_equal(bits[:150], reference[:150])
    assert np.abs(record["c"][:150] - lock["c"][:150]).max() < 2e-3
    assert np.abs(record["vtune"][:150] - 0.85 - lock["vtune"][:150]).max() < 1e-3


@pytest.mark.parametrize("offset_share", [0.32, 0.2])
def test_lock_settles_where_the_pumps_put_it(typical, offset_share):
    params = dict(typical, pump_offset=offset_share * typical["pump_up_p"])
    _, record = model_run(params, 700, trace=True)
    c = record["c"]
    assert abs(lock_point(c[400:]) - rnm.lock_point_of(params)) < 0.01
    assert np.ptp(c[400:]) < 0.03
    assert abs(lock_point(c[128:]) - lock_point(c[400:])) < 0.02


def test_icarus_and_verilator_agree(typical, tmp_path):
    fast, fast_record = model_run(typical, 120, vin=0.004, trace=True, workdir=tmp_path / "verilator")
    slow, slow_record = model_run(typical, 120, vin=0.004, trace=True, workdir=tmp_path / "icarus",
                                simulator="icarus")
    assert np.array_equal(fast, slow)
    assert np.allclose(fast_record["c"], slow_record["c"], rtol=0, atol=1e-9)


def test_noise_is_seeded(typical):
    first = model_run(typical, 2000, vin=0.003, seed=3)
    assert np.array_equal(first, model_run(typical, 2000, vin=0.003, seed=3))
    assert not np.array_equal(first, model_run(typical, 2000, vin=0.003, seed=4))


def test_log_stays_off_standard_output(typical, tmp_path, capfd):
    model_run(typical, 50, workdir=tmp_path)
    captured = capfd.readouterr()
    assert captured.out == "" and captured.err == ""
    assert "clocks" in (tmp_path / rnm.LOG).read_text()


def test_simulation_failure_is_one_line(typical):
    # a frequency table that reaches zero above the currents the loop starts with
    params = dict(typical, osc_i=np.array([0.6e-6, 0.7e-6]), osc_fp=np.array([1e5, 5.2e5]),
                  osc_fn=np.array([1e5, 5.2e5]))
    with pytest.raises(RuntimeError) as error:
        model_run(params, 50)
    message = str(error.value)
    assert "\n" not in message and "frequency table" in message


def _lines(path):
    return path.read_text().splitlines()


@pytest.mark.parametrize("change, problem", [
    (lambda lines: [line for line in lines if not line.startswith("filter_c2 ")], "missing filter_c2"),
    (lambda lines: lines[: len(lines) // 2], "missing"),
    (lambda lines: lines + ["sum_pole 1e-7"], "unknown name sum_pole"),
    (lambda lines: [line.replace("filter_r 1500000", "filter_r 1.5M") for line in lines],
     "filter_r has a value that is not a number"),
    (lambda lines: [line + " 1e-7" if line.startswith("osc_fp ") else line for line in lines],
     "osc_fp has 30 values but its axis osc_i has 29"),
    (lambda lines: [line.replace("gm_vin -0.03 ", "gm_vin 0.03 ") for line in lines],
     "axis gm_vin is not ascending"),
    (lambda lines: [line for line in lines if not line.startswith("gm_")]
     + ["gm_vin -0.03 0 0.03"] + [f"{name} 1e-7 2e-7 3e-7" for name in rnm.TABLES["gm_vin"]],
     "gm_vin has 3 points"),
    (lambda lines: lines + ["fs 1e6"], "fs is given twice"),
    (lambda lines: [line.replace("pump_offset ", "pump_offset -") for line in lines],
     "pump_offset must be positive"),
    (lambda lines: ["fs"] + lines[1:], "has no value"),
])
def test_bad_parameter_file_names_the_problem(tmp_path, change, problem):
    path = tmp_path / "broken.txt"
    path.write_text("\n".join(change(_lines(TYPICAL))) + "\n")
    with pytest.raises(ValueError) as error:
        rnm.read_params(path)
    message = str(error.value)
    assert str(path) in message and problem in message and "\n" not in message


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        rnm.read_params(tmp_path / "absent.txt")
    with pytest.raises(ValueError, match="cannot read"):
        model_run(tmp_path / "absent.txt", 10)


@pytest.mark.parametrize("arguments", [
    dict(clocks=0),
    dict(clocks=10, settle=-1),
    dict(clocks=10, vin=np.zeros(3)),
    dict(clocks=10, vin=np.zeros(10), tone=(0.01, 100.0)),
    dict(clocks=10, tone=(0.01,)),
    dict(clocks=10, vin=math.nan),
    dict(clocks=10, simulator="spice"),
])
def test_bad_run_arguments(typical, arguments):
    with pytest.raises(ValueError):
        model_run(typical, **arguments)
