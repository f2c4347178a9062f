"""Event model of the quantizer loop with the common-mode phase lock to CLK.

Each oscillator has its own tri-state phase-frequency detector, which compares
CLK falling (the reference) with that oscillator's wrap. Both pumps and a
constant sink drive one filter node (vtune), and the lock sinks add the same
current to both oscillators. Every event (a wrap of either oscillator) changes
the pump current, so a half clock is cut at each wrap of its loop and every
piece is solved in closed form."""

import math
from dataclasses import dataclass

import numpy as np

from model.chopping import chop_states

MAX_EVENTS = 12
NEWTON_STEPS = 5
LAWS = ("square", "linear")


@dataclass(frozen=True)
class Lock:
    """Charge pump, filter and lock sinks. sink, mismatch and vtune_noise may be arrays (one loop each)."""

    i_cp: float = 30e-9             # each pump, A
    sink: object = 0.32             # constant sink from vtune over i_cp; sets the lock point
    mismatch: object = 0.0          # epsilon = (I_up - I_dn) / I_cp, both pumps
    r: float = 1.5e6                # series with c1, ohm
    c1: float = 10e-12              # F
    c2: float = 1e-12               # vtune to ground, F
    gm: float = 2.3e-6              # lock sink per side at lock, S
    i_lock: float = 0.45e-6         # lock sink current per side at lock, A
    law: str = "square"             # "square" or "linear" sink current against vtune
    vtune_noise: object = 0.0       # at the sink gates, white up to fs, V/sqrt(Hz)
    vtune_start: float = 0.0        # vtune at the first clock, from its nominal, V
    divide: int = 1                 # reference on every divide-th CLK fall, f0 = fs/divide
    step_clock: int = 0             # from this clock on (0: never) the sink ratio ...
    step_sink: float = 0.0          # ... changes by this much

    @property
    def knee(self):
        """Overdrive of the sinks at lock (2 I/gm), V."""
        return 2 * self.i_lock / self.gm


def _check(lock, loop):
    if not isinstance(lock, Lock):
        raise ValueError(f"loop.lock must be a Lock or None, got {type(lock).__name__}")
    for name in ("i_cp", "r", "c1", "c2", "gm", "i_lock"):
        value = getattr(lock, name)
        if isinstance(value, (str, bytes, bool)) or not np.isscalar(value) \
                or not math.isfinite(float(value)) or float(value) <= 0:
            raise ValueError(f"lock.{name} must be a positive number, got {value!r}")
    value = lock.vtune_start
    if isinstance(value, (str, bytes, bool)) or not np.isscalar(value) or not math.isfinite(float(value)):
        raise ValueError(f"lock.vtune_start must be a finite number, got {value!r}")
    if isinstance(lock.step_clock, bool) or not isinstance(lock.step_clock, (int, np.integer)) \
            or lock.step_clock < 0:
        raise ValueError(f"lock.step_clock must be a clock index, got {lock.step_clock!r}")
    if not np.isscalar(lock.step_sink) or not math.isfinite(float(lock.step_sink)):
        raise ValueError(f"lock.step_sink must be a finite number, got {lock.step_sink!r}")
    if isinstance(lock.divide, bool) or not isinstance(lock.divide, (int, np.integer)) or lock.divide < 1:
        raise ValueError(f"lock.divide must be a positive integer, got {lock.divide!r}")
    if lock.law not in LAWS:
        raise ValueError(f"lock.law must be one of {LAWS}, got {lock.law!r}")
    if lock.law == "square" and lock.vtune_start <= -lock.knee:
        raise ValueError("lock.vtune_start turns the lock sinks off; the square law does not cover it")
    if lock.i_lock >= loop.i_osc:
        raise ValueError("lock.i_lock must be a part of loop.i_osc")
    for name in ("sink", "mismatch", "vtune_noise"):
        value = np.asarray(getattr(lock, name))
        if value.dtype.kind not in "biuf" or not np.all(np.isfinite(value)):
            raise ValueError(f"lock.{name} must hold finite numbers")
    if np.any(np.asarray(lock.sink) < 0) or np.any(np.asarray(lock.sink) >= 2):
        raise ValueError("lock.sink must lie in [0, 2), the range of the two pumps")
    if np.any(np.asarray(lock.vtune_noise) < 0):
        raise ValueError("lock.vtune_noise must not be negative")
    if np.any(np.abs(np.asarray(lock.mismatch)) >= 1):
        raise ValueError("lock.mismatch must lie inside (-1, 1)")
    if not loop.i_osc > 0:
        raise ValueError("loop.i_osc must be positive")


