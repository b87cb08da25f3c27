import sys
from pathlib import Path

import klayout.lay as lay


def main(gds, layers, png, size=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()

    # the kit's colours where its layer file loads, klayout's defaults otherwise
    if Path(layers).is_file():
        try:
            view.load_layer_props(layers)
        except RuntimeError as error:
            print(f"layout picture: default colours, {layers} did not load ({error})")
    else:
        print(f"layout picture: default colours, no {layers}")

    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: layout_picture.py GDS LYP PNG")
    main(*sys.argv[1:])
