# ------------------------------------------------------------------------------
# render.py  PNG picture of a drawn cell for the datasheet
# ------------------------------------------------------------------------------
import sys

import klayout.lay as lay

WIDTH_PX  = 900
HEIGHT_PX = 700


def main(gds, layers, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH_PX, HEIGHT_PX)
    print(f"render: {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: render.py CELL.gds LAYERS.lyp CELL.png")
    main(*sys.argv[1:])
