"""Event model of the oscillator-pair quantizer loop."""

import math
from dataclasses import dataclass

import numpy as np

from model.chopping import chop_states
from model.phaselock import simulate_locked

MAX_WRAPS = 4
NEWTON_STEPS = 4


@dataclass(frozen=True)
class Loop:
    """Loop settings. f0_ratio, g and t_dead may be arrays of one shape (one loop each)."""

    fs: float = 512e3
    f0_ratio: object = 0.40         # free-running f0/fs at I_osc, dead time included
    g: object = 0.73                # I_D / I_osc
    t_dead: object = 20e-9          # comparator plus reset, s
    tau: float = 100e-9             # sum-node pole, s
    i_osc: float = 0.22e-6          # control current per side at zero input, A
    full_scale: float = 0.02        # V
    offset: float = 2e-3            # pair offset before chopping, V
    mismatch: float = 0.002         # (f0P - f0N)/f0
    noise_density: float = 4e-6 / math.sqrt(999)   # input-referred, V/sqrt(Hz)
    chop_clocks: int = 16           # chop period in clocks
    chop_edge: str = "rise"         # "rise" (retimed, the design) or "fall"
    seed: int = 1
    lock: object = None             # a model.phaselock.Lock, or None to run free

    @property
    def i_dac(self):
        return np.asarray(self.g) * self.i_osc

    @property
    def gm(self):
        return self.i_dac / (2 * self.full_scale)


def tone(clocks, fs, frequency, amplitude, phase=0.0):
    """A sine sampled once a clock, in volts."""
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(clocks) / fs + phase)


class _Oscillators:
    """Phase, dead time left and toggle state of both oscillators of every loop.

    Lanes 0..M-1 are the P oscillators, M..2M-1 the N oscillators. Within a half
    clock each rate is a constant plus one decaying exponential (the sum-node
    pole), so every wrap time is solved in closed form with a few Newton steps."""

    def __init__(self, rate, t_dead, tau):
        self.rate = rate
        self.t_dead = t_dead
        self.tau = tau
        self.phase = np.zeros(rate.size)
        self.hold = np.zeros(rate.size)
        self.toggle = np.zeros(rate.size, dtype=bool)

    def _cycles(self, t, slope, decay):
        """Cycles gained from the segment start to t, with no wrap."""
        if self.tau == 0:
            return self.rate * slope * t
        return self.rate * (slope * t + decay * self.tau * (1 - np.exp(-t / self.tau)))

    def _wrap_time(self, start, target, slope, decay, length):
        """Time in the segment at which the cycle count reaches target."""
        guess_rate = self.rate * slope
        if self.tau == 0:
            return np.clip(start + (target - self._cycles(start, slope, decay)) / guess_rate,
                           start, length)

        # Start from the straight line that carries the whole remaining exponential
        # charge, then polish; the count is monotonic because the rate stays positive.
        pending = self.rate * decay * self.tau * np.exp(-start / self.tau)
        t = start + (target - self._cycles(start, slope, decay) - pending) / guess_rate
        t = np.clip(t, start, length)
        for _ in range(NEWTON_STEPS):
            rate = self.rate * (slope + decay * np.exp(-t / self.tau))
            t = np.clip(t - (self._cycles(t, slope, decay) - target) / rate, start, length)
        return t

    def advance(self, slope, decay, length):
        """Run one segment of the given length.

        The rate of lane j is rate_j * (slope_j + decay_j * exp(-t/tau)), t from the
        segment start. Phase is lost over each dead time and at each wrap (reset to
        zero), as in the relaxation oscillator."""
        start = np.minimum(self.hold, length)
        self.hold = np.maximum(self.hold - length, 0.0)
        live = start < length
        at_end = self._cycles(length, slope, decay)

        for _ in range(MAX_WRAPS):
            if not live.any():
                return
            at_start = self._cycles(start, slope, decay)
            need = 1.0 - self.phase
            wraps = live & (at_end - at_start >= need)
            stays = live & ~wraps
            self.phase = np.where(stays, self.phase + at_end - at_start, self.phase)
            if not wraps.any():
                return

            t_wrap = self._wrap_time(start, at_start + need, slope, decay, length)
            self.toggle ^= wraps
            self.phase = np.where(wraps, 0.0, self.phase)
            start = np.where(wraps, t_wrap + self.t_dead, start)
            beyond = wraps & (start >= length)
            self.hold = np.where(beyond, start - length, self.hold)
            live = wraps & ~beyond

        if live.any():
            raise RuntimeError(f"more than {MAX_WRAPS} wraps in a half clock")