class _Segment:
    """Cycle count of every lane over one piece of a half clock, in closed form.

    The lane's current (units of I_osc) is slope + D0 exp(-s/tau) + U(s), where U is
    the lock's common current and s is the time from the piece's start. vtune over
    the piece is V0 + V1 s + V2 exp(-s/tau_f), so U holds powers of s up to two and
    exponentials in s/tau_f (and 2 s/tau_f with the square law)."""

    def __init__(self, tau, tau_f, d0, p1, p2, p3, e1, e2, e3):
        self.tau = tau
        self.tau_f = tau_f
        self.d0, self.p1, self.p2, self.p3 = d0, p1, p2, p3
        self.e1, self.e2, self.e3 = e1, e2, e3

    @classmethod
    def build(cls, slope, d0, tau, a, b, c, tau_f, k_lock, quad):
        return cls(tau, tau_f, d0,
                   slope + k_lock * (2 * a + quad * a * a),
                   k_lock * (b + quad * a * b),
                   k_lock * quad * b * b / 3,
                   k_lock * tau_f * (2 * c + quad * 2 * a * c),
                   k_lock * quad * 2 * b * c * tau_f * tau_f,
                   k_lock * quad * c * c * tau_f / 2)

    def take(self, index):
        return _Segment(self.tau, self.tau_f, *(value[index] for value in (
            self.d0, self.p1, self.p2, self.p3, self.e1, self.e2, self.e3)))

    def cycles(self, s):
        """Integral of the current from 0 to s (in I_osc seconds)."""
        e = np.exp(-s / self.tau_f)
        value = s * (self.p1 + s * (self.p2 + s * self.p3))
        value += self.e1 * (1 - e) + self.e2 * (1 - e * (1 + s / self.tau_f)) + self.e3 * (1 - e * e)
        if self.tau > 0:
            value += self.d0 * self.tau * (1 - np.exp(-s / self.tau))
        return value

    def current(self, s):
        e = np.exp(-s / self.tau_f)
        value = self.p1 + s * (2 * self.p2 + 3 * self.p3 * s)
        value += (self.e1 / self.tau_f + self.e2 * s / self.tau_f**2 + 2 * self.e3 / self.tau_f * e) * e
        if self.tau > 0:
            value += self.d0 * np.exp(-s / self.tau)
        return value

    def wrap_time(self, start, target, end):
        """Time at which cycles(s) reaches target, with start <= s <= end."""
        s = np.clip(start + (target - self.cycles(start)) / self.current(start), start, end)
        for _ in range(NEWTON_STEPS):
            s = np.clip(s - (self.cycles(s) - target) / self.current(s), start, end)
        return s


