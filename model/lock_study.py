"""Quantizer study with the common-mode phase lock: SQNR over g and the lock point c."""

import argparse
import csv
import math
import time
from dataclasses import replace
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from model.phaselock import Lock, lock_point
from model.quantizer import Loop, simulate, tone
from tools import measure

COMMAND = "make study-lock"
ROOT = Path(__file__).resolve().parent.parent

FS = 512e3
CLOCKS = 2**16
SETTLE = 512
AMPLITUDE = 0.02 * 10 ** (-4 / 20)
BAND = (1, 1000)
TONE = measure.coherent_tone(FS, CLOCKS, 100)
PASS_LINE = 63.0

GAINS = np.round(np.arange(0.24, 0.46 + 1e-9, 0.02), 3)
LOCK_POINTS = np.round(np.arange(0.20, 0.45 + 1e-9, 0.005), 3)
HALF_RATE_POINTS = np.round(np.arange(0.20, 0.45 + 1e-9, 0.01), 3)
DESIGN_G = 0.30
DESIGN_SINK = 0.32
NOISE_DENSITY = 4.3e-6 / math.sqrt(999)       # 4.3 uVrms in 1 Hz to 1 kHz
VTUNE_NOISE = (0.0, 0.1e-6, 0.3e-6, 1e-6, 3e-6)
PUMP_MISMATCH = (-0.2, -0.1, 0.0, 0.1, 0.2)
PULL_IN_STARTS = (0.75, 0.81, 1.3, 1.9)
DC_INPUTS = (-0.015, -0.01, 0.0, 0.01, 0.015)
CHUNK = 102

# planned values first; each variant changes the named parts only
FILTERS = {
    "planned": {},
    "C2 2 pF": dict(c2=2e-12),
    "C2 3 pF": dict(c2=3e-12),
    "C1 20 pF, R 1.06 Mohm, C2 2 pF": dict(c1=20e-12, r=1.06e6, c2=2e-12),
    "C1 100 pF, R 0.5 Mohm, C2 10 pF": dict(c1=100e-12, r=0.5e6, c2=10e-12),
}
DIP_POINTS = (0.21, 0.23, 0.25, 0.27, 0.30, 0.34)
DIP_DEAD_TIMES = {100e-9: (0.0, 10e-9, 20e-9, 50e-9), 0.0: (0.0, 20e-9)}

LOCKED = Loop(f0_ratio=1.0, g=DESIGN_G, i_osc=0.65e-6, noise_density=0.0, lock=Lock())
PURE = replace(LOCKED, g=0.0, offset=0.0, mismatch=0.0)


def sink_for(c, divide=1):
    """Sink ratio that puts the ideal lock point at c (c + 0.5 at the odd clocks for divide 2)."""
    return 2 * ((0.5 if divide == 1 else 0.75) - c)


def sine():
    return tone(SETTLE + CLOCKS, FS, TONE, AMPLITUDE)


def settled(record, divide=1):
    """Mean phase at the reference clocks after the settling clocks."""
    return record[..., SETTLE::divide]


def record_sqnr(bits):
    if bits.min() == bits.max():
        return -math.inf
    return measure.sndr(bits, FS, TONE, BAND)


def lock_figures(loop, vin, with_tone=True):
    """SQNR, static c, ripple (peak to peak) and rms of c for every loop of a batch."""
    divide = loop.lock.divide
    bits, record = simulate(loop, vin, trace=True)
    bits = np.atleast_2d(bits)
    c = settled(np.atleast_2d(record["c"]), divide)
    rows = []
    for row_bits, row_c in zip(bits, c):
        rows.append((record_sqnr(row_bits[SETTLE:]) if with_tone else math.nan,
                     lock_point(row_c), float(np.ptp(row_c)), float(np.std(row_c))))
    return rows


# Jobs: each returns (name, payload) and runs one batch of loops

def map_job(args):
    name, gains, sinks, divide = args
    f0_ratio = 1.0 / divide
    loop = replace(LOCKED, f0_ratio=f0_ratio, g=np.asarray(gains),
                   lock=Lock(sink=np.asarray(sinks), divide=divide))
    return name, (gains, sinks, lock_figures(loop, sine()))


