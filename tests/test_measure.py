import math

import numpy as np
import pytest

from tools import measure

FS = 512e3
N = 2**16


def sine_with_noise(amplitude, sigma, f_near=1000, seed=3):
    frequency = measure.coherent_tone(FS, N, f_near)
    rng = np.random.default_rng(seed)
    t = np.arange(N) / FS
    return frequency, amplitude * np.sin(2 * np.pi * frequency * t + 0.3) + sigma * rng.standard_normal(N)


def expected_snr_db(amplitude, sigma, band):
    # White noise spreads sigma^2 evenly over the N/2 bins up to fs/2
    bins = np.arange(1, N // 2 + 1) * FS / N
    in_band = np.count_nonzero((bins >= band[0]) & (bins <= band[1]))
    return 10 * math.log10((amplitude**2 / 2) / (sigma**2 * in_band / (N / 2)))


def first_order_modulator(x):
    """Ideal first-order delta-sigma with a fixed threshold, -1/+1 out."""
    state = 0.0
    out = np.empty(x.size, dtype=np.int8)
    for index, value in enumerate(x):
        bit = 1 if state >= 0 else -1
        out[index] = bit
        state += value - bit
    return out


# Known spectra

def test_sndr_of_sine_in_white_noise():
    band = (1, 20000)
    frequency, record = sine_with_noise(1.0, 0.01)
    expected = expected_snr_db(1.0, 0.01, band)
    measured = measure.sndr(record, FS, frequency, band, analog=True)
    assert abs(measured - expected) < 0.5


def test_sndr_in_the_signal_band():
    frequency, record = sine_with_noise(1.0, 0.05, f_near=100)
    expected = expected_snr_db(1.0, 0.05, (1, 1000))
    assert abs(measure.sndr(record, FS, frequency, analog=True) - expected) < 1.5


def test_double_amplitude_adds_six_db():
    frequency, single = sine_with_noise(0.5, 0.01)
    _, double = sine_with_noise(1.0, 0.01)
    step = (measure.sndr(double, FS, frequency, (1, 20000), analog=True)
            - measure.sndr(single, FS, frequency, (1, 20000), analog=True))
    assert abs(step - 20 * math.log10(2)) < 0.3


def test_sfdr_finds_a_known_spur():
    frequency, record = sine_with_noise(1.0, 1e-5, f_near=100)
    spur = measure.coherent_tone(FS, N, 700)
    record = record + 1e-3 * np.sin(2 * np.pi * spur * np.arange(N) / FS)
    assert abs(measure.sfdr(record, FS, frequency, analog=True) - 60.0) < 0.2
    assert measure.sfdr(record, FS, frequency, analog=True) > measure.sndr(record, FS, frequency, analog=True)


def test_bit_formats_agree():
    frequency = measure.coherent_tone(FS, 8192, 100)
    x = 0.6 * np.sin(2 * np.pi * frequency * np.arange(8192) / FS)
    plus_minus = first_order_modulator(x)
    zero_one = (plus_minus + 1) // 2
    assert measure.sndr(plus_minus, FS, frequency) == pytest.approx(measure.sndr(zero_one, FS, frequency))


def test_first_order_modulator_near_textbook():
    frequency = measure.coherent_tone(FS, N, 100)
    amplitude = 10 ** (-4 / 20)
    bits = first_order_modulator(amplitude * np.sin(2 * np.pi * frequency * np.arange(N) / FS))
    measured = measure.sndr(bits, FS, frequency)

    # Textbook first-order SQNR with white quantization noise: 1.76 - 5.17 + 30 log10(OSR) - 4 dB
    textbook = 1.76 - 5.17 + 30 * math.log10(FS / 2 / 1000) - 4
    print(f"first-order modulator: {measured:.1f} dB, textbook {textbook:.1f} dB")
    assert textbook - 6 < measured < textbook + 6


def test_coherent_tone_is_an_odd_bin():
    frequency = measure.coherent_tone(FS, N, 100)
    assert frequency == pytest.approx(13 * FS / N)
    assert measure.coherent_tone(FS, N, 108) == pytest.approx(13 * FS / N)
    assert measure.coherent_tone(FS, N, 112) == pytest.approx(15 * FS / N)


# Density and linearity

def test_density_and_its_error():
    bits = np.tile([1, 1, 1, 0], 256)
    assert measure.density(bits) == 0.75
    assert measure.density(2 * bits - 1) == 0.75
    assert measure.density_error(bits, 0.01) < 1e-12


def test_density_error_catches_a_swapped_sign():
    bits = np.tile([1, 1, 1, 0], 256)
    assert measure.density_error(bits, -0.01) == pytest.approx(0.5)
    assert measure.density_error(bits, 0.01, full_scale=0.04) == pytest.approx(0.125)


def test_straight_line_has_no_nonlinearity():
    x = np.linspace(-3, 7, 11)
    assert measure.nonlinearity_pct(x, 2.5 * x - 4) < 1e-9


def test_parabola_nonlinearity():
    count, bow = 101, 0.1
    x = np.linspace(0, 1, count)

    # The fit of x^2 on a symmetric grid has slope 1, and misses most at the ends
    variance = (count + 1) / (count - 1) / 12
    expected = 100 * bow * (0.25 - variance) / (1 + bow)
    assert measure.nonlinearity_pct(x, x + bow * x**2) == pytest.approx(expected, rel=1e-9)
    assert measure.nonlinearity_pct(x, -(x + bow * x**2)) == pytest.approx(expected, rel=1e-9)


# Worst cases

@pytest.mark.parametrize("values", [[62.0, 58.5, 70.1], [70.1, 58.5, 62.0]])
def test_worst_sndr_is_the_lowest(values):
    assert measure.worst_sndr(values) == 58.5


@pytest.mark.parametrize("values", [[0.01, 0.03, 0.002], [0.002, 0.03, 0.01]])
def test_worst_error_is_the_highest(values):
    assert measure.worst_error(values) == 0.03


def test_worst_keeps_a_stuck_loop():
    assert measure.worst_sndr([55.0, -math.inf]) == -math.inf


# Bad input

GOOD_BITS = np.tile([1, 0, 1, 1], 1024)
TONE = measure.coherent_tone(FS, GOOD_BITS.size, 100)


@pytest.mark.parametrize("call", [
    lambda: measure.sndr([], FS, TONE),
    lambda: measure.sndr(GOOD_BITS[:100], FS, TONE),
    lambda: measure.sndr(np.where(GOOD_BITS, 2, 0), FS, TONE),
    lambda: measure.sndr(np.where(GOOD_BITS, 1, -0.5), FS, TONE),
    lambda: measure.sndr(["1", "0"] * 512, FS, TONE),
    lambda: measure.sndr(np.r_[GOOD_BITS[:-1], np.nan], FS, TONE),
    lambda: measure.sndr(np.r_[GOOD_BITS[:-1], np.nan], FS, TONE, analog=True),
    lambda: measure.sndr(GOOD_BITS, FS, 5000.0),
    lambda: measure.sndr(GOOD_BITS, FS, TONE, band=(1000, 1)),
    lambda: measure.sndr(GOOD_BITS, FS, TONE, band=(1, FS)),
    lambda: measure.sndr(GOOD_BITS, -FS, TONE),
    lambda: measure.sndr(GOOD_BITS, FS, float("nan")),
    lambda: measure.sndr(GOOD_BITS.reshape(2, -1), FS, TONE),
    lambda: measure.sfdr(GOOD_BITS, FS, 0.5),
    lambda: measure.sfdr([None] * 4096, FS, TONE),
    lambda: measure.coherent_tone(FS, 100, 100),
    lambda: measure.coherent_tone(FS, N, FS),
    lambda: measure.coherent_tone(FS, N, "100"),
    lambda: measure.density([]),
    lambda: measure.density([0, 1, 2]),
    lambda: measure.density("0110"),
    lambda: measure.density([0, 1, np.nan]),
    lambda: measure.density_error(GOOD_BITS, 0.03),
    lambda: measure.density_error(GOOD_BITS, float("nan")),
    lambda: measure.density_error(GOOD_BITS, "0.01"),
    lambda: measure.density_error(GOOD_BITS, 0.01, full_scale=0),
    lambda: measure.nonlinearity_pct([1, 2, 3], [1, 2]),
    lambda: measure.nonlinearity_pct([1, 2], [1, 2]),
    lambda: measure.nonlinearity_pct([1, 2, np.nan], [1, 2, 3]),
    lambda: measure.nonlinearity_pct(["a", "b", "c"], [1, 2, 3]),
    lambda: measure.nonlinearity_pct([1, 1, 1], [1, 2, 3]),
    lambda: measure.nonlinearity_pct([1, 2, 3], [5, 5, 5]),
    lambda: measure.worst_sndr([]),
    lambda: measure.worst_error([0.1, np.nan]),
    lambda: measure.worst([1.0, 2.0], "bigger"),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()
