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


def data_spectra(reference_flicker, dac_flicker):
    """A data-half sweep at unit gain with a 1/f vbn diode and a 1/f DAC unit."""
    vectors = {"frequency": FREQUENCY, "inoise_spectrum": [1e-8] * len(FREQUENCY)}
    vectors["onoise_spectrum"] = [1e-8] * len(FREQUENCY)
    vectors["onoise.m.xb.xn_ref1.msky130_fd_pr__nfet_01v8.1overf"] = [
        reference_flicker / math.sqrt(frequency) for frequency in FREQUENCY]
    vectors["onoise.m.xd.xn_a1.msky130_fd_pr__nfet_01v8.1overf"] = [
        dac_flicker / math.sqrt(frequency) for frequency in FREQUENCY]
    return vectors


def test_lock_sinks_are_their_own_chopped_group():
    vectors = spectra(gain=1.0, pair_flicker=1e-6, bleed_thermal=5e-9)
    vectors["onoise.m.xg.xn_lock_p1.msky130_fd_pr__nfet_01v8.1overf"] = [
        1e-6 / math.sqrt(frequency) for frequency in FREQUENCY]
    vectors["onoise.m.xg.xn_lock_n3.msky130_fd_pr__nfet_01v8.id"] = [4e-9] * len(FREQUENCY)
    shares = noise_post.analyse(vectors)
    assert shares[("lock", "flicker")] == pytest.approx((1e-6 / math.sqrt(32e3)) ** 2 * 999, rel=1e-6)
    assert shares[("lock", "thermal")] == pytest.approx((4e-9) ** 2 * 999, rel=1e-6)


def test_data_half_flicker_is_integrated_and_scaled():
    # 1/f power over 1 Hz to 1 kHz is K^2 ln(1000); trapezoids on 20 points a decade are within 0.2 %
    zero = noise_post.analyse(spectra(gain=1.0, pair_flicker=1e-6, bleed_thermal=5e-9))
    data = noise_post.data_half(zero, noise_post.analyse(data_spectra(3e-6, 1e-6), chopped_flicker=False))
    assert data["reference"] == pytest.approx((3e-6) ** 2 * math.log(1e3), rel=2e-3)
    assert data["dac"] == pytest.approx((1e-6) ** 2 * math.log(1e3), rel=2e-3)
    assert noise_post.DATA_SCALE == pytest.approx(0.2231, abs=1e-4)


def test_data_half_without_the_reference_fails():
    zero = noise_post.analyse(spectra(gain=1.0, pair_flicker=1e-6, bleed_thermal=5e-9))
    vectors = data_spectra(3e-6, 1e-6)
    del vectors["onoise.m.xb.xn_ref1.msky130_fd_pr__nfet_01v8.1overf"]
    with pytest.raises(ValueError):
        noise_post.data_half(zero, noise_post.analyse(vectors, chopped_flicker=False))


def test_unsteered_data_half_fails():
    # the same vbn noise in both halves means the DAC was left in its zero state
    half = noise_post.analyse(data_spectra(3e-6, 1e-6), chopped_flicker=False)
    with pytest.raises(ValueError):
        noise_post.data_half(half, half)


def test_main_prints_the_scaled_reference(tmp_path, monkeypatch, capsys):
    def write(path, vectors):
        names = list(vectors)
        lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
                 f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
        lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
        lines.append("Values:")
        for point in range(len(FREQUENCY)):
            lines.append(f" {point}\t" + "\n\t".join(f"{vectors[name][point]:.12e}" for name in names))
        path.write_text("\n".join(lines) + "\n")

    write(tmp_path / "noise.raw", spectra(gain=1.0, pair_flicker=1e-6, bleed_thermal=5e-9))
    write(tmp_path / "noise_data.raw", data_spectra(3e-6, 1e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected = 0.2231 * math.sqrt(10e-12 * math.log(1e3)) * 1e6
    assert float(printed["dac_reference_uvrms"]) == pytest.approx(expected, rel=3e-3)


def test_missing_data_half_file_fails(tmp_path, monkeypatch):
    (tmp_path / "noise.raw").write_text("Title: noise\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((ValueError, FileNotFoundError)):
        noise_post.main()
