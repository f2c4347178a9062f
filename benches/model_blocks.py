"""Block runs at one corner, written as the real-number model's parameter file."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "blocks"
sys.path.insert(0, str(ROOT / "benches"))
import noise_post  # noqa: E402

FS = 512e3
CHOP_CLOCKS = 16
NOISE_BAND_HZ = 999.0

# axes and the tables that follow each of them
TABLES = {
    "gm_vin": ("gm_ip_c0", "gm_in_c0", "gm_ip_c1", "gm_in_c1"),
    "lock_vtune": ("lock_ip", "lock_in"),
    "osc_i": ("osc_fp", "osc_fn"),
}

SCALARS = (
    "fs", "chop_clocks", "vdd",
    "dac_hi_p_c0", "dac_hi_n_c0", "dac_hi_p_c1", "dac_hi_n_c1",
    "dac_lo_p_c0", "dac_lo_n_c0", "dac_lo_p_c1", "dac_lo_n_c1",
    "dac_rise_delay", "dac_fall_delay", "sum_tau",
    "osc_dead",
    "pump_up_p", "pump_dn_p", "pump_up_n", "pump_dn_n", "pump_offset", "pfd_reset",
    "filter_r", "filter_c1", "filter_c2", "vtune_start",
    "noise_input",
)

# sweeps the decks are written for
GM_SPAN = (-30e-3, 30e-3, 25)
LOCK_SPAN = (0.6, 1.1)
OSC_POINTS = 9

# ngspice prints these for a run that must not count
FAILURE = re.compile(r"^\s*error|timestep too small|singular matrix|aborted|no convergence|"
                     r"gmin stepping failed|source stepping failed", re.IGNORECASE | re.MULTILINE)


class BlockError(Exception):
    """A block run that failed or an output that could not be read, in one line."""


# ngspice runs

def deck_text(source, header, netlist, params=None):
    """A block deck with the corner's header, the netlist and any .params after its title."""
    lines = Path(source).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise BlockError(f"{source}: no title line")
    inserted = [f'.include "{header}"', f'.include "{netlist}"']
    for name, value in (params or {}).items():
        inserted.append(f".param {name} = {value:.10g}")
    return "\n".join([lines[0], *inserted, *lines[1:]]) + "\n"


def run_deck(name, folder, header, netlist, params=None, source=None):
    """Run one deck in folder, its log kept in NAME.log; raise on any failure."""
    source = Path(source) if source else DECKS / f"{name}.sp"
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(source, header, netlist, params))
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {done.returncode} (see {log})")
    found = FAILURE.search(text)
    if found:
        line = text[found.start():].splitlines()[0].strip()
        raise BlockError(f"{name}: ngspice reported '{line}' (see {log})")


# output tables

def read_table(text, columns, name):
    """Numbers of a wrdata table: one header line, then rows of exactly `columns` finite numbers."""
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if len(lines) < 2:
        raise BlockError(f"{name}: no data rows")
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != columns:
            raise BlockError(f"{name}: line {number} has {len(fields)} fields, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BlockError(f"{name}: line {number} is not numeric: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in row):
            raise BlockError(f"{name}: line {number} holds a value that is not finite")
        rows.append(row)
    return np.array(rows)


def check_axis(axis, low, high, name, points=None):
    if points is not None and len(axis) != points:
        raise BlockError(f"{name}: {len(axis)} points, expected {points}")
    if np.any(np.diff(axis) <= 0):
        raise BlockError(f"{name}: the axis does not rise")
    if abs(axis[0] - low) > 1e-9 or abs(axis[-1] - high) > 1e-9:
        raise BlockError(f"{name}: the axis runs from {axis[0]:.6g} to {axis[-1]:.6g}, "
                         f"expected {low:.6g} to {high:.6g}")


def check_positive(values, name):
    if np.any(np.asarray(values) <= 0):
        raise BlockError(f"{name}: a value is zero or negative")


# gm_stage deck: sweep, DAC levels, lock sinks

