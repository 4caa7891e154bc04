#!/usr/bin/env python3
"""Renders build/gds/csa.gds to a PNG with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(source=ROOT / "build/gds/csa.gds", target=ROOT / "doc/csa_layout.png", width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(source), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5.0, 5.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(target), width, height, 0, 0, 0, box, False)
    print(f"wrote {Path(target).relative_to(ROOT)}")


if __name__ == "__main__":
    main(*sys.argv[1:2] or [])
