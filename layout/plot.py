import argparse
import os
from pathlib import Path

import klayout.lay as lay

SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()

    # mask implants, markers and contacts, which only clutter a view this size
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        layer.next()

    # The image is framed on the top cell's own box, because the view's box after zoom_fit is
    # square and would pad a tall core with white on both sides.
    box = view.active_cellview().cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = round(args.width * box.height() / box.width())
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
