"""Model records too long for CI: SNDR against amplitude, and a fine DC sweep for stuck codes.

    python -m model.records amplitude PARAMS... [--out FOLDER]
    python -m model.records dc PARAMS [--out FOLDER]

Each PARAMS is a params.txt written by the model bench's block runs at one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import rnm
from tools import measure

FULL_SCALE = 0.02
CLOCKS = 2**17
SETTLE = 512
TONE_NEAR_HZ = 100.0
AMPLITUDES_DBFS = tuple(range(-60, 1, 6)) + (-4, -2, -1)

DC_SPAN = 0.02
DC_STEP = 1e-4
DC_HOLD = 2048          # counted clocks at each input
DC_LEAD = 128           # clocks after each step that are not counted
STUCK_STEPS = 3         # a flat run this long over steps that should move is a stuck code


def corner_of(path):
    """The corner named in a params file's first comment, else its folder's name."""
    first = Path(path).read_text().splitlines()[0]
    words = first.split()
    if len(words) > 4 and words[:3] == ["#", "Block", "runs"] and words[3] == "at":
        return words[4]
    return Path(path).parent.name


def amplitude_sweep(params, folder):
    """SNDR and SFDR of the model at each tone amplitude, one coherent tone near 100 Hz."""
    values = rnm.read_params(params)
    frequency = measure.coherent_tone(values["fs"], CLOCKS, TONE_NEAR_HZ)
    rows = []
    for dbfs in sorted(set(AMPLITUDES_DBFS)):
        amplitude = FULL_SCALE * 10 ** (dbfs / 20)
        bits = rnm.run(values, clocks=CLOCKS, tone=(amplitude, frequency), settle=SETTLE,
                       workdir=folder / f"tone_{dbfs}", build_dir=folder / "build")
        rows.append((dbfs, measure.sndr(bits, values["fs"], frequency),
                     measure.sfdr(bits, values["fs"], frequency)))
    return frequency, rows


def dc_sweep(params, folder):
    """Density at each DC input of a staircase across the full scale, in one model run."""
    values = rnm.read_params(params)
    inputs = np.round(np.arange(-DC_SPAN, DC_SPAN + DC_STEP / 2, DC_STEP), 10)
    staircase = np.repeat(inputs, DC_LEAD + DC_HOLD)
    record = np.concatenate([np.full(SETTLE, inputs[0]), staircase])
    bits = rnm.run(values, clocks=staircase.size, vin=record, settle=SETTLE, workdir=folder / "dc")
    windows = bits.reshape(inputs.size, DC_LEAD + DC_HOLD)[:, DC_LEAD:]
    return inputs, windows.mean(axis=1)


def stuck_codes(inputs, density):
    """Straight-line fit of density against input, its worst residual, and flat runs.

    A flat run is STUCK_STEPS or more neighbouring inputs with the same density, although
    the ideal density moves by about 1/400 a step, more than five counts of DC_HOLD."""
    slope, intercept = np.polyfit(inputs, density, 1)
    residual = density - (intercept + slope * inputs)
    flats = []
    start = 0
    for index in range(1, inputs.size + 1):
        if index == inputs.size or density[index] != density[start]:
            if index - start >= STUCK_STEPS:
                flats.append((inputs[start], inputs[index - 1], density[start]))
            start = index
    return slope, intercept, residual, flats


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=("amplitude", "dc"))
    parser.add_argument("params", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/model_records"))
    options = parser.parse_args(argv)
    options.out.mkdir(parents=True, exist_ok=True)

    for params in options.params:
        corner = corner_of(params)
        folder = options.out / corner
        folder.mkdir(parents=True, exist_ok=True)
        try:
            if options.record == "amplitude":
                frequency, rows = amplitude_sweep(params, folder)
                table = folder / "sndr_amplitude.csv"
                table.write_text("dbfs,sndr_db,sfdr_db\n"
                                 + "".join(f"{d},{s:.2f},{f:.2f}\n" for d, s, f in rows))
                print(f"{corner}: tone {frequency:.3f} Hz, 2^17 clocks ({table})")
                for dbfs, sndr, sfdr in rows:
                    print(f"  {dbfs:4d} dBFS  SNDR {sndr:6.2f} dB  SFDR {sfdr:6.2f} dB")
            else:
                inputs, density = dc_sweep(params, folder)
                table = folder / "dc_sweep.csv"
                table.write_text("vin_v,density\n"
                                 + "".join(f"{v:.5f},{d:.6f}\n" for v, d in zip(inputs, density)))
                slope, intercept, residual, flats = stuck_codes(inputs, density)
                print(f"{corner}: {inputs.size} inputs, {DC_HOLD} clocks each ({table})")
                print(f"  gain {slope * FULL_SCALE * 2:.4f} of ideal, density {intercept:.4f} at 0 V, "
                      f"worst residual {np.abs(residual).max():.4f} at {inputs[np.argmax(np.abs(residual))] * 1e3:+.1f} mV")
                if flats:
                    for low, high, value in flats:
                        print(f"  stuck: density {value:.4f} from {low * 1e3:+.1f} to {high * 1e3:+.1f} mV")
                else:
                    print(f"  no run of {STUCK_STEPS} or more inputs with the same density")
        except (OSError, ValueError, RuntimeError) as error:
            sys.exit(f"model.records: {params}: {error}")


if __name__ == "__main__":
    main()
