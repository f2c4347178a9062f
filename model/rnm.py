"""Driver of the real-number SystemVerilog model of the loop (model/sv)."""

import hashlib
import math
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "model" / "sv"
TOP = "rnm_tb"
LOG = "rnm.log"

SCALARS = (
    "fs", "chop_clocks", "vdd",
    "dac_hi_p_c0", "dac_hi_n_c0", "dac_hi_p_c1", "dac_hi_n_c1",
    "dac_lo_p_c0", "dac_lo_n_c0", "dac_lo_p_c1", "dac_lo_n_c1",
    "dac_rise_delay", "dac_fall_delay", "sum_tau", "osc_dead",
    "pump_up_p", "pump_dn_p", "pump_up_n", "pump_dn_n", "pump_offset", "pfd_reset",
    "filter_r", "filter_c1", "filter_c2", "vtune_start",
    "noise_input", "noise_vtune",
)
OPTIONAL = {"noise_vtune": 0.0}
TABLES = {
    "gm_vin": ("gm_ip_c0", "gm_in_c0", "gm_ip_c1", "gm_in_c1"),
    "lock_vtune": ("lock_ip", "lock_in"),
    "osc_i": ("osc_fp", "osc_fn"),
}
TABLE_NAMES = tuple(name for axis, values in TABLES.items() for name in (axis, *values))
NAMES = SCALARS + TABLE_NAMES
POSITIVE = ("fs", "vdd", "pump_up_p", "pump_dn_p", "pump_up_n", "pump_dn_n", "pump_offset",
            "filter_r", "filter_c1", "filter_c2")
NOT_NEGATIVE = ("dac_rise_delay", "dac_fall_delay", "sum_tau", "osc_dead", "pfd_reset",
                "noise_input", "noise_vtune")
TABLE_SIZE = 1024
GM_POINTS = 5
GM_RANGE = 0.025


def _check(values, where):
    """Validate a parameter set; every problem is one line naming where it came from."""
    def fail(problem):
        raise ValueError(f"{where}: {problem}")

    missing = [name for name in NAMES if name not in values and name not in OPTIONAL]
    if missing:
        fail(f"missing {', '.join(missing)}")
    unknown = [name for name in values if name not in NAMES]
    if unknown:
        fail(f"unknown name {', '.join(unknown)}")

    checked = {}
    for name in NAMES:
        raw = values.get(name, OPTIONAL.get(name))
        try:
            array = np.asarray(raw, dtype=float)
        except (TypeError, ValueError):
            fail(f"{name} is not a number")
        if not np.all(np.isfinite(array)):
            fail(f"{name} is not a finite number")
        if name in TABLE_NAMES:
            if array.ndim != 1 or array.size < 2:
                fail(f"{name} must be a table of at least 2 values")
            if array.size > TABLE_SIZE:
                fail(f"{name} has {array.size} values, at most {TABLE_SIZE} are allowed")
            checked[name] = array
        else:
            if array.size != 1:
                fail(f"{name} must be a single number, got {array.size} values")
            checked[name] = float(array.reshape(-1)[0])

    for axis, tables in TABLES.items():
        if np.any(np.diff(checked[axis]) <= 0):
            fail(f"axis {axis} is not ascending")
        for table in tables:
            if checked[table].size != checked[axis].size:
                fail(f"{table} has {checked[table].size} values but its axis {axis} has "
                     f"{checked[axis].size}")
    gm_vin = checked["gm_vin"]
    if gm_vin.size < GM_POINTS:
        fail(f"gm_vin has {gm_vin.size} points, at least {GM_POINTS} are needed")
    if gm_vin[0] > -GM_RANGE or gm_vin[-1] < GM_RANGE:
        fail(f"gm_vin must cover at least +-{GM_RANGE * 1e3:g} mV")

    for name in POSITIVE:
        if checked[name] <= 0:
            fail(f"{name} must be positive, got {checked[name]:g}")
    for name in NOT_NEGATIVE:
        if checked[name] < 0:
            fail(f"{name} must not be negative, got {checked[name]:g}")
    chop = checked["chop_clocks"]
    if chop != round(chop) or chop < 2 or round(chop) % 2:
        fail(f"chop_clocks must be an even whole number of at least 2, got {chop:g}")
    checked["chop_clocks"] = int(round(chop))
    half = 0.5 / checked["fs"]
    for name in ("dac_rise_delay", "dac_fall_delay"):
        if checked[name] >= half:
            fail(f"{name} must be shorter than a half clock")
    for name in ("osc_fp", "osc_fn"):
        period = 1.0 / np.where(checked[name] > 0, checked[name], np.nan)
        if not np.all(period > checked["osc_dead"]):
            fail(f"{name} must be positive with a period longer than osc_dead")
    return checked