def noise_job(args):
    name, gains, sinks = args
    loop = replace(LOCKED, g=np.asarray(gains), noise_density=NOISE_DENSITY,
                   lock=Lock(sink=np.asarray(sinks)))
    bits = np.atleast_2d(simulate(loop, sine()))
    return name, (gains, sinks, [measure.sndr(row[SETTLE:], FS, TONE, BAND) for row in bits])


def design_job(args):
    name, = args
    figures = {}

    # static c and ripple at DC inputs and with the tone
    for level in DC_INPUTS:
        figures[f"dc {level * 1e3:+.0f} mV"] = lock_figures(LOCKED, np.full(SETTLE + 8192, level), False)[0]

    # pump mismatch, with the tone
    loop = replace(LOCKED, lock=Lock(mismatch=np.array(PUMP_MISMATCH)))
    figures["mismatch"] = lock_figures(loop, sine())
    return name, figures


def jitter_job(args):
    name, = args
    figures = {}

    # the lock alone (g = 0), so that vtune noise is the only motion of c
    loop = replace(PURE, lock=Lock(vtune_noise=np.array(VTUNE_NOISE)))
    _, record = simulate(loop, np.zeros(SETTLE + 16384), trace=True)
    c = settled(record["c"])
    figures["alone"] = [float(np.std(row - c[0])) for row in c]

    # the whole loop with the tone
    loop = replace(LOCKED, lock=Lock(vtune_noise=np.array(VTUNE_NOISE)))
    figures["loop"] = lock_figures(loop, sine())
    return name, figures


def filter_job(args):
    name, parts = args
    lock = Lock(**parts)
    figures = {}
    figures["tone"] = lock_figures(replace(LOCKED, lock=lock), sine())[0]
    figures["dc"] = lock_figures(replace(LOCKED, lock=lock), np.full(SETTLE + 8192, 0.0), False)[0]

    # step of the lock point by +0.02 with the quantizer off, overshoot over the step
    step = replace(PURE, lock=replace(lock, step_clock=400, step_sink=-0.04))
    _, record = simulate(step, np.zeros(1200), trace=True)
    c = record["c"]
    before, after = c[300:400].mean(), c[1100:].mean()
    figures["overshoot"] = float(((c[400:] - after) / (after - before)).max())
    figures["step"] = float(after - before)

    # pull-in from free-running starts far from fs: the last clock 0.02 or more from the final c
    start = replace(LOCKED, f0_ratio=np.array(PULL_IN_STARTS), lock=lock)
    _, record = simulate(start, np.zeros(1200), trace=True)
    clocks = []
    for row in record["c"]:
        off = np.flatnonzero(np.abs(row - row[-200:].mean()) >= 0.02)
        clocks.append(int(off[-1]) + 1 if off.size else 0)
    figures["pull_in"] = clocks
    return name, figures


def dip_job(args):
    name, tau, t_dead, c_values = args
    loop = replace(LOCKED, tau=tau, t_dead=np.asarray(t_dead),
                   lock=Lock(sink=np.asarray([sink_for(c) for c in c_values])))
    return name, (t_dead, c_values, lock_figures(loop, sine()))


def run_job(job):
    started = time.time()
    function, args = job
    name, payload = function(args)
    return name, payload, time.time() - started


def jobs():
    """Every batch, largest first."""
    grid_g, grid_c = np.meshgrid(GAINS, LOCK_POINTS, indexing="ij")
    gains, sinks = grid_g.ravel(), sink_for(grid_c.ravel())
    batches = [(map_job, (("map", start), gains[start:start + CHUNK].tolist(),
                          sinks[start:start + CHUNK].tolist(), 1))
               for start in range(0, gains.size, CHUNK)]
    batches.append((map_job, (("half", 0), [DESIGN_G] * HALF_RATE_POINTS.size,
                              [sink_for(c, 2) for c in HALF_RATE_POINTS], 2)))
    noise_points = [(g, c) for g in GAINS for c in (0.31, 0.34, 0.37)]
    batches.append((noise_job, (("noise", 0), [g for g, _ in noise_points],
                                [sink_for(c) for _, c in noise_points])))
    for tau, dead_times in DIP_DEAD_TIMES.items():
        dead = [t for t in dead_times for _ in DIP_POINTS]
        batches.append((dip_job, (("dip", tau), tau, dead, list(DIP_POINTS) * len(dead_times))))
    batches.append((jitter_job, (("jitter", 0),)))
    batches.append((design_job, (("design", 0),)))
    for name, parts in FILTERS.items():
        batches.append((filter_job, (("filter", name), parts)))
    return batches


