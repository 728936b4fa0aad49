#!/usr/bin/env python3
"""Picture of the routed gurnard_ctrl from the flow's final GDS (klayout in batch mode)."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"
# routing metals M2 to M7 and the die's outline by (GDS layer, datatype), each in a colour of its own
# because the platform's colours are too pale for a small picture
SHOWN = {(20, 0): 0x1f77b4, (30, 0): 0xd62728, (40, 0): 0x2ca02c, (50, 0): 0xff7f0e, (60, 0): 0x9467bd,
         (70, 0): 0x8c564b, (235, 5): 0x404040}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build/runs/flow/bench"), help="the flow bench's run folder")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/flow_layout.png"))
    parser.add_argument("--pixels", type=int, default=700)
    args = parser.parse_args()

    gds = Path(args.run) / "orfs/results/asap7/gurnard_ctrl/base/6_final.gds"
    if not gds.is_file():
        print(f"no final GDS at {gds}", file=sys.stderr)
        return 1
    if not LAYERS.is_file():
        print(f"no layer properties at {LAYERS}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    for node in view.each_layer():
        colour = SHOWN.get((node.source_layer, node.source_datatype))
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = node.frame_color = colour
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(args.out, args.pixels, args.pixels)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