def read_params(path):
    """Parameter file to a checked dict: floats, chop_clocks an int, tables numpy arrays."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the parameter file ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        name, numbers = fields[0], fields[1:]
        if not numbers:
            raise ValueError(f"{path}:{number}: {name} has no value")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        try:
            parsed = [float(field) for field in numbers]
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} has a value that is not a number") from None
        values[name] = parsed if name in TABLE_NAMES else (parsed[0] if len(parsed) == 1 else parsed)
    return _check(values, path)


def write_params(path, values, comment=""):
    """Write a parameter set in the file format that read_params reads."""
    checked = _check(values, "write_params")
    lines = [f"# {line}".rstrip() for line in comment.splitlines()]
    for name in NAMES:
        value = checked[name]
        if name in TABLE_NAMES:
            lines.append(f"{name} " + " ".join(f"{item:.12g}" for item in value))
        else:
            lines.append(f"{name} {value:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def event_model_params(loop, vtune_nominal=0.85, vdd=1.8):
    """The parameter set of the loop that model.quantizer.Loop (with its Lock) describes.

    vtune in the file is absolute, so the event model's lock point is placed at vtune_nominal,
    and its square-law sinks are tabulated against that. The pumps have no clear pulse."""
    lock = loop.lock
    if lock is None:
        raise ValueError("the loop needs a Lock")
    if lock.law != "square" or lock.divide != 1 or lock.step_clock:
        raise ValueError("only a square-law lock at f0 = fs without a step is converted")
    for name in ("f0_ratio", "g", "t_dead"):
        if np.ndim(getattr(loop, name)):
            raise ValueError(f"loop.{name} must be a single value")
    for name in ("sink", "mismatch", "vtune_noise"):
        if np.ndim(getattr(lock, name)):
            raise ValueError(f"lock.{name} must be a single value")
    if loop.chop_edge != "rise":
        raise ValueError("only the retimed chopper (chop_edge 'rise') is converted")

    i_osc = loop.i_osc
    g = float(loop.g)
    gm_per_volt = g / (2 * loop.full_scale)
    offset = gm_per_volt * loop.offset
    gm_vin = np.linspace(-0.03, 0.03, 13)
    values = {
        "fs": loop.fs, "chop_clocks": loop.chop_clocks, "vdd": vdd,
        "gm_vin": gm_vin,
        "gm_ip_c0": i_osc * (1 + (gm_vin * gm_per_volt + offset) / 2) - lock.i_lock,
        "gm_in_c0": i_osc * (1 - (gm_vin * gm_per_volt + offset) / 2) - lock.i_lock,
        "gm_ip_c1": i_osc * (1 + (gm_vin * gm_per_volt - offset) / 2) - lock.i_lock,
        "gm_in_c1": i_osc * (1 - (gm_vin * gm_per_volt - offset) / 2) - lock.i_lock,
        "dac_rise_delay": 0.0, "dac_fall_delay": 0.0, "sum_tau": loop.tau,
    }

    # steer 1 takes g/2 of I_osc from P and gives it to N, crossed when CHOP is high
    step = g / 2 * i_osc
    values.update(dac_hi_p_c0=-step, dac_hi_n_c0=step, dac_hi_p_c1=step, dac_hi_n_c1=-step,
                  dac_lo_p_c0=step, dac_lo_n_c0=-step, dac_lo_p_c1=-step, dac_lo_n_c1=step)

    threshold = vtune_nominal - lock.knee
    lock_vtune = np.linspace(0.0, vdd, 361)
    sink = lock.i_lock * (np.maximum(lock_vtune - threshold, 0.0) / lock.knee) ** 2
    values.update(lock_vtune=lock_vtune, lock_ip=sink, lock_in=sink)

    f0 = float(loop.f0_ratio) * loop.fs
    base = 1.0 / (1.0 / f0 - float(loop.t_dead))
    osc_i = np.linspace(0.05, 3.0, 60) * i_osc
    for name, share in (("osc_fp", 1 + loop.mismatch / 2), ("osc_fn", 1 - loop.mismatch / 2)):
        ramp = base * share * osc_i / i_osc
        values[name] = 1.0 / (1.0 / ramp + float(loop.t_dead))
    values.update(osc_i=osc_i, osc_dead=float(loop.t_dead))

    mismatch = float(lock.mismatch)
    values.update(pump_up_p=lock.i_cp * (1 + mismatch / 2), pump_dn_p=lock.i_cp * (1 - mismatch / 2),
                  pump_up_n=lock.i_cp * (1 + mismatch / 2), pump_dn_n=lock.i_cp * (1 - mismatch / 2),
                  pump_offset=lock.i_cp * float(lock.sink), pfd_reset=0.0,
                  filter_r=lock.r, filter_c1=lock.c1, filter_c2=lock.c2,
                  vtune_start=vtune_nominal + lock.vtune_start,
                  noise_input=loop.noise_density, noise_vtune=float(lock.vtune_noise))
    return _check(values, "event_model_params")


def lock_point_of(params):
    """Mean phase c at CLK rising that the static pump balance implies.

    Each UP pulse runs from CLK falling to its oscillator's wrap, (0.5 - c) T on average, and
    each clear pulse adds (UP - DN) pfd_reset, against the offset sink's whole clock."""
    values = params if isinstance(params, dict) else read_params(params)
    values = _check(values, "lock_point_of")
    up = values["pump_up_p"] + values["pump_up_n"]
    clear = (values["pump_up_p"] - values["pump_dn_p"] + values["pump_up_n"] - values["pump_dn_n"])
    return 0.5 - (values["pump_offset"] - clear * values["pfd_reset"] * values["fs"]) / up