def gm_sweep(text):
    """gm_vin and the four timing-node currents; ammeter currents flow out of the nodes."""
    data = read_table(text, 6, "gm_sweep.txt")
    low, high, points = GM_SPAN
    check_axis(data[:, 1], low, high, "gm_sweep.txt", points)
    check_positive(data[:, 2:], "gm_sweep.txt")
    # the sweep's own steps leave about 1e-18 V on the zero point
    return {"gm_vin": np.round(data[:, 1], 12) + 0.0, "gm_ip_c0": data[:, 2], "gm_in_c0": data[:, 3],
            "gm_ip_c1": data[:, 4], "gm_in_c1": data[:, 5]}


def dac_levels(text):
    """DAC changes from the zero state; the columns follow the copies in gm_stage.sp."""
    data = read_table(text, 14, "dac_levels.txt")
    if len(data) != 1:
        raise BlockError(f"dac_levels.txt: {len(data)} rows, expected the operating point alone")
    row = data[0]
    if abs(row[1]) > 1e-12:
        raise BlockError("dac_levels.txt: the input was not zero at the operating point")
    check_positive(row[2:], "dac_levels.txt")
    zero = row[2:6]
    high = row[6:10]
    low = row[10:14]
    values = {}
    for state, level in (("hi", high), ("lo", low)):
        change = level - zero
        values[f"dac_{state}_p_c0"], values[f"dac_{state}_n_c0"] = change[0], change[1]
        values[f"dac_{state}_p_c1"], values[f"dac_{state}_n_c1"] = change[2], change[3]
    return values, zero


def lock_sweep(text):
    """Lock sink currents over LOCK_SPAN, relative to vtune = 0 (the sweep's first point)."""
    data = read_table(text, 4, "lock_sweep.txt")
    tune = data[:, 1]
    if abs(tune[0]) > 1e-12:
        raise BlockError("lock_sweep.txt: the sweep does not start at vtune = 0")
    if np.any(np.diff(tune) <= 0):
        raise BlockError("lock_sweep.txt: vtune does not rise")
    inside = (tune >= LOCK_SPAN[0] - 1e-9) & (tune <= LOCK_SPAN[1] + 1e-9)
    axis = tune[inside]
    if len(axis) < 5:
        raise BlockError("lock_sweep.txt: fewer than 5 points inside the lock range")
    check_axis(axis, *LOCK_SPAN, "lock_sweep.txt")
    extra_p = data[inside, 2] - data[0, 2]
    extra_n = data[inside, 3] - data[0, 3]
    for extra in (extra_p, extra_n):
        check_positive(extra, "lock_sweep.txt")
        if np.any(np.diff(extra) <= 0):
            raise BlockError("lock_sweep.txt: the lock current does not rise with vtune")
    return {"lock_vtune": axis, "lock_ip": extra_p, "lock_in": extra_n}


# dac_step deck

def sum_tau(text, step_time=1e-6):
    """Time from the DAC step to 63 % of the settled change of oscillator P's current.

    The settled level is the mean of the last 0.5 us, and the level before the step is the
    mean of the 0.5 us ahead of it. The last crossing of the 63 % level counts, so the switch's
    charge kick at the edge cannot read as the pole."""
    data = read_table(text, 3, "dac_step.txt")
    time_, current = data[:, 0], data[:, 1]
    if time_[-1] < step_time + 2e-6:
        raise BlockError("dac_step.txt: the run ends before the current has settled")
    before = current[(time_ > step_time - 0.5e-6) & (time_ < step_time)].mean()
    after = current[time_ > time_[-1] - 0.5e-6].mean()
    change = after - before
    if abs(change) < 10e-9:
        raise BlockError(f"dac_step.txt: the step moved the current by only {change:.3g} A")
    share = (current - before) / change
    late = time_ > step_time
    below = np.flatnonzero(late[1:] & (share[:-1] < 0.632) & (share[1:] >= 0.632))
    if not len(below):
        raise BlockError("dac_step.txt: the current never reaches 63 % of its step")
    index = below[-1]
    crossing = time_[index] + (0.632 - share[index]) * (time_[index + 1] - time_[index]) / (
        share[index + 1] - share[index])
    return crossing - step_time


