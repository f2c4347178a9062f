"""Shared ending of the benches' post scripts."""

import os
import sys
from pathlib import Path

from tools import waves


def print_figures(figures, form=".6g"):
    for name, value in figures.items():
        print(f"{name} = {value:{form}}")


def wave_post(script, settings_file, waves_file, names, read_settings, analyse, form=".6g"):
    """Read a run's settings and waveforms, analyse them and print the figures.

    Any missing, cut or garbled file ends the script with one line naming it."""
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit(f"{script}: SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        settings = read_settings(folder / settings_file)
        columns = waves.read_wrdata(folder / waves_file, names)
    except (OSError, ValueError) as error:
        sys.exit(f"{script}: {error}")
    try:
        figures = analyse(columns, settings)
    except ValueError as error:
        sys.exit(f"{script}: {folder / waves_file}: {error}")
    print_figures(figures, form)