def simulate_locked(loop, vin, trace=False, ramp_samples=0):
    """DOUT of the locked loop, and with trace=True also the lock's record.

    The record holds, once a clock at CLK rising, the mean phase c (cycles, unwrapped,
    0 at a wrap, as time since the wrap over T) and vtune (V from nominal).

    With ramp_samples = N (a single loop only) the record also holds what a timing-node
    waveform is built from: "wraps", each oscillator's wrap times (s, 0 at the first
    CLK rising edge), and "ramp", with N instants a half clock ("time", CLK edges among
    them) and each oscillator's ramp progress ("progress", 0 at the ramp's start, 1 at
    the wrap) and dead time left ("hold", s) at those instants."""
    lock = loop.lock
    _check(lock, loop)
    if isinstance(ramp_samples, bool) or not isinstance(ramp_samples, (int, np.integer)) \
            or ramp_samples < 0:
        raise ValueError(f"ramp_samples must be a count, got {ramp_samples!r}")
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or vin.size == 0 or not np.all(np.isfinite(vin)):
        raise ValueError("vin must be a finite one-dimensional record")
    clocks = vin.size
    arrays = (loop.f0_ratio, loop.g, loop.t_dead, lock.sink, lock.mismatch, lock.vtune_noise)
    scalar = all(np.ndim(value) == 0 for value in arrays)
    f0_ratio, g, t_dead, sink, mismatch, noise_density = (
        np.atleast_1d(np.asarray(value, dtype=float)) for value in np.broadcast_arrays(*arrays))
    loops = f0_ratio.size
    period = 1.0 / loop.fs
    half = period / 2
    sampling = bool(ramp_samples)
    if sampling and not (trace and scalar):
        raise ValueError("ramp_samples needs trace=True and a single loop")

    # Ramp rate at I_osc, as in the free-running model
    f0 = f0_ratio * loop.fs
    if np.any(f0 * t_dead >= 1) or np.any(f0 <= 0):
        raise ValueError("f0 must be positive and shorter in period than the dead time allows")
    base = 1.0 / (1.0 / f0 - t_dead)
    rate = np.concatenate([base * (1 + loop.mismatch / 2), base * (1 - loop.mismatch / 2)])
    dead = np.concatenate([t_dead, t_dead])
    owner = np.concatenate([np.arange(loops), np.arange(loops)])

    # Sum node and DAC in units of I_osc, as in the free-running model
    g2 = np.concatenate([g, g])
    side = np.concatenate([np.ones(loops), -np.ones(loops)])
    gm_per_volt = g2 / (2 * loop.full_scale)
    offset_current = gm_per_volt * loop.offset

    rng = np.random.default_rng(loop.seed)
    drive = vin + rng.standard_normal(clocks) * loop.noise_density * math.sqrt(loop.fs / 2)
    noise_rms = noise_density * math.sqrt(loop.fs)
    noisy = bool(np.any(noise_rms > 0))
    quiet = np.zeros(loops)
    chop_high, chop_low = chop_states(clocks, loop.chop_clocks, loop.chop_edge)
    settle = math.exp(-half / loop.tau) if loop.tau > 0 else 0.0

    # Filter: total charge q = c1 v1 + c2 v2 and x = v2 - v1, from nominal
    c_total = lock.c1 + lock.c2
    tau_f = lock.r * lock.c1 * lock.c2 / c_total
    k_lock = lock.i_lock / loop.i_osc
    quad = 1.0 if lock.law == "square" else 0.0
    charge = np.full(loops, c_total * lock.vtune_start)
    across = np.zeros(loops)
    up_current = lock.i_cp * (1 + mismatch / 2)
    down_current = lock.i_cp * (1 - mismatch / 2)
    sink_current = lock.i_cp * sink

    phase = np.zeros(2 * loops)
    hold = np.zeros(2 * loops)
    toggle = np.zeros(2 * loops, dtype=bool)
    wraps = np.zeros(2 * loops)
    detector = np.zeros(2 * loops, dtype=np.int8)
    sum_node = np.zeros(2 * loops)
    bits = np.zeros((loops, clocks), dtype=np.uint8)
    if trace:
        mean_phase = np.zeros((loops, clocks))
        vtune = np.zeros((loops, clocks))
    dead_cycles = dead * loop.fs
    if sampling:
        grid = np.arange(ramp_samples) * (half / ramp_samples)
        wrap_times = [[], []]
        progress_samples = [[], []]
        hold_samples = [[], []]

    def sample_ramps(origin, t, lane_step, live, wrapping, segment, start, at_start):
        """Progress and dead time left of both lanes at the grid instants of one piece."""
        for lane in range(2):
            lower = t[0]
            upper = lower + lane_step[lane]
            inside = grid[(grid >= lower) & (grid < upper)]
            if inside.size:
                s = inside - lower
                if live[lane]:
                    piece = segment.take([lane])
                    gained = rate[lane] * (piece.cycles(np.maximum(s, start[lane])) - at_start[lane])
                    progress_samples[lane].append(np.minimum(phase[lane] + gained, 1.0))
                else:
                    progress_samples[lane].append(np.full(s.size, phase[lane]))
                hold_samples[lane].append(np.maximum(hold[lane] - s, 0.0))
            if wrapping[lane]:
                wrap_times[lane].append(origin + upper)

    def run_half(slope, decay, noise, origin=0.0):
        nonlocal phase, hold, toggle, wraps, detector, charge, across
        t = np.zeros(loops)
        done = np.zeros(loops, dtype=bool)
        for _ in range(MAX_EVENTS):
            if done.all():
                return

            # Pump current and vtune over the next piece
            up = detector == 1
            down = detector == -1
            pump = ((up[:loops] + 0.0 + up[loops:]) * up_current
                    - (down[:loops] + 0.0 + down[loops:]) * down_current - sink_current)
            settled_across = pump * lock.r * lock.c1 / c_total
            a = ((charge + lock.c1 * settled_across) / c_total + noise) / lock.knee
            b = pump / c_total / lock.knee
            c = lock.c1 * (across - settled_across) / c_total / lock.knee
            left = np.where(done, 0.0, half - t)
            if loop.tau > 0:
                d0 = decay * np.exp(-t[owner] / loop.tau)
            else:
                d0 = np.zeros(2 * loops)
            if quad and np.any(a + c <= -1):
                raise RuntimeError("vtune fell below the lock sinks' threshold")
            segment = _Segment.build(slope, d0, loop.tau, a[owner], b[owner], c[owner],
                                     tau_f, k_lock, quad)

            # Earliest wrap of each loop, or the end of the half clock
            end = left[owner]
            start = np.minimum(hold, end)
            at_start = segment.cycles(start)
            target = at_start + (1.0 - phase) / rate
            live = start < end
            wrapping = live & (segment.cycles(end) >= target)
            when = np.full(2 * loops, np.inf)
            if wrapping.any():
                index = np.flatnonzero(wrapping)
                when[index] = segment.take(index).wrap_time(start[index], target[index], end[index])
            first = np.minimum(when[:loops], when[loops:])
            wrapped = np.isfinite(first)
            step = np.where(wrapped, first, left)
            lane_step = step[owner]
            wrapping &= when <= lane_step
            if sampling:
                sample_ramps(origin, t, lane_step, live, wrapping, segment, start, at_start)

            # Advance both lanes and the filter to the event
            gained = np.where(live, rate * (segment.cycles(np.maximum(lane_step, start)) - at_start), 0.0)
            phase = np.where(wrapping, 0.0, np.minimum(phase + gained, 1.0))
            hold = np.where(wrapping, dead, np.maximum(hold - lane_step, 0.0))
            toggle ^= wrapping
            wraps += wrapping
            detector = np.where(wrapping, np.maximum(detector - 1, -1), detector).astype(np.int8)
            decay_f = np.exp(-step / tau_f)
            charge = charge + pump * step
            across = settled_across + (across - settled_across) * decay_f
            t = np.where(wrapped, t + step, half)
            done |= ~wrapped
        if not done.all():
            raise RuntimeError(f"more than {MAX_EVENTS} wraps in a half clock")

    for k in range(clocks):
        if lock.step_clock and k == lock.step_clock:
            sink_current = lock.i_cp * (sink + lock.step_sink)
        dout = toggle[:loops] ^ toggle[loops:]
        bits[:, k] = dout
        if trace:
            time_phase = np.where(hold > 0, dead_cycles - hold * loop.fs,
                                  dead_cycles + phase * (1 - dead_cycles))
            theta = wraps + time_phase
            mean_phase[:, k] = (theta[:loops] + theta[loops:]) / 2 - k // lock.divide
            vtune[:, k] = (charge + lock.c1 * across) / c_total

        # CLK high: the DAC steers I_D to sump when DOUT xor CHOPR is 1
        chop = chop_high[k]
        sign = 1 - 2 * int(chop)
        steer = np.concatenate([dout, dout]) ^ bool(chop)
        target = sign * drive[k] * gm_per_volt + offset_current - g2 * (2.0 * steer - 1.0)
        run_half(1 + side * sign * target / 2, side * sign * (sum_node - target) / 2,
                 rng.standard_normal(loops) * noise_rms if noisy else quiet, k * period)
        sum_node = target + (sum_node - target) * settle

        # CLK falls: every detector sees its reference edge
        if k % lock.divide == 0:
            detector = np.minimum(detector + 1, 1).astype(np.int8)

        # CLK low: both DAC units return to zero, half of I_D on each side
        chop = chop_low[k]
        sign = 1 - 2 * int(chop)
        target = sign * drive[k] * gm_per_volt + offset_current
        run_half(1 + side * sign * target / 2, side * sign * (sum_node - target) / 2,
                 rng.standard_normal(loops) * noise_rms if noisy else quiet, k * period + half)
        sum_node = target + (sum_node - target) * settle

    if not trace:
        return bits[0] if scalar else bits
    record = {"c": mean_phase, "vtune": vtune}
    if scalar:
        record = {name: value[0] for name, value in record.items()}
        if sampling:
            record["wraps"] = tuple(np.array(times) for times in wrap_times)
            record["ramp"] = {
                "time": (np.arange(clocks)[:, None] * period
                         + np.concatenate([grid, grid + half])[None, :]).ravel(),
                "progress": np.array([np.concatenate(values) for values in progress_samples]),
                "hold": np.array([np.concatenate(values) for values in hold_samples]),
            }
        return bits[0], record
    return bits, record



def lock_point(c):
    """Static mean phase of a settled record, folded into 0.05 <= c < 0.55.

    The state at c + 0.5 is the same operating point with P and N exchanged."""
    if isinstance(c, (str, bytes)):
        raise ValueError("c must be a record of numbers")
    record = np.asarray(c)
    if record.dtype.kind not in "biuf" or record.ndim != 1 or record.size == 0 \
            or not np.all(np.isfinite(record)):
        raise ValueError("c must be a finite one-dimensional record")
    return float((record.mean() - 0.05) % 0.5 + 0.05)
