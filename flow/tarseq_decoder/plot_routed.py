# Generates doc/tarseq_decoder_routed.png, the routed decoder from the flow's GDS
import argparse
import os

import klayout.lay as lay

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
RESULTS = "build/flow/tarseq_decoder/results/ihp-sg13g2/tarseq_decoder/base"

# Routing layers only, so that the cells' own drawing does not bury the wires
SHOWN = {"Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
         "TopMetal1.drawing", "TopMetal2.drawing"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=f"{RESULTS}/6_final.gds")
    parser.add_argument("png", nargs="?", default="doc/tarseq_decoder_routed.png")
    parser.add_argument("--layers", default=f"{FLOW_HOME}/platforms/ihp-sg13g2/sg13g2.lyp")
    parser.add_argument("--size", type=int, default=720)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()

    for node in view.each_layer():
        node.visible = node.name in SHOWN
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    print(f"{args.png}: {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
