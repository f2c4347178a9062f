"""Input-referred noise by group from the noise bench, with chopped 1/f taken at the chop frequency."""

import math
import os
import re
import sys
from pathlib import Path

CHOP_HZ = 32e3
BAND = (1.0, 1e3)

# In a data half both DAC units sit on one sum node, so the vbn and DAC 1/f reach the input
# times the data, whose mean is vin/(2 FS) with RZ. For a -4 dBFS sine its rms is 0.2231.
DATA_SCALE = 10 ** (-4 / 20) / math.sqrt(2) / 2
DATA_GROUPS = ("reference", "dac")

# device patterns, first match wins; chopped groups take their 1/f density at CHOP_HZ
GROUPS = [
    ("source", r"^r[pn]$", False),
    ("poly", r"^rpoly_", False),
    ("polymodel", r"^r\.xg\.xr_", False),
    ("pair", r"\.xg\.xp_in[pn]\.", True),
    ("switch", r"\.xg\.xs_in", True),
    ("mirror", r"\.xg\.xn_(dio|out)_", True),
    ("bleed", r"\.xg\.xn_bleed_", True),
    ("lock", r"\.xg\.xn_lock_", True),
    ("lockbias", r"^m\.xlk\d", False),
    ("dac", r"\.xd\.", True),
    ("cascode", r"\.xg\.(xn_cas|xs_out)", False),
    ("tail", r"\.xg\.xp_tail", False),
    ("reference", r"\.xb\.xn_ref\d", False),
    ("bias", r"\.xb\.", False),
    ("supply", r"^r[ad]$", False),
]


def read_raw(path):
    """Real vectors of an ngspice ASCII raw file, by name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        data = lines.index("Values:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(value) for value in " ".join(lines[data:]).split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path}: not a complete ngspice ASCII raw file") from error
    if points < 2 or len(values) != points * (count + 1):
        raise ValueError(f"{path}: expected {points} points of {count} vectors, found {len(values)} numbers")
    return {name: values[1 + index::count + 1] for index, name in enumerate(names)}


def band_power(frequency, density, low, high):
    """Integral of density squared over [low, high], by trapezoids on the sweep points."""
    total = 0.0
    for index in range(1, len(frequency)):
        left, right = frequency[index - 1], frequency[index]
        if right <= low or left >= high:
            continue
        total += 0.5 * (density[index - 1] ** 2 + density[index] ** 2) * (min(right, high) - max(left, low))
    return total


def density_at(frequency, density, target):
    """Log-log interpolation of a density at one frequency."""
    for index in range(1, len(frequency)):
        if frequency[index - 1] <= target <= frequency[index]:
            left, right = frequency[index - 1], frequency[index]
            low, high = max(density[index - 1], 1e-30), max(density[index], 1e-30)
            share = math.log(target / left) / math.log(right / left)
            return math.exp(math.log(low) + share * math.log(high / low))
    raise ValueError(f"the sweep does not reach {target} Hz")


def contribution(name):
    """(device, kind) of one per-device spectrum, or None for totals and sums."""
    match = re.match(r"^onoise\.(m\..+\.msky130\w+)\.(\w+)$", name)
    if match:
        return match.group(1), "flicker" if match.group(2) == "1overf" else "thermal"
    match = re.match(r"^onoise_(.+)_(thermal|1overf)$", name)
    if match:
        return match.group(1), "flicker" if match.group(2) == "1overf" else "thermal"
    return None


def group_of(device):
    for name, pattern, chopped in GROUPS:
        if re.search(pattern, device):
            return name, chopped
    raise ValueError(f"device {device} belongs to no noise group")


def analyse(vectors, chopped_flicker=True):
    """Input-referred power over BAND for each (group, kind).

    With chopped_flicker False every 1/f is integrated over the band, as in a data half.
    """
    frequency = vectors.get("frequency")
    if not frequency or frequency[0] > BAND[0] or frequency[-1] < CHOP_HZ:
        raise ValueError("the sweep must run from 1 Hz past the chop frequency")
    gain = [output / input_ if input_ > 0 else float("nan")
            for output, input_ in zip(vectors["onoise_spectrum"], vectors["inoise_spectrum"])]
    if any(math.isnan(value) or value <= 0 for value in gain):
        raise ValueError("no gain from the source to the output")
    shares = {}
    for name, spectrum in vectors.items():
        found = contribution(name)
        if not found:
            continue
        device, kind = found
        group, chopped = group_of(device)
        referred = [value / stage for value, stage in zip(spectrum, gain)]
        if kind == "flicker" and chopped and chopped_flicker:
            power = density_at(frequency, referred, CHOP_HZ) ** 2 * (BAND[1] - BAND[0])
        else:
            power = band_power(frequency, referred, *BAND)
        shares[(group, kind)] = shares.get((group, kind), 0.0) + power
    if not shares:
        raise ValueError("no per-device noise in the raw file")
    return shares


def data_half(zero, data):
    """Unscaled input-referred 1/f power of each data group in the data half."""
    powers = {}
    for group in DATA_GROUPS:
        if (group, "flicker") not in data:
            raise ValueError(f"the data half has no {group} 1/f")
        powers[group] = data[(group, "flicker")]
    # The zero half holds the vbn noise in common mode, so a data half that shows no more of
    # it than the zero half was not steered.
    if powers["reference"] <= 2 * zero.get(("reference", "flicker"), 0.0):
        raise ValueError("the data half shows no more vbn 1/f than the zero half; are both DAC units on one sum node?")
    return powers


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    shares = analyse(read_raw(folder / "noise.raw"))
    print("estimate from .noise, choppers held static, chopped 1/f taken at 32 kHz")
    for group, kind in sorted(shares):
        print(f"{group}_{kind}_uvrms = {math.sqrt(shares[(group, kind)]) * 1e6:.4g}")
    standin = shares.get(("poly", "thermal"), 0.0)
    model = shares.get(("polymodel", "thermal"), 0.0)
    if standin > 0:
        print(f"poly_model_noise_ratio = {model / standin:.4g}")
    print(f"noise_uvrms = {math.sqrt(sum(shares.values())) * 1e6:.4g}")

    data = data_half(shares, analyse(read_raw(folder / "noise_data.raw"), chopped_flicker=False))
    print("data half, both DAC units on sump, 1/f over the band unchopped")
    for group in DATA_GROUPS:
        print(f"data_{group}_flicker_uvrms = {math.sqrt(data[group]) * 1e6:.4g}")
    print(f"dac_reference_uvrms = {DATA_SCALE * math.sqrt(sum(data.values())) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