def text_db(value):
    return "stuck" if value == -math.inf else f"{value:.1f}"


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["f0", "g", "sink", "c_set", "c_lock", "sqnr_db", "ripple_pp", "c_rms"])
        for row in rows:
            writer.writerow(row)


def plot_map(path, grid, c_axis, half_rate, full_rate):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=72,
                                         gridspec_kw={"width_ratios": [1.25, 1]})
    shown = np.clip(grid, 40, 72)
    image = left.pcolormesh(c_axis, GAINS, shown, shading="nearest", cmap="viridis", vmin=40, vmax=72)
    left.contour(c_axis, GAINS, grid, levels=[PASS_LINE], colors="white", linewidths=1.0)
    left.plot([0.34], [DESIGN_G], "r+", markersize=10)
    left.set_xlabel("lock point c set by the sink (cycles)")
    left.set_ylabel("g = I_D / I_osc")
    left.set_title("SQNR (dB) at f0 = fs, white line 63 dB", fontsize=9)
    figure.colorbar(image, ax=left)

    right.plot(full_rate[0], full_rate[1], "b.-", linewidth=0.8, markersize=3, label="f0 = fs")
    right.plot(half_rate[0], half_rate[1], "m.-", linewidth=0.8, markersize=3, label="f0 = fs/2")
    right.axhline(PASS_LINE, color="red", linewidth=0.8, linestyle="--")
    right.set_ylim(20, 75)
    right.set_xlabel("lock point c set by the sink (cycles)")
    right.set_ylabel("SQNR (dB)")
    right.set_title(f"g = {DESIGN_G}", fontsize=9)
    right.legend(fontsize=8, loc="lower center")
    figure.suptitle(f"-4 dBFS at {TONE:.1f} Hz, {CLOCKS} clocks, input noise off ({COMMAND})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def tolerance(c_axis, worst):
    """Widest band of passing lock points around the design point, and its symmetric half-width."""
    centre = int(np.argmin(abs(c_axis - 0.34)))
    if worst[centre] < PASS_LINE:
        return None
    low = high = centre
    while low > 0 and worst[low - 1] >= PASS_LINE:
        low -= 1
    while high < c_axis.size - 1 and worst[high + 1] >= PASS_LINE:
        high += 1
    return c_axis[low], c_axis[high]


def main():
    global CLOCKS, TONE
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--processes", type=int, default=3)
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="record length, for trial runs")
    arguments = parser.parse_args()

    # the workers are forked, so they see the record length set here
    CLOCKS = arguments.clocks
    TONE = measure.coherent_tone(FS, CLOCKS, 100)
    started = time.time()
    print(f"command: {COMMAND}")
    print(f"tone {TONE:.4f} Hz at {20 * math.log10(AMPLITUDE / 0.02):.1f} dBFS, {CLOCKS} clocks after "
          f"{SETTLE}, band {BAND[0]} to {BAND[1]} Hz, f0 = fs locked unless stated")

    results = {}
    cpu = 0.0
    with Pool(arguments.processes) as pool:
        for name, payload, seconds in pool.imap_unordered(run_job, jobs()):
            results[name] = payload
            cpu += seconds
            print(f"  done {name} in {seconds:.0f} s", flush=True)
    print(f"all jobs: {cpu:.0f} s of process time, {time.time() - started:.0f} s wall")

    # Map at f0 = fs
    table = []
    figures = {}
    for key in sorted(name for name in results if name[0] == "map"):
        gains, sinks, rows = results[key]
        for g, sink, row in zip(gains, sinks, rows):
            figures[(round(g, 3), round(0.5 - sink / 2, 3))] = row
    grid = np.array([[figures[(g, c)][0] for c in LOCK_POINTS] for g in GAINS])
    c_lock = np.array([[figures[(g, c)][1] for c in LOCK_POINTS] for g in GAINS])
    c_axis = np.median(c_lock, axis=0)
    for g in GAINS:
        for c in LOCK_POINTS:
            sqnr, measured, ripple, rms = figures[(g, c)]
            table.append(["fs", g, f"{sink_for(c):.3f}", c, f"{measured:.4f}", text_db(sqnr),
                          f"{ripple:.4f}", f"{rms:.4f}"])

    print("\nSQNR (dB) at f0 = fs; columns g, rows the lock point set by the sink (and as the model finds it)")
    print("c_set  c_lock " + " ".join(f"{g:5.2f}" for g in GAINS) + "  worst")
    worst = grid.min(axis=0)
    for index, c in enumerate(LOCK_POINTS):
        print(f"{c:5.3f}  {c_axis[index]:6.4f} " + " ".join(f"{grid[i, index]:5.1f}" for i in range(GAINS.size))
              + f"  {worst[index]:5.1f}")
    working = worst >= PASS_LINE
    if working.any():
        offset = c_lock[:, working] - LOCK_POINTS[working]
        print(f"c_lock - c_set where every g passes: {offset.min():+.4f} to {offset.max():+.4f}; "
              f"spread over g at one sink at most {np.ptp(c_lock[:, working], axis=0).max():.4f}")
    band = tolerance(LOCK_POINTS, worst)
    design_index = int(np.argmin(abs(LOCK_POINTS - 0.34)))
    print(f"\nat c_set = 0.34 (c_lock {c_axis[design_index]:.4f}): SQNR over g "
          + ", ".join(f"{g:.2f}: {grid[i, design_index]:.1f}" for i, g in enumerate(GAINS)))
    if band is None:
        print("the design point itself misses 63 dB at some g")
    else:
        low, high = band
        centre = LOCK_POINTS[design_index]
        print(f"63 dB at every g for c_set from {low:.3f} to {high:.3f}: "
              f"-{centre - low:.4f} / +{high - centre:.4f} around {centre:.4f}, "
              f"so the tolerance is +-{min(centre - low, high - centre):.3f}")
        edges = [np.median(c_lock[:, int(np.argmin(abs(LOCK_POINTS - edge)))]) for edge in (low, 0.34, high)]
        print(f"the same band in the model's lock point: {edges[0]:.4f} to {edges[2]:.4f} "
              f"around {edges[1]:.4f}")
    passing = worst >= PASS_LINE
    print("every passing c_set: " + " ".join(f"{c:.3f}" for c in LOCK_POINTS[passing]))

    # Ripple over the map
    ripple = np.array([[figures[(g, c)][2] for c in LOCK_POINTS] for g in GAINS])
    rms = np.array([[figures[(g, c)][3] for c in LOCK_POINTS] for g in GAINS])
    print("\nripple of c (peak to peak) and rms with the tone, at c_set = 0.34, over g: "
          + ", ".join(f"{g:.2f}: {ripple[i, design_index]:.4f}/{rms[i, design_index]:.4f}"
                      for i, g in enumerate(GAINS)))

    # Half rate
    gains, sinks, rows = results[("half", 0)]
    half_sqnr = np.array([row[0] for row in rows])
    print(f"\nf0 = fs/2, g = {DESIGN_G}, reference on every second CLK fall")
    print("c_set  c_lock  sqnr_db  ripple_pp   (f0 = fs at the same c_set)")
    for c, sink, row in zip(HALF_RATE_POINTS, sinks, rows):
        index = int(np.argmin(abs(LOCK_POINTS - c)))
        g_index = int(np.argmin(abs(GAINS - DESIGN_G)))
        print(f"{c:5.3f}  {row[1]:6.4f}  {text_db(row[0]):>7}  {row[2]:9.4f}   {grid[g_index, index]:.1f}")
        table.append(["fs/2", DESIGN_G, f"{sink:.3f}", c, f"{row[1]:.4f}", text_db(row[0]),
                      f"{row[2]:.4f}", f"{row[3]:.4f}"])
    print(f"fs/2 points at 63 dB or more: {int(np.sum(half_sqnr >= PASS_LINE))} of {half_sqnr.size}")

    # SNDR with the input noise
    gains, sinks, values = results[("noise", 0)]
    print(f"\nSNDR (dB) with {NOISE_DENSITY * math.sqrt(999) * 1e6:.1f} uVrms input noise, one seed")
    print("c_set  " + " ".join(f"{g:5.2f}" for g in GAINS) + "  worst")
    for c in (0.31, 0.34, 0.37):
        line = [value for g, sink, value in zip(gains, sinks, values) if abs(0.5 - sink / 2 - c) < 1e-6]
        print(f"{c:5.3f}  " + " ".join(f"{value:5.1f}" for value in line) + f"  {min(line):5.1f}")

    # Design point
    design = results[("design", 0)]
    print(f"\ndesign point: f0 = fs, g = {DESIGN_G}, sink {DESIGN_SINK}, planned filter")
    print("input        c_lock  ripple_pp  c_rms   sqnr_db")
    for label, row in design.items():
        if label == "mismatch":
            continue
        print(f"{label:<12} {row[1]:.4f}  {row[2]:9.4f}  {row[3]:.4f}  "
              + ("" if math.isnan(row[0]) else f"{row[0]:.1f}"))
    print("pump mismatch  c_lock  shift   sqnr_db")
    reference = design["mismatch"][PUMP_MISMATCH.index(0.0)][1]
    for epsilon, row in zip(PUMP_MISMATCH, design["mismatch"]):
        print(f"{epsilon:+13.2f}  {row[1]:.4f}  {row[1] - reference:+.4f}  {row[0]:.1f}")
    slope = np.polyfit(PUMP_MISMATCH, [row[1] for row in design["mismatch"]], 1)[0]
    print(f"c moves by {slope:.3f} epsilon")

    jitter = results[("jitter", 0)]
    print("vtune noise (uV/sqrt(Hz))  jitter of c, lock alone  c_rms in the loop  sqnr_db")
    for density, alone, row in zip(VTUNE_NOISE, jitter["alone"], jitter["loop"]):
        print(f"{density * 1e6:26.2f}  {alone:24.5f}  {row[3]:17.4f}  {row[0]:.1f}")
    per_volt = np.polyfit(VTUNE_NOISE, jitter["alone"], 1)[0]
    print(f"jitter of c is {per_volt * 1e-6:.5f} cycle rms per uV/sqrt(Hz), so 0.002 cycle rms needs "
          f"vtune noise under {0.002 / per_volt * 1e6:.2f} uV/sqrt(Hz)")

    # Filter variants
    print("\nfilter                           sqnr_db  ripple_pp(tone)  ripple_pp(0 V)  c_rms(tone)"
          "  overshoot  pull-in clocks from f0/fs " + " ".join(f"{f:.2f}" for f in PULL_IN_STARTS))
    for name in FILTERS:
        figures_f = results[("filter", name)]
        tone_row, dc_row = figures_f["tone"], figures_f["dc"]
        print(f"{name:<32} {tone_row[0]:7.1f}  {tone_row[2]:15.4f}  {dc_row[2]:14.4f}  {tone_row[3]:11.4f}"
              f"  {figures_f['overshoot']:9.2f}  " + " ".join(str(k) for k in figures_f["pull_in"]))

    # Dip near c = 0.2 to 0.25
    print(f"\nthe dip, g = {DESIGN_G}: SQNR (dB) by sum-node pole and dead time")
    for tau, dead_times in DIP_DEAD_TIMES.items():
        t_dead, c_values, rows = results[("dip", tau)]
        for dead in dead_times:
            line = [row for t, row in zip(t_dead, rows) if t == dead]
            print(f"tau {tau * 1e9:3.0f} ns, t_dead {dead * 1e9:2.0f} ns: "
                  + "  ".join(f"c {c:.2f}: {text_db(row[0])}" for c, row in zip(c_values, line)))

    arguments.out.mkdir(parents=True, exist_ok=True)
    write_table(arguments.out / "quantizer_lock_table.csv", table)
    g_index = int(np.argmin(abs(GAINS - DESIGN_G)))
    plot_map(arguments.out / "quantizer_lock_map.png", grid, LOCK_POINTS,
             (HALF_RATE_POINTS, half_sqnr), (LOCK_POINTS, grid[g_index]))
    print(f"\nwrote {arguments.out / 'quantizer_lock_table.csv'} and "
          f"{arguments.out / 'quantizer_lock_map.png'} in {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