# retimer deck

def crossings(time_, signal, level, rising):
    """Times where signal crosses level upward (rising) or downward, interpolated."""
    if rising:
        index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    else:
        index = np.flatnonzero((signal[:-1] > level) & (signal[1:] <= level))
    return time_[index] + (level - signal[index]) * (time_[index + 1] - time_[index]) / (
        signal[index + 1] - signal[index])


def first_after(times, start, name):
    later = times[times > start]
    if not len(later):
        raise BlockError(f"{name}: no edge after {start:.6g} s")
    return later[0]


def retimer_timing(settings_text, waves_text, vdd):
    """DAC steering delays from CLK and the detector's clear pulse, from clock 1 on.

    Delays are taken at the DAC's steering inputs, from CLK through vdd/2 to the unit that
    moves in that half: unit B rising and falling when the data is 1, unit A falling and
    rising when it is 0."""
    fields = settings_text.split()
    try:
        settings = dict(zip(fields[0::2], (float(value) for value in fields[1::2])))
        period, first, clocks = settings["tclk"], settings["tclock0"], int(settings["clocks"])
    except (KeyError, ValueError):
        raise BlockError("retimer_settings.txt: not 'tclk T tclock0 T0 clocks N'") from None
    data = read_table(waves_text, 9, "retimer_waves.txt")
    time_, clock, unita, unitb, _, _, reset = data[:, :7].T
    half = vdd / 2
    rises, falls, clears = [], [], []
    for index in range(1, clocks):
        edge = first + index * period
        clock_rise = first_after(crossings(time_, clock, half, True), edge - 10e-9, "CLK")
        clock_fall = first_after(crossings(time_, clock, half, False), clock_rise, "CLK")
        level_a = np.interp(clock_rise + period / 4, time_, unita)
        level_b = np.interp(clock_rise + period / 4, time_, unitb)
        if level_a > half and level_b > half:
            start = first_after(crossings(time_, unitb, half, True), clock_rise - 5e-9, "unitb")
            end = first_after(crossings(time_, unitb, half, False), clock_fall - 5e-9, "unitb")
        elif level_a < half and level_b < half:
            start = first_after(crossings(time_, unita, half, False), clock_rise - 5e-9, "unita")
            end = first_after(crossings(time_, unita, half, True), clock_fall - 5e-9, "unita")
        else:
            raise BlockError(f"retimer_waves.txt: clock {index} left the units apart in its data half")
        if start > clock_fall or end > clock_rise + period:
            raise BlockError(f"retimer_waves.txt: clock {index} steered outside its own half")
        rises.append(start - clock_rise)
        falls.append(end - clock_fall)
        low = first_after(crossings(time_, reset, half, False), clock_fall, "resetp")
        high = first_after(crossings(time_, reset, half, True), low, "resetp")
        if high > clock_rise + period:
            raise BlockError(f"retimer_waves.txt: the clear pulse of clock {index} did not end")
        clears.append(high - low)
    if len(rises) < 2:
        raise BlockError("retimer_waves.txt: fewer than two timed clocks")
    return {"dac_rise_delay": float(np.mean(rises)), "dac_fall_delay": float(np.mean(falls)),
            "pfd_reset": float(np.mean(clears))}


# oscillator deck

def ramp_crossings(time_, depth, level=0.45, rearm=0.2):
    """Crossings of the ramp's depth through level, each counted only after a reset above rearm.

    This is the oscillator bench's rule, so a dip of vdda from the other oscillator's reset
    cannot be read as a period."""
    found = []
    armed = True
    for index in range(1, len(time_)):
        if depth[index] < rearm:
            armed = True
        if armed and depth[index - 1] < level <= depth[index]:
            share = (level - depth[index - 1]) / (depth[index] - depth[index - 1])
            found.append(time_[index - 1] + share * (time_[index] - time_[index - 1]))
            armed = False
    return np.array(found)


