import importlib.util
import math
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("noise_post", Path(__file__).parent.parent / "benches" / "noise_post.py")
noise_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_post)

FREQUENCY = [10 ** (index / 20) for index in range(0, 101)]  # 1 Hz to 100 kHz


def test_flat_density_integrates_to_its_bandwidth():
    density = [2e-9] * len(FREQUENCY)
    power = noise_post.band_power(FREQUENCY, density, 1.0, 1e3)
    assert power == pytest.approx((2e-9) ** 2 * 999, rel=1e-9)


def test_density_at_is_exact_on_a_power_law():
    density = [1e-6 / math.sqrt(frequency) for frequency in FREQUENCY]
    assert noise_post.density_at(FREQUENCY, density, 32e3) == pytest.approx(1e-6 / math.sqrt(32e3), rel=1e-9)


def spectra(gain, pair_flicker, bleed_thermal):
    """A sweep with a flat input-referred source, a 1/f pair and a flat bleed."""
    vectors = {"frequency": FREQUENCY, "inoise_spectrum": [1e-8] * len(FREQUENCY)}
    vectors["onoise_spectrum"] = [gain * 1e-8] * len(FREQUENCY)
    vectors["onoise.m.xg.xp_inp.msky130_fd_pr__pfet_01v8_lvt.1overf"] = [
        gain * pair_flicker / math.sqrt(frequency) for frequency in FREQUENCY]
    vectors["onoise.m.xg.xn_bleed_p.msky130_fd_pr__nfet_01v8.id"] = [gain * bleed_thermal] * len(FREQUENCY)
    return vectors


def test_chopped_flicker_is_taken_at_the_chop_frequency():
    shares = noise_post.analyse(spectra(gain=3.0, pair_flicker=1e-6, bleed_thermal=5e-9))
    expected = (1e-6 / math.sqrt(32e3)) ** 2 * 999
    assert shares[("pair", "flicker")] == pytest.approx(expected, rel=1e-6)
    assert shares[("bleed", "thermal")] == pytest.approx((5e-9) ** 2 * 999, rel=1e-6)


def test_gain_divides_out_and_a_factor_of_two_shows():
    one = noise_post.analyse(spectra(gain=1.0, pair_flicker=1e-6, bleed_thermal=5e-9))
    two = noise_post.analyse(spectra(gain=10.0, pair_flicker=2e-6, bleed_thermal=5e-9))
    assert two[("bleed", "thermal")] == pytest.approx(one[("bleed", "thermal")], rel=1e-9)
    assert two[("pair", "flicker")] == pytest.approx(4 * one[("pair", "flicker")], rel=1e-9)


def test_unknown_device_fails():
    vectors = spectra(gain=1.0, pair_flicker=1e-6, bleed_thermal=5e-9)
    vectors["onoise.m.xq.xmystery.msky130_fd_pr__nfet_01v8.id"] = [1e-9] * len(FREQUENCY)
    with pytest.raises(ValueError):
        noise_post.analyse(vectors)


def test_sweep_short_of_the_chop_frequency_fails():
    vectors = spectra(gain=1.0, pair_flicker=1e-6, bleed_thermal=5e-9)
    vectors["frequency"] = [frequency / 100 for frequency in FREQUENCY]
    with pytest.raises(ValueError):
        noise_post.analyse(vectors)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: noise\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency\n")
    with pytest.raises(ValueError):
        noise_post.read_raw(path)
