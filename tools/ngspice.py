"""Batch ngspice runs on SKY130 for the design tables (not for sign-off)."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": 0},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 70},
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"kit model library not found: {path}")
    return path


def header(corner):
    """Model section, temperature and vdd for one of CORNERS."""
    setting = CORNERS[corner]
    return "\n".join([
        f".lib {kit_library()} {setting['process']}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        ".option seed=1",
    ])


def run(body, corner, timeout=600):
    """Run one deck (title line added here) and return its standard output.

    A deck that ngspice rejects, or that prints an error, raises."""
    deck = f"* design table run at {corner}\n{header(corner)}\n{body}\n.end\n"
    with tempfile.TemporaryDirectory(prefix="tables-") as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n")
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed at {corner}:\n{text[-3000:]}")
    return text


def figures(text):
    """The 'name = number' lines of a run, as a dict; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