def oscillator_sweep(windows_text, sweep_text):
    """osc_i, osc_fp and osc_fn, each from the third crossing after its window starts.

    The period that holds the step and the one after it are left out, and the first window
    also leaves out one more after the operating point."""
    windows = read_table(windows_text, 2, "osc_windows.txt")
    if len(windows) != OSC_POINTS + 1 or windows[-1, 1] != 0:
        raise BlockError(f"osc_windows.txt: expected {OSC_POINTS} windows and the end time")
    starts, currents = windows[:-1, 0], windows[:-1, 1]
    ends = windows[1:, 0]
    check_positive(currents, "osc_windows.txt")
    if np.any(np.diff(currents) <= 0):
        raise BlockError("osc_windows.txt: the currents do not rise")
    data = read_table(sweep_text, 4, "osc_sweep.txt")
    time_, supply = data[:, 0], data[:, 1]
    if abs(time_[-1] - ends[-1]) > 1e-9:
        raise BlockError("osc_sweep.txt: the run stops before its last window ends")
    values = {"osc_i": currents}
    for side, column in (("p", 2), ("n", 3)):
        found = ramp_crossings(time_, supply - data[:, column])
        frequency = []
        for index, (start, end) in enumerate(zip(starts, ends)):
            inside = found[(found > start) & (found < end)]
            skip = 2 if index == 0 else 1
            if len(inside) < 2 + skip:
                raise BlockError(f"osc_sweep.txt: window {index + 1} of {side.upper()} has "
                                 f"{len(inside)} crossings, too few to time a period")
            frequency.append(1 / (inside[skip + 1] - inside[skip]))
        values[f"osc_f{side}"] = np.array(frequency)
        if np.any(np.diff(values[f"osc_f{side}"]) <= 0):
            raise BlockError(f"osc_sweep.txt: {side.upper()}'s frequency does not rise with current")
    return values


def dead_window(text):
    """Mean over P and N and the whole cycles after the first of the time from a wrap to the
    ramp's restart.

    The wrap is the deepest point of a ramp. The restart is where the next ramp, extrapolated
    from its 10 and 30 mV depths, leaves vdda."""
    data = read_table(text, 4, "osc_dead.txt")
    time_, supply = data[:, 0], data[:, 1]
    windows = []
    for column in (2, 3):
        depth = supply - data[:, column]
        resets = crossings(time_, depth, 0.1, False)
        bottoms = ramp_crossings(time_, depth)
        for previous, reset in zip(bottoms, resets[resets > bottoms[0]] if len(bottoms) else []):
            if reset < previous:
                continue
            inside = (time_ >= previous) & (time_ <= reset)
            wrap = time_[inside][np.argmax(depth[inside])]
            after = time_ > reset
            shallow = crossings(time_[after], depth[after], 0.01, True)
            deeper = crossings(time_[after], depth[after], 0.03, True)
            if not len(shallow) or not len(deeper):
                break
            restart = shallow[0] - 0.5 * (deeper[0] - shallow[0])
            windows.append(restart - wrap)
    if len(windows) < 2:
        raise BlockError("osc_dead.txt: fewer than two whole cycles with a wrap and a restart")
    windows = np.array(windows)
    check_positive(windows, "osc_dead.txt")
    return float(windows.mean())


# pumps and preset decks

def pump_currents(text):
    """Currents of each path at vtune (positive), from the sources that hold vtune.

    A source's current is what the circuit pushes into vtune; each path is taken against the
    copy with every path off, which carries the offset sink alone."""
    data = read_table(text, 7, "pump_currents.txt")
    if len(data) != 1:
        raise BlockError("pump_currents.txt: expected the operating point alone")
    _, _, off, up_p, dn_p, up_n, dn_n = data[0]
    values = {"pump_up_p": up_p - off, "pump_dn_p": off - dn_p,
              "pump_up_n": up_n - off, "pump_dn_n": off - dn_n, "pump_offset": -off}
    for name, value in values.items():
        if value <= 0:
            raise BlockError(f"pump_currents.txt: {name} is {value:.3g} A, not positive")
    return values


