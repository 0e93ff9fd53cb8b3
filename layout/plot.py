import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = "libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, kit, png):
    # The core is tall, so it is drawn turned a quarter, with the resistor
    # bank on the left.
    view = lay.LayoutView()
    index = view.load_layout(gds)
    layout = view.cellview(index).layout()
    layout.transform(db.Trans(db.Trans.R270))
    view.load_layer_props(f"{kit}/{LAYERS}")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1400, 420)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
