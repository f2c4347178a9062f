"""Quantizer study: SQNR against f0/fs, g and dead time, and the worst case over the f0 spread."""

import argparse
import csv
import math
import time
from dataclasses import replace
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from model.quantizer import Loop, simulate, tone
from tools import measure

COMMAND = "python3 -m model.study"
ROOT = Path(__file__).resolve().parent.parent

FS = 512e3
CLOCKS = 2**16
SETTLE = 256
AMPLITUDE = 0.02 * 10 ** (-4 / 20)
BAND = (1, 1000)
TONE = measure.coherent_tone(FS, CLOCKS, 100)

GAINS = (0.3, 0.5, 0.73, 1.0)
DEAD_TIMES = (0.0, 20e-9, 50e-9, 100e-9)
DEAD_TIME_LIMIT_SWEEP = (0.0, 10e-9, 20e-9, 35e-9, 50e-9, 75e-9, 100e-9, 150e-9, 200e-9)
DESIGN_DEAD_TIME = 20e-9
PASS_LINE = 63.0
DC_INPUTS = (-0.015, -0.010, -0.005, 0.0, 0.005, 0.010, 0.015)

# f0 spread as (lowest, highest) over nominal. The crossings take C_T +-13 % with
# f0 ~ 1/vdda; a supply-independent trip point leaves C_T +-13 % and +-2 % process.
# The oscillator schematic moves f0 by -19 % (ss_cold) and +30 % (ff_hot) at the
# locked corners, because its trip depth and the MIM corner move together.
SPREADS = {
    "corners": (0.98, 1.02),
    "crossings": (0.81, 1.25),
    "fixed_trip": (0.98 / 1.13, 1.02 / 0.87),
    "schematic_corners": (0.81, 1.30),
}

QUIET = Loop(noise_density=0.0)
CHUNK = 400


def ratio_grid(step=0.0025, fine_step=0.0005, fine_width=0.02, denominator=20):
    """f0/fs from 0.05 to 1.05, five times finer near 1/3, 1/2 and 1.

    Every p/q with q up to 20 is added too, because the idle-tone holes of the
    quantizer sit on those ratios and can be narrower than the step."""
    coarse = np.arange(0.05, 1.05 + step / 2, step)
    fine = [np.arange(centre - fine_width, centre + fine_width + fine_step / 2, fine_step)
            for centre in (1 / 3, 1 / 2, 1.0)]
    rational = [p / q for q in range(1, denominator + 1) for p in range(1, 2 * q)]
    grid = np.unique(np.round(np.concatenate([coarse, *fine, rational]), 5))
    return grid[(grid >= 0.05 - 1e-9) & (grid <= 1.05 + 1e-9)]


def record_sndr(record):
    # A loop that sticks gives a constant DOUT and no tone at all
    if record.min() == record.max():
        return -math.inf
    return measure.sndr(record, FS, TONE, BAND)


def _sndr_job(job):
    settings, f0_ratio, g, t_dead = job
    loop = replace(settings, f0_ratio=f0_ratio, g=g, t_dead=t_dead)
    bits = simulate(loop, tone(SETTLE + CLOCKS, FS, TONE, AMPLITUDE))[:, SETTLE:]
    return np.array([record_sndr(record) for record in bits])


def sweep(pool, settings, f0_ratio, g, t_dead):
    """SNDR (dB) of every (f0_ratio, g, t_dead) triple, split over the pool."""
    f0_ratio, g, t_dead = (np.asarray(value, dtype=float).ravel()
                           for value in np.broadcast_arrays(f0_ratio, g, t_dead))
    jobs = [(settings, f0_ratio[start:start + CHUNK], g[start:start + CHUNK],
             t_dead[start:start + CHUNK])
            for start in range(0, f0_ratio.size, CHUNK)]
    return np.concatenate(pool.map(_sndr_job, jobs))


def spread_worst(ratios, values, nominal, spread, span=(0.05, 1.05)):
    """Worst SNDR over the points inside the spread of one nominal f0/fs (None if it leaves span)."""
    low, high = nominal * spread[0], nominal * spread[1]
    if low < span[0] - 1e-9 or high > span[1] + 1e-9:
        return None
    inside = (ratios >= low - 1e-9) & (ratios <= high + 1e-9)
    return measure.worst_sndr(values[inside])


def candidates(ratios, values):
    """Worst SNDR over each spread, for every grid point taken as nominal."""
    return {name: [spread_worst(ratios, values, nominal, spread) for nominal in ratios]
            for name, spread in SPREADS.items()}