def filter_values(text):
    """R and C1 of the loop filter and the sinks' gate capacitance C2 from the AC run.

    C1 and C2 come from 10 Hz, where both are plain capacitors. R is the real part of the
    filter's impedance at 10 kHz, near the loop's zero and crossover; higher up the poly
    resistor's own capacitance takes over."""
    data = read_table(text, 5, "filter_ac.txt")
    frequency = data[:, 0]
    rows = {}
    for target in (10.0, 1e4):
        match = np.flatnonzero(np.abs(frequency / target - 1) < 1e-6)
        if not len(match):
            raise BlockError(f"filter_ac.txt: no point at {target:g} Hz")
        rows[target] = data[match[0]]
    # a source's current is minus the admittance it drives
    low = rows[10.0]
    omega = 2 * math.pi * 10.0
    c1 = -low[2] / omega
    c2 = -low[4] / omega
    mid = rows[1e4]
    r = (1 / complex(-mid[1], -mid[2])).real
    values = {"filter_r": r, "filter_c1": c1, "filter_c2": c2}
    for name, value in values.items():
        if value <= 0:
            raise BlockError(f"filter_ac.txt: {name} is {value:.3g}, not positive")
    return values


def vtune_start(text, ramp=10e-6):
    data = read_table(text, 3, "preset.txt")
    if abs(data[-1, 0] - ramp) > 1e-12:
        raise BlockError("preset.txt: the run does not end with the supply ramp")
    return float(data[-1, 1])


