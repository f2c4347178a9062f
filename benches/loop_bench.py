"""Loop bench: the transistor loop deck, and at tt the model over the same clocks."""

import contextlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop_post  # noqa: E402
from tools import post  # noqa: E402

MODEL_CORNERS = ("tt",)
POWER = re.compile(r"^power_uw\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
INCLUDE = ".include $ROOT/circuits/frontend.spice"
KIT_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_PREFIX = "sky130_fd_sc_hd__"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


class BenchError(Exception):
    """A simulation or a reading in the bench failed."""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VIN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    try:
        vin = float(os.environ["SIGNOFF_VIN"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VIN is not a number: {os.environ['SIGNOFF_VIN']!r}") from None
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vin": vin,
    }


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A") / KIT_CELLS
    if not path.is_file():
        raise BenchError(f"kit cell library not found: {path}")
    return path


def bench_cells(body, netlist_text, library_text):
    """Kit cells that the bench itself places (its loads) and the netlist lacks, from the kit."""
    defined = set(SUBCKT.findall(netlist_text))
    wanted = sorted({line.split()[-1] for line in body
                     if line[:1].lower() == "x" and line.split()[-1].startswith(KIT_PREFIX)} - defined)
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends[^\n]*$", library_text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"{name} is not in the kit's cell library")
        blocks.append(match.group(0))
    return blocks


def transistor_deck(template, header, netlist, library_text=None):
    """The loop deck with the corner's header and netlist in place of signoff's own insertion."""
    lines = Path(template).read_text().splitlines()
    if not lines or INCLUDE not in lines:
        raise BenchError(f"{template}: no title line or no '{INCLUDE}' line")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    netlist_text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    if library_text is None:
        library_text = kit_library().read_text()
    loads = bench_cells(body, netlist_text, library_text)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *loads, *body]) + "\n"


def run_ngspice(deck_text, folder, name):
    """Run one deck in folder with its log in NAME.log; a failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck} (exit {done.returncode}); see {log}")
    return text


def power(log_text, log):
    found = POWER.findall(log_text)
    if len(found) != 1 or not math.isfinite(float(found[0])):
        raise BenchError(f"{log}: expected one power_uw line")
    return float(found[0])


def transistor_figures(folder, log_text):
    """Every figure of the loop deck and its post script, as before it became a command."""
    try:
        settings = loop_post.read_settings(folder / "loop_settings.txt")
        columns = loop_post.waves.read_wrdata(folder / "loop_waves.txt", loop_post.NAMES)
        figures = loop_post.analyse(columns, settings)
    except (OSError, ValueError) as error:
        raise BenchError(f"loop waves: {error}") from None
    figures["power_uw"] = power(log_text, folder / "loop.log")
    return figures, settings


def density_gap(transistor, model_density):
    """|model - transistors| from a valid transistor run; a voided run gives 1."""
    if transistor["density_error"] >= 1:
        return 1.0
    return abs(model_density - transistor["density"])


def model_figures(folder, settings):
    """Block runs at this corner, then the model over the transistor run's clocks."""
    import model_blocks
    from model import rnm

    # the block runs print their own figures; here they go to a log, off the bench's output
    blocks = folder / "blocks"
    blocks.mkdir(parents=True, exist_ok=True)
    try:
        with open(blocks / "blocks.log", "w") as log, contextlib.redirect_stdout(log):
            params = model_blocks.corner(blocks)
    except (model_blocks.BlockError, OSError, ValueError, RuntimeError) as error:
        raise BenchError(f"block runs: {error}") from None
    # the transistor transient has no noise sources, so the model runs without its own
    try:
        values = rnm.read_params(params)
        values.update(noise_input=0.0, noise_vtune=0.0)
        bits = rnm.run(values, clocks=int(settings["counted"]), vin=settings["vin"],
                       settle=int(settings["settle"]), workdir=folder / "model")
    except (OSError, ValueError, RuntimeError) as error:
        raise BenchError(f"model: {error}") from None
    return float(bits.mean())


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: loop_bench.py DECK")
    try:
        setting = environment()
        folder = setting["folder"]
        deck = transistor_deck(sys.argv[1], setting["header"], setting["netlist"])
        log_text = run_ngspice(deck, folder, "loop")
        figures, settings = transistor_figures(folder, log_text)
        if setting["corner"] in MODEL_CORNERS:
            model_density = model_figures(folder, settings)
            figures["model_density"] = model_density
            figures["density_gap"] = density_gap(figures, model_density)
    except BenchError as error:
        sys.exit(f"loop_bench: {error}")
    post.print_figures(figures)


if __name__ == "__main__":
    main()
