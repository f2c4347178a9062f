"""SNDR, SFDR, density and linearity of DOUT records and sweeps."""

import math

import numpy as np

TONE_HALF_WIDTH = 2
MIN_RECORD = 256


def _finite_array(values, name, min_length=1, allow_infinite=False):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an array of numbers") from error
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must hold numbers, not {array.dtype}")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise ValueError(f"{name} has {array.size} values, at least {min_length} are needed")
    array = array.astype(float)
    if np.any(np.isnan(array)) or not (allow_infinite or np.all(np.isfinite(array))):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _bitstream(bits, min_length=1):
    """0/1 or -1/+1 samples as 0/1 floats."""
    array = _finite_array(bits, "bits", min_length)
    levels = set(np.unique(array).tolist())
    if levels <= {0.0, 1.0}:
        return array
    if levels <= {-1.0, 1.0}:
        return (array + 1.0) / 2.0
    raise ValueError(f"bits must be 0/1 or -1/+1, found levels {sorted(levels)[:6]}")


def _positive(value, name):
    if isinstance(value, (str, bytes)) or not np.isscalar(value):
        raise ValueError(f"{name} must be a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _power_spectrum(record):
    """One-sided |FFT|^2 of the record, mean removed, periodic Hann window."""
    n = record.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    spectrum = np.fft.rfft((record - record.mean()) * window)
    return np.abs(spectrum) ** 2


def _tone_and_band(record, fs, f_tone, band):
    n = record.size
    fs = _positive(fs, "fs")
    f_tone = _positive(f_tone, "f_tone")
    try:
        low, high = (float(edge) for edge in band)
    except (TypeError, ValueError) as error:
        raise ValueError("band must be a pair of frequencies (low, high)") from error
    if not (math.isfinite(low) and math.isfinite(high)) or not 0 <= low < high <= fs / 2:
        raise ValueError(f"band {band} must satisfy 0 <= low < high <= fs/2")
    if not low <= f_tone <= high:
        raise ValueError(f"tone at {f_tone} Hz lies outside the band {low} to {high} Hz")

    frequency = np.arange(n // 2 + 1) * fs / n
    in_band = (frequency >= low) & (frequency <= high)
    in_band[0] = False

    tone_bin = int(round(f_tone * n / fs))
    tone = np.zeros_like(in_band)
    tone[max(tone_bin - TONE_HALF_WIDTH, 1):tone_bin + TONE_HALF_WIDTH + 1] = True
    noise = in_band & ~tone
    if not noise.any():
        raise ValueError("no noise bins left in the band; the record is too short")
    return tone, in_band, noise


def _checked_record(bits, analog):
    if analog:
        return _finite_array(bits, "record", MIN_RECORD)
    return _bitstream(bits, MIN_RECORD)


def sndr(bits, fs, f_tone, band=(1, 1000), analog=False):
    """SNDR in dB of a tone in a bitstream (or, with analog=True, in any real record).

    The tone is the Hann main lobe around the nearest bin (+-2 bins). Every other
    bin from band[0] to band[1] counts as noise and distortion, and the noise sum
    is scaled by in-band bins over noise bins to stand in for the tone's bins."""
    record = _checked_record(bits, analog)
    tone, in_band, noise = _tone_and_band(record, fs, f_tone, band)
    power = _power_spectrum(record)
    signal = power[tone].sum()
    noise_power = power[noise].sum() * in_band.sum() / noise.sum()
    if signal <= 0:
        raise ValueError("no tone power at the given frequency")
    if noise_power <= 0:
        return math.inf
    return 10 * math.log10(signal / noise_power)


def sfdr(bits, fs, f_tone, band=(1, 1000), analog=False):
    """Tone over the largest other in-band spur, in dB.

    A spur is measured like the tone: the power of the five bins centred on a
    bin, with the tone's own bins and out-of-band bins left out. The largest such
    group over every in-band centre outside the tone's bins is the spur."""
    record = _checked_record(bits, analog)
    tone, in_band, noise = _tone_and_band(record, fs, f_tone, band)
    power = _power_spectrum(record)
    signal = power[tone].sum()
    if signal <= 0:
        raise ValueError("no tone power at the given frequency")

    others = np.where(noise, power, 0.0)
    group = np.convolve(others, np.ones(2 * TONE_HALF_WIDTH + 1), mode="same")
    spur = group[noise].max()
    if spur <= 0:
        return math.inf
    return 10 * math.log10(signal / spur)


def coherent_tone(fs, n, f_near):
    """Frequency of the odd bin nearest f_near for a record of n samples."""
    fs = _positive(fs, "fs")
    f_near = _positive(f_near, "f_near")
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < MIN_RECORD:
        raise ValueError(f"n must be an integer of at least {MIN_RECORD}, got {n!r}")
    if f_near >= fs / 2:
        raise ValueError(f"f_near {f_near} Hz is not below fs/2")
    bin_count = max(2 * round((f_near * n / fs - 1) / 2) + 1, 1)
    if bin_count >= n // 2:
        bin_count -= 2
    return bin_count * fs / n


def density(bits):
    """Share of ones (of +1 for a -1/+1 record)."""
    return float(_bitstream(bits).mean())


def density_error(bits, vin, full_scale=0.02):
    """|density - (1 + vin/full_scale)/2| for a DC input vin."""
    full_scale = _positive(full_scale, "full_scale")
    if isinstance(vin, (str, bytes)) or not np.isscalar(vin) or not math.isfinite(float(vin)):
        raise ValueError(f"vin must be a finite number, got {vin!r}")
    if abs(float(vin)) > full_scale:
        raise ValueError(f"vin {vin} V is beyond the full scale of {full_scale} V")
    return abs(density(bits) - (1 + float(vin) / full_scale) / 2)


def nonlinearity_pct(x, y):
    """Largest departure of y from its least-squares line, in % of the line's span over x."""
    x = _finite_array(x, "x", 3)
    y = _finite_array(y, "y", 3)
    if x.size != y.size:
        raise ValueError(f"x has {x.size} values and y has {y.size}")
    if np.ptp(x) == 0:
        raise ValueError("x does not vary")

    slope, intercept = np.polyfit(x, y, 1)
    span = abs(slope) * np.ptp(x)
    if span <= 1e-12 * max(np.abs(y).max(), 1e-300):
        raise ValueError("the fitted line is flat, so its span is zero")
    departure = np.abs(y - (slope * x + intercept)).max()
    return 100 * departure / span


def worst(values, better):
    """Worst of a set of figures: the lowest when better='higher', the highest when better='lower'.

    Infinities are kept (an SNDR of -inf marks a loop that stuck), NaN is refused."""
    if better not in ("higher", "lower"):
        raise ValueError(f"better must be 'higher' or 'lower', got {better!r}")
    array = _finite_array(values, "values", 1, allow_infinite=True)
    return float(array.min() if better == "higher" else array.max())


def worst_sndr(values):
    return worst(values, "higher")


def worst_error(values):
    return worst(values, "lower")