def _sources():
    files = sorted(SOURCES.glob("*.sv"))
    package = SOURCES / "rnm_params.sv"
    return [package] + [path for path in files if path != package]


def _tool_version(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError:
        return None
    return (result.stdout + result.stderr).strip().splitlines()[0] if result.returncode == 0 else None


def _fail(problem, log):
    raise RuntimeError(f"rnm: {problem}; see {log}")


def _build(simulator, log, cache):
    """Compiled model in cache, reused there by a hash of the sources and the tool version."""
    sources = _sources()
    if simulator == "verilator":
        version = _tool_version(["verilator", "--version"])
    elif simulator == "icarus":
        version = _tool_version(["iverilog", "-V"])
    else:
        raise ValueError(f"simulator must be 'verilator' or 'icarus', got {simulator!r}")
    if version is None:
        _fail(f"{simulator} is not installed", log)
    digest = hashlib.sha256(version.encode())
    for path in sources:
        digest.update(path.name.encode() + path.read_bytes())
    target = cache / f"{simulator}-{digest.hexdigest()[:16]}"
    program = target / ("rnm_sim" if simulator == "verilator" else "rnm.vvp")
    if program.exists():
        with open(log, "a") as stream:
            stream.write(f"rnm: reusing {program}\n")
        return program

    cache.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f"{simulator}-", dir=cache))
    if simulator == "verilator":
        command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "-j", "1", "--top-module", TOP, "-Mdir", str(scratch / "obj"),
                   "-o", str(scratch / program.name), *map(str, sources)]
    else:
        command = ["iverilog", "-g2012", "-s", TOP, "-o", str(scratch / program.name),
                   *map(str, sources)]
    with open(log, "a") as stream:
        stream.write("rnm: " + " ".join(command) + "\n")
        stream.flush()
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, check=False)
    if result.returncode != 0 or not (scratch / program.name).exists():
        shutil.rmtree(scratch, ignore_errors=True)
        _fail(f"{simulator} build failed", log)
    if simulator == "verilator":
        shutil.rmtree(scratch / "obj", ignore_errors=True)
    try:
        os.replace(scratch, target)
    except OSError:
        # another run built the same sources first
        shutil.rmtree(scratch, ignore_errors=True)
    return program


def _config_lines(values, settings):
    lines = []
    for name in NAMES:
        value = np.atleast_1d(values[name])
        lines.append(f"{name} {value.size} " + " ".join(f"{item:.17g}" for item in value))
    for name, value in settings.items():
        lines.append(f"{name} 1 {value:.17g}")
    return "\n".join(lines) + "\n"