def best_placement(ratios, values, spread_name):
    worst = candidates(ratios, values)[spread_name]
    scored = [(score, values[index], ratios[index]) for index, score in enumerate(worst)
              if score is not None]
    score, at_nominal, nominal = max(scored)
    return nominal, score, at_nominal


def text_db(value):
    if value is None:
        return ""
    return "stuck" if value == -math.inf else f"{value:.1f}"


def write_table(path, curves, ratios):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["f0_ratio", "g", "t_dead_ns", "chop_edge", "input_noise", "sndr_db",
                         *(f"worst_{name}_db" for name in SPREADS)])
        for (g, t_dead, edge, noisy), values in curves.items():
            worst = candidates(ratios, values)
            for index, ratio in enumerate(ratios):
                writer.writerow([f"{ratio:.5f}", g, round(t_dead * 1e9), edge,
                                 "on" if noisy else "off", text_db(values[index]),
                                 *(text_db(worst[name][index]) for name in SPREADS)])


def plot_map(path, ratios, curves, chosen, limit_curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    nominal, g_chosen = chosen
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 7.5), dpi=80)

    def shade(axis):
        for name, colour in (("crossings", "#f4d7a1"), ("fixed_trip", "#b9d6ee")):
            low, high = SPREADS[name]
            axis.axvspan(nominal * low, nominal * high, color=colour, alpha=0.6,
                         label=f"{name.replace('_', ' ')} spread")
        axis.axvline(nominal, color="grey", linewidth=0.8)
        axis.axhline(PASS_LINE, color="red", linewidth=0.8, linestyle="--", label="63 dB pass line")

    # Map per g
    shade(upper)
    for g in GAINS:
        values = np.clip(curves[(g, DESIGN_DEAD_TIME, "rise", False)], 0, None)
        upper.plot(ratios, values, linewidth=0.8, label=f"g = {g}")
    upper.set_xlim(0.05, 1.05)
    upper.set_ylim(0, 85)
    upper.set_xlabel("f0 / fs")
    upper.set_ylabel("SQNR (dB)")
    upper.set_title(f"-4 dBFS at {TONE:.1f} Hz, {CLOCKS} clocks, input noise off, t_dead {DESIGN_DEAD_TIME * 1e9:.0f} ns")
    upper.legend(fontsize=7, ncol=4, loc="upper center")

    # Dead time and chop edge around the chosen spread
    shade(lower)
    for label, (values, style) in limit_curves.items():
        lower.plot(ratios, np.clip(values, 0, None), style, linewidth=0.8, label=label)
    lower.set_xlim(nominal * 0.75, nominal * 1.3)
    lower.set_ylim(0, 85)
    lower.set_xlabel("f0 / fs")
    lower.set_ylabel("SNDR (dB)")
    lower.set_title(f"g = {g_chosen}, around the chosen placement")
    lower.legend(fontsize=7, ncol=3, loc="upper center")

    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--processes", type=int, default=2)
    arguments = parser.parse_args()
    started = time.time()
    print(f"command: {COMMAND}")
    print(f"tone {TONE:.4f} Hz at {20 * math.log10(AMPLITUDE / 0.02):.1f} dBFS, {CLOCKS} clocks, "
          f"band {BAND[0]} to {BAND[1]} Hz, Hann, input noise off unless stated")

    ratios = ratio_grid()
    curves = {}
    with Pool(arguments.processes) as pool:

        # Map over f0/fs, g and dead time
        grid_g, grid_dead, grid_ratio = np.meshgrid(GAINS, DEAD_TIMES, ratios, indexing="ij")
        values = sweep(pool, QUIET, grid_ratio, grid_g, grid_dead).reshape(grid_g.shape)
        for i, g in enumerate(GAINS):
            for j, t_dead in enumerate(DEAD_TIMES):
                curves[(g, t_dead, "rise", False)] = values[i, j]
        print(f"map: {values.size} runs, {time.time() - started:.0f} s")

        # Best placement for every g and dead time
        print("\nbest nominal f0/fs for the crossings spread (SQNR, dB)")
        print("g     t_dead  nominal  at_nominal  worst_corners  worst_crossings  worst_fixed_trip"
              "  worst_schematic_corners")
        summary = {}
        for g in GAINS:
            for t_dead in DEAD_TIMES:
                curve = curves[(g, t_dead, "rise", False)]
                nominal, worst_crossings, at_nominal = best_placement(ratios, curve, "crossings")
                corners = spread_worst(ratios, curve, nominal, SPREADS["corners"])
                fixed = spread_worst(ratios, curve, nominal, SPREADS["fixed_trip"])
                drawn = spread_worst(ratios, curve, nominal, SPREADS["schematic_corners"])
                summary[(g, t_dead)] = (nominal, at_nominal, corners, worst_crossings, fixed)
                print(f"{g:<5} {t_dead * 1e9:5.0f}  {nominal:7.4f}  {at_nominal:10.1f}  "
                      f"{corners:13.1f}  {worst_crossings:15.1f}  {fixed:16.1f}  {text_db(drawn):>23}")

        # Each best placement again at 0.0005 steps over its crossings spread
        low, high = SPREADS["crossings"]
        print(f"\nbest placements at t_dead = {DESIGN_DEAD_TIME * 1e9:.0f} ns, crossings spread "
              f"at 0.0005 steps")
        dense = {g: np.round(np.arange(summary[(g, DESIGN_DEAD_TIME)][0] * low,
                                       summary[(g, DESIGN_DEAD_TIME)][0] * high + 1e-4, 0.0005), 5)
                 for g in GAINS}
        values = sweep(pool, QUIET, np.concatenate(list(dense.values())),
                       np.concatenate([np.full(dense[g].size, g) for g in GAINS]), DESIGN_DEAD_TIME)
        dense_worst = {}
        for g in GAINS:
            part, values = values[:dense[g].size], values[dense[g].size:]
            dense_worst[g] = measure.worst_sndr(part)
            print(f"g = {g}: f0/fs {summary[(g, DESIGN_DEAD_TIME)][0]:.4f}, worst {dense_worst[g]:.1f} dB "
                  f"at f0/fs = {dense[g][np.argmin(part)]:.4f} ({dense[g].size} points)")
        g_chosen = max(GAINS, key=lambda g: dense_worst[g])
        nominal = summary[(g_chosen, DESIGN_DEAD_TIME)][0]
        print(f"\nchosen: f0/fs = {nominal:.4f}, g = {g_chosen}, worst over the crossings "
              f"{dense_worst[g_chosen]:.1f} dB")

        print("\nother spreads at t_dead = {:.0f} ns".format(DESIGN_DEAD_TIME * 1e9))
        for g in GAINS:
            curve = curves[(g, DESIGN_DEAD_TIME, "rise", False)]
            fixed_nominal, fixed_worst, _ = best_placement(ratios, curve, "fixed_trip")
            corner_nominal, corner_worst, _ = best_placement(ratios, curve, "corners")
            drawn_nominal, drawn_worst, _ = best_placement(ratios, curve, "schematic_corners")
            print(f"g = {g}: best for fixed trip {fixed_nominal:.4f} ({fixed_worst:.1f} dB), "
                  f"for corners alone {corner_nominal:.4f} ({corner_worst:.1f} dB), "
                  f"for the schematic's corners {drawn_nominal:.4f} ({drawn_worst:.1f} dB)")

        # Chop edge at CLK fall, and input noise on, for the chosen g
        fall = replace(QUIET, chop_edge="fall")
        curves[(g_chosen, DESIGN_DEAD_TIME, "fall", False)] = sweep(
            pool, fall, ratios, g_chosen, DESIGN_DEAD_TIME)
        curves[(g_chosen, DESIGN_DEAD_TIME, "rise", True)] = sweep(
            pool, Loop(), ratios, g_chosen, DESIGN_DEAD_TIME)
        print(f"\nat the chosen placement, g = {g_chosen}, t_dead = {DESIGN_DEAD_TIME * 1e9:.0f} ns, tau = 100 ns")
        print("case                 at_nominal  worst_corners  worst_crossings  worst_fixed_trip"
              "  worst_schematic_corners")
        for label, key in (("chop at CLK rise", (g_chosen, DESIGN_DEAD_TIME, "rise", False)),
                           ("chop at CLK fall", (g_chosen, DESIGN_DEAD_TIME, "fall", False)),
                           ("rise, input noise", (g_chosen, DESIGN_DEAD_TIME, "rise", True))):
            curve = curves[key]
            at_nominal = curve[np.argmin(abs(ratios - nominal))]
            print(f"{label:<20} {at_nominal:10.1f}  "
                  + "  ".join(f"{spread_worst(ratios, curve, nominal, SPREADS[name]):{width}.1f}"
                              for name, width in (("corners", 13), ("crossings", 15), ("fixed_trip", 16),
                                                  ("schematic_corners", 23))))
        difference = (curves[(g_chosen, DESIGN_DEAD_TIME, "fall", False)]
                      - curves[(g_chosen, DESIGN_DEAD_TIME, "rise", False)])
        difference = difference[np.isfinite(difference)]
        print(f"fall minus rise over the whole map: median {np.median(difference):.1f} dB, "
              f"10th percentile {np.percentile(difference, 10):.1f} dB")

        # Dead-time limit at the chosen placement
        low, high = SPREADS["crossings"]
        window = (ratios >= nominal * low - 1e-9) & (ratios <= nominal * high + 1e-9)
        window_ratios = ratios[window]
        grid_dead, grid_ratio = np.meshgrid(DEAD_TIME_LIMIT_SWEEP, window_ratios, indexing="ij")
        limit_values = sweep(pool, QUIET, grid_ratio, g_chosen, grid_dead).reshape(grid_dead.shape)
        print(f"\ndead time at f0/fs = {nominal:.4f}, g = {g_chosen}")
        print("t_dead_ns  at_nominal  worst_corners  worst_crossings")
        for t_dead, curve in zip(DEAD_TIME_LIMIT_SWEEP, limit_values):
            at_nominal = curve[np.argmin(abs(window_ratios - nominal))]
            corners = spread_worst(window_ratios, curve, nominal, SPREADS["corners"], (0, 2))
            crossings = measure.worst_sndr(curve)
            mark = " pass" if corners >= PASS_LINE else ""
            print(f"{t_dead * 1e9:9.0f}  {at_nominal:10.1f}  {corners:13.1f}  {crossings:15.1f}{mark}")

        # Density against (1 + vin/FS)/2
        print(f"\nDC density at f0/fs = {nominal:.4f}, g = {g_chosen}, 8192 clocks after {SETTLE}")
        print("case                       " + " ".join(f"{vin * 1e3:+7.1f}" for vin in DC_INPUTS) + "   worst")
        ideal = replace(QUIET, offset=0.0, mismatch=0.0)
        for label, settings, t_dead in (
                ("ideal", replace(ideal, tau=0.0), 0.0),
                ("tau 100 ns, t_dead 20 ns", ideal, DESIGN_DEAD_TIME),
                ("plus offset and mismatch", QUIET, DESIGN_DEAD_TIME)):
            errors = []
            for level in DC_INPUTS:
                loop = replace(settings, f0_ratio=nominal, g=g_chosen, t_dead=t_dead)
                bits = simulate(loop, np.full(SETTLE + 8192, level))
                errors.append(measure.density_error(bits[SETTLE:], level))
            print(f"{label:<27}" + " ".join(f"{error:7.4f}" for error in errors)
                  + f"  {measure.worst_error(errors):6.4f}")

        # Input range of the ideal loop, here and at the plan's placement
        levels = np.round(np.arange(-0.02, 0.02 + 1e-6, 0.0025), 4) + 0.0
        print(f"\ndensity error over the input range, ideal loop, 4096 clocks after {SETTLE}")
        print("f0/fs   g     " + " ".join(f"{vin * 1e3:+6.1f}" for vin in levels))
        for ratio, g in ((nominal, g_chosen), (0.40, 0.73)):
            loop = replace(ideal, tau=0.0, f0_ratio=ratio, g=g, t_dead=0.0)
            errors = [measure.density_error(simulate(loop, np.full(SETTLE + 4096, vin))[SETTLE:], vin)
                      for vin in levels]
            print(f"{ratio:.4f}  {g:<5} " + " ".join(f"{error:6.3f}" for error in errors))

    arguments.out.mkdir(parents=True, exist_ok=True)
    write_table(arguments.out / "quantizer_table.csv", curves, ratios)

    limit_curves = {}
    for t_dead in DEAD_TIMES:
        limit_curves[f"t_dead {t_dead * 1e9:.0f} ns"] = (curves[(g_chosen, t_dead, "rise", False)], "-")
    limit_curves[f"chop at CLK fall, {DESIGN_DEAD_TIME * 1e9:.0f} ns"] = (
        curves[(g_chosen, DESIGN_DEAD_TIME, "fall", False)], "k--")
    limit_curves["input noise on"] = (curves[(g_chosen, DESIGN_DEAD_TIME, "rise", True)], "m:")
    plot_map(arguments.out / "quantizer_map.png", ratios, curves, (nominal, g_chosen), limit_curves)
    print(f"\nwrote {arguments.out / 'quantizer_table.csv'} and {arguments.out / 'quantizer_map.png'} "
          f"in {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
