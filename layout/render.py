"""Renders the drawn pair to doc/oscillator_pair_layout.png with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    layout = ROOT / "build" / "layout" / "oscillator_pair.gds"
    if not layout.exists():
        sys.exit(f"{layout} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(layout))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / "oscillator_pair_layout.png"), 1400, 340)


if __name__ == "__main__":
    main()