def run(params, clocks, vin=0.0, tone=None, settle=0, seed=1, workdir=None, trace=False,
        steps_per_half=16, simulator="verilator", build_dir=None):
    """DOUT of the SV model over the last `clocks` of settle + clocks clocks.

    params is a parameter file or a dict. vin is a DC input (V) or a record of one value a
    clock over settle + clocks clocks; tone = (amplitude, frequency) is added on a DC input
    with the tone's phase 0 at the first clock. The run starts as after a supply ramp, both
    phases at 0 and vtune at vtune_start. With trace=True a dict with the mean phase c at every
    CLK rising ("c") and vtune ("vtune") is returned too, over the same clocks. The model is
    compiled in build_dir, by default a folder inside the run's own, so that no run reuses
    another's build unless asked to."""
    values = read_params(params) if not isinstance(params, dict) else _check(params, "params")
    for name, value in (("clocks", clocks), ("settle", settle), ("seed", seed),
                        ("steps_per_half", steps_per_half)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise ValueError(f"{name} must be a whole number, got {value!r}")
    if simulator not in ("verilator", "icarus"):
        raise ValueError(f"simulator must be 'verilator' or 'icarus', got {simulator!r}")
    if clocks < 1 or steps_per_half < 1:
        raise ValueError("clocks and steps_per_half must be at least 1")
    total = int(settle) + int(clocks)

    record = None
    if np.ndim(vin) == 0:
        dc = float(vin)
        if not math.isfinite(dc):
            raise ValueError(f"vin must be finite, got {vin!r}")
    else:
        record = np.asarray(vin, dtype=float)
        if record.ndim != 1 or record.size != total or not np.all(np.isfinite(record)):
            raise ValueError(f"a vin record must hold {total} finite values, one a clock")
        if tone is not None:
            raise ValueError("give either a vin record or a tone")
        dc = 0.0
    amplitude, frequency = 0.0, 0.0
    if tone is not None:
        try:
            amplitude, frequency = (float(item) for item in tone)
        except (TypeError, ValueError):
            raise ValueError("tone must be (amplitude_V, frequency_Hz)") from None
        if not (math.isfinite(amplitude) and math.isfinite(frequency)) or frequency < 0:
            raise ValueError(f"tone {tone} must be finite with a frequency of at least 0")

    owned = workdir is None
    folder = Path(tempfile.mkdtemp(prefix="rnm-")) if owned else Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / LOG
    log.write_text("")
    finished = False
    try:
        program = _build(simulator, log, (Path(build_dir) if build_dir else folder / "build").resolve())
        settings = {"clocks": total, "steps_per_half": steps_per_half, "seed": seed,
                    "trace": int(bool(trace)), "vin_record": int(record is not None),
                    "vin_dc": dc, "tone_amplitude": amplitude, "tone_frequency": frequency}
        (folder / "model.cfg").write_text(_config_lines(values, settings))
        if record is not None:
            np.savetxt(folder / "vin.txt", record, fmt="%.17g")
        for name in ("dout.txt", "trace.txt"):
            (folder / name).unlink(missing_ok=True)

        command = [str(program)] if simulator == "verilator" else ["vvp", "-n", str(program)]
        built = log.stat().st_size
        with open(log, "a") as stream:
            stream.write("rnm: " + " ".join(command) + "\n")
            stream.flush()
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, check=False)
        with open(log) as stream:
            stream.seek(built)
            text = stream.read()
        fatal = [line for line in text.splitlines() if "fatal" in line.lower() or "error" in line.lower()]
        if result.returncode != 0 or fatal:
            _fail(f"simulation failed ({fatal[0].strip() if fatal else f'exit {result.returncode}'})", log)
        try:
            bits = np.loadtxt(folder / "dout.txt", dtype=np.uint8, ndmin=1)
        except (OSError, ValueError):
            _fail("no DOUT record", log)
        if bits.size != total:
            _fail(f"DOUT holds {bits.size} clocks, {total} were run", log)
        bits = bits[settle:]
        if trace:
            lock = np.loadtxt(folder / "trace.txt", ndmin=2)
            if lock.shape != (total, 2):
                _fail(f"the trace holds {lock.shape[0]} clocks, {total} were run", log)
        finished = True
        if not trace:
            return bits
        return bits, {"c": lock[settle:, 0], "vtune": lock[settle:, 1]}
    finally:
        # a failed run in a folder of its own keeps the folder, so that its log can be read
        if owned and finished:
            shutil.rmtree(folder, ignore_errors=True)