def simulate(loop, vin, trace=False):
    """DOUT of the loop for an input given once a clock (volts).

    Returns uint8 bits, shaped (clocks,) for scalar settings or (loops, clocks)
    when f0_ratio, g or t_dead are arrays. With loop.lock set the phase lock runs
    too, and trace=True also returns its record (model.phaselock)."""
    if loop.lock is not None:
        return simulate_locked(loop, vin, trace)
    if trace:
        raise ValueError("trace needs loop.lock")
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or vin.size == 0 or not np.all(np.isfinite(vin)):
        raise ValueError("vin must be a finite one-dimensional record")
    clocks = vin.size
    scalar = all(np.ndim(value) == 0 for value in (loop.f0_ratio, loop.g, loop.t_dead))
    f0_ratio, g, t_dead = (np.atleast_1d(np.asarray(value, dtype=float))
                           for value in np.broadcast_arrays(loop.f0_ratio, loop.g, loop.t_dead))
    loops = f0_ratio.size
    period = 1.0 / loop.fs
    half = period / 2

    # Integrator rate at I_osc, so that the free-running frequency with dead time is f0
    f0 = f0_ratio * loop.fs
    if np.any(f0 * t_dead >= 1) or np.any(f0 <= 0):
        raise ValueError("f0 must be positive and shorter in period than the dead time allows")
    rate = 1.0 / (1.0 / f0 - t_dead)
    rate = np.concatenate([rate * (1 + loop.mismatch / 2), rate * (1 - loop.mismatch / 2)])
    oscillators = _Oscillators(rate, np.concatenate([t_dead, t_dead]), loop.tau)

    # Currents are in units of I_osc; gm * full_scale = I_D / 2
    g2 = np.concatenate([g, g])
    side = np.concatenate([np.ones(loops), -np.ones(loops)])
    gm_per_volt = g2 / (2 * loop.full_scale)
    offset_current = gm_per_volt * loop.offset

    rng = np.random.default_rng(loop.seed)
    noise = rng.standard_normal(clocks) * loop.noise_density * math.sqrt(loop.fs / 2)
    drive = vin + noise
    chop_high, chop_low = chop_states(clocks, loop.chop_clocks, loop.chop_edge)
    settle = math.exp(-half / loop.tau) if loop.tau > 0 else 0.0

    # Differential sum-node current (A minus B), after the pole, per lane
    sum_node = np.zeros(2 * loops)
    bits = np.zeros((loops, clocks), dtype=np.uint8)

    for k in range(clocks):
        dout = oscillators.toggle[:loops] ^ oscillators.toggle[loops:]
        bits[:, k] = dout

        # CLK high: the DAC steers I_D to sump when DOUT xor CHOPR is 1
        chop = chop_high[k]
        sign = 1 - 2 * int(chop)
        steer = np.concatenate([dout, dout]) ^ bool(chop)
        target = sign * drive[k] * gm_per_volt + offset_current - g2 * (2.0 * steer - 1.0)
        oscillators.advance(1 + side * sign * target / 2, side * sign * (sum_node - target) / 2, half)
        sum_node = target + (sum_node - target) * settle

        # CLK low: both DAC units return to zero, half of I_D on each side
        chop = chop_low[k]
        sign = 1 - 2 * int(chop)
        target = sign * drive[k] * gm_per_volt + offset_current
        oscillators.advance(1 + side * sign * target / 2, side * sign * (sum_node - target) / 2, half)
        sum_node = target + (sum_node - target) * settle

    return bits[0] if scalar else bits
