"""Comparator delay and dead time of the oscillator against ramp slope and bias current.

Writes tables/delay_CORNER.csv from ngspice runs of circuits/oscillator.spice at each corner."""

import argparse
import csv
from pathlib import Path

from tools import ngspice

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuits" / "oscillator.spice"
CONTROL_NA = (100, 160, 220, 280, 350)
IBIAS_NA = (250, 500, 1000)
STARVE_RATIO = 1 / 5
CHARGE_PER_PERIOD = 0.22e-6 / 80e3
COLUMNS = ("ibias_na", "starve_na", "control_na", "slope_v_per_us", "trip_below_vdda_v",
           "static_trip_below_vdda_v", "delay_ns", "dead_ns", "frequency_khz")

# vbn diode as in the bias block
BIAS = """
vsupply vdd 0 pwl(0 0 1u {vdd})
rfeed vdd vdda 10
ibias vdd vbn dc 500n
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
"""

# the comparator's first stage alone, for its static trip point
STATIC = """
vstatic vdda_s 0 {vdd}
vramp ramp 0 {vdd}
ibias_s vdda_s vbn_s dc 500n
xdiode_s vbn_s vbn_s 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xtrip_s trip_s ramp vdda_s vdda_s sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstarve_s1 trip_s vbn_s s1 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xstarve_s2 s1 vbn_s s2 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xstarve_s3 s2 vbn_s s3 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xstarve_s4 s3 vbn_s s4 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xstarve_s5 s4 vbn_s 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=16 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
"""


def period_estimate(control_na):
    return CHARGE_PER_PERIOD / (control_na * 1e-9)


def deck():
    lines = [CIRCUIT.read_text(), BIAS, STATIC,
             "icontrol ctrl 0 dc 220n", "xosc ctrl pulse vbn vdda 0 oscillator",
             ".control", "set num_threads=1", "option method=gear reltol=1e-4"]

    # static trip point for each bias current
    for b, ibias in enumerate(IBIAS_NA):
        lines += [f"alter ibias_s dc = {ibias}n",
                  "dc vramp 1.8 0 -0.002",
                  "let half = v(vdda_s)[0]/2",
                  f"meas dc static_{b} when v(trip_s)=half rise=1",
                  f"let static_below_{b} = v(vdda_s)[0] - static_{b}",
                  f"print static_below_{b}",
                  f"set static_below_{b} = \"$&static_below_{b}\""]

    # one transient for each bias and control current
    for b, ibias in enumerate(IBIAS_NA):
        for c, control in enumerate(CONTROL_NA):
            period = period_estimate(control)
            settle = 1e-6 + 1.3 * period
            stop = settle + 2.6 * period
            tag = f"{b}_{c}"
            lines += [
                f"alter ibias dc = {ibias}n",
                f"alter icontrol dc = {control}n",
                f"tran 0.5n {stop:.4e} 0 0.5n uic",
                "let half = v(vdda)[length(v(vdda))-1]/2",
                f"meas tran first_{tag} when v(pulse)=half rise=1 td={settle:.4e}",
                f"meas tran second_{tag} when v(pulse)=half rise=2 td={settle:.4e}",
                f"meas tran bottom_{tag} min v(ctrl) from=first_{tag} to=second_{tag}",
                f"meas tran top_{tag} max v(vdda) from=first_{tag} to=second_{tag}",
                f"meas tran tripped_{tag} when v(xosc.trip)=half rise=1 td=first_{tag}",
                f"let level_{tag} = top_{tag} - $static_below_{b}",
                f"meas tran crossed_{tag} when v(ctrl)=level_{tag} fall=1 td=first_{tag}",
                f"let off_{tag} = 0.8*top_{tag}",
                f"meas tran released_{tag} when v(xosc.resetb)=off_{tag} rise=1 td=tripped_{tag}",
                f"let frequency_{tag} = 1/(second_{tag} - first_{tag})",
                f"let trip_{tag} = top_{tag} - bottom_{tag}",
                f"let delay_{tag} = tripped_{tag} - crossed_{tag}",
                f"let dead_{tag} = released_{tag} - tripped_{tag}",
                f"print frequency_{tag} trip_{tag} delay_{tag} dead_{tag}",
            ]
    lines += [".endc"]
    return "\n".join(lines)


def table(corner):
    found = ngspice.figures(ngspice.run(deck(), corner, timeout=1800))
    rows = []
    for b, ibias in enumerate(IBIAS_NA):
        for c, control in enumerate(CONTROL_NA):
            tag = f"{b}_{c}"
            trip = found[f"trip_{tag}"]
            frequency = found[f"frequency_{tag}"]
            charge = control * 1e-9 / frequency
            rows.append({
                "ibias_na": ibias,
                "starve_na": round(ibias * STARVE_RATIO, 1),
                "control_na": control,
                "slope_v_per_us": round(control * 1e-9 * trip / charge * 1e-6, 4),
                "trip_below_vdda_v": round(trip, 4),
                "static_trip_below_vdda_v": round(found[f"static_below_{b}"], 4),
                "delay_ns": round(found[f"delay_{tag}"] * 1e9, 2),
                "dead_ns": round(found[f"dead_{tag}"] * 1e9, 2),
                "frequency_khz": round(frequency / 1e3, 3),
            })
    return rows


def write(corner, rows, folder):
    path = folder / f"delay_{corner}.csv"
    with path.open("w", newline="") as handle:
        handle.write(f"# made by python3 -m tools.delay_table --corner {corner}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), action="append",
                        help="corner to run (repeatable); default: all three")
    parser.add_argument("--out", type=Path, default=ROOT / "tables")
    arguments = parser.parse_args()

    for corner in arguments.corner or ("tt", "ss_cold", "ff_hot"):
        print(write(corner, table(corner), arguments.out))


if __name__ == "__main__":
    main()