def lock_point(values):
    """vtune at which the mean oscillator current gives a mean frequency of fs."""
    frequency = (values["osc_fp"] + values["osc_fn"]) / 2
    if not frequency[0] <= FS <= frequency[-1]:
        raise BlockError(f"oscillator: fs lies outside {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    needed = float(np.interp(FS, frequency, values["osc_i"]))
    middle = len(values["gm_vin"]) // 2
    mirror = np.mean([values[name][middle] for name in ("gm_ip_c0", "gm_in_c0", "gm_ip_c1", "gm_in_c1")])
    lock = (values["lock_ip"] + values["lock_in"]) / 2
    if not lock[0] <= needed - mirror <= lock[-1]:
        raise BlockError(f"lock sinks: {needed - mirror:.3g} A lies outside {lock[0]:.3g} to {lock[-1]:.3g} A")
    return float(np.interp(needed - mirror, lock, values["lock_vtune"])), needed


# noise: the noise bench's own deck and groups

def noise_density(folder):
    shares = noise_post.analyse(noise_post.read_raw(folder / "noise.raw"))
    return math.sqrt(sum(shares.values())) / math.sqrt(NOISE_BAND_HZ)


# parameter file

def write_params(path, values, comment):
    """Write the model's parameters: `name value` or `name v1 v2 ...`, # comments, SI units."""
    lines = [f"# {line}" if line else "#" for line in comment.splitlines()]
    for axis, tables in TABLES.items():
        if axis not in values:
            raise BlockError(f"parameters: {axis} is missing")
        axis_values = np.asarray(values[axis], dtype=float)
        if len(axis_values) < 2 or np.any(np.diff(axis_values) <= 0):
            raise BlockError(f"parameters: axis {axis} does not rise")
        for table in tables:
            if table not in values:
                raise BlockError(f"parameters: {table} is missing")
            if len(values[table]) != len(axis_values):
                raise BlockError(f"parameters: {table} has {len(values[table])} values, "
                                 f"its axis {axis} {len(axis_values)}")
    for name in SCALARS:
        if name not in values:
            raise BlockError(f"parameters: {name} is missing")
        if np.size(values[name]) != 1:
            raise BlockError(f"parameters: {name} must be a single value")
    known = set(SCALARS) | set(TABLES) | {table for tables in TABLES.values() for table in tables}
    extra = sorted(set(values) - known)
    if extra:
        raise BlockError(f"parameters: unknown names {', '.join(extra)}")
    order = [name for axis, tables in TABLES.items() for name in (axis, *tables)]
    for name in (*SCALARS, *order):
        numbers = np.atleast_1d(np.asarray(values[name], dtype=float))
        if not np.all(np.isfinite(numbers)):
            raise BlockError(f"parameters: {name} is not finite")
        lines.append(" ".join([name, *(f"{number:.9g}" for number in numbers)]))
    Path(path).write_text("\n".join(lines) + "\n")


# corner run

def corner(folder=None):
    """Every block run at the environment's corner, in folder (default SIGNOFF_DIR); returns params.txt."""
    try:
        folder = Path(folder or os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        name = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        temperature = os.environ["SIGNOFF_TEMP"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BlockError(f"environment: {missing.args[0]} is not set") from None
    except ValueError:
        raise BlockError("environment: SIGNOFF_VDD is not a number") from None
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BlockError(f"{path}: not found")

    seconds = {}

    def run(deck, params=None, source=None):
        start = time.monotonic()
        run_deck(deck, folder, header, netlist, params, source)
        seconds[deck] = time.monotonic() - start
        (folder / "blocks_seconds.txt").write_text(
            "".join(f"{name} {value:.1f}\n" for name, value in seconds.items()))

    values = {"fs": FS, "chop_clocks": CHOP_CLOCKS, "vdd": vdd}

    run("gm_stage")
    values.update(gm_sweep(read_text(folder, "gm_sweep.txt")))
    levels, zero = dac_levels(read_text(folder, "dac_levels.txt"))
    values.update(levels)
    middle = GM_SPAN[2] // 2
    sweep_zero = np.array([values[name][middle] for name in ("gm_ip_c0", "gm_in_c0", "gm_ip_c1", "gm_in_c1")])
    if np.any(np.abs(sweep_zero - zero) > 1e-3 * np.abs(zero)):
        raise BlockError("gm_stage: the sweep's middle point is not the zero-input operating point")
    values.update(lock_sweep(read_text(folder, "lock_sweep.txt")))

    run("dac_step")
    values["sum_tau"] = sum_tau(read_text(folder, "dac_step.txt"))

    run("oscillator")
    values.update(oscillator_sweep(read_text(folder, "osc_windows.txt"), read_text(folder, "osc_sweep.txt")))
    values["osc_dead"] = dead_window(read_text(folder, "osc_dead.txt"))

    vlock, needed = lock_point(values)
    run("pumps", {"vlock": vlock})
    values.update(pump_currents(read_text(folder, "pump_currents.txt")))
    values.update(filter_values(read_text(folder, "filter_ac.txt")))

    run("preset")
    values["vtune_start"] = vtune_start(read_text(folder, "preset.txt"))

    run("retimer")
    values.update(retimer_timing(read_text(folder, "retimer_settings.txt"),
                                 read_text(folder, "retimer_waves.txt"), vdd))

    run("noise", source=ROOT / "benches" / "noise.sp")
    try:
        values["noise_input"] = noise_density(folder)
    except ValueError as error:
        raise BlockError(f"noise: {error}") from None

    comment = (f"Block runs at {name} ({process}, {vdd:g} V, {temperature} C), extracted oscillator core\n"
               f"pumps and filter at vtune = {vlock:.4f} V, where the mirror and the lock sinks "
               f"give the {needed:.4g} A a side of f0 = fs\n"
               "filter_r, filter_c1 and filter_c2 from an AC run at vtune")
    write_params(folder / "params.txt", values, comment)
    return folder / "params.txt"


def read_text(folder, filename):
    path = folder / filename
    if not path.is_file():
        raise BlockError(f"{filename}: not written by its run")
    return path.read_text()


def main():
    start = time.monotonic()
    try:
        corner()
    except (BlockError, OSError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    print(f"blocks_seconds = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
