# Layout picture
import sys

import klayout.lay as lay

PROPERTIES = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    gds, png = sys.argv[1], sys.argv[2]
    size = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

    # load the GDS with the kit's layer colours
    print(f"plot_layout: drawing {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # write the picture at the cell's aspect ratio, size pixels on its longer side
    box = view.active_cellview().cell.dbbox()
    scale = size / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png} ({width} x {height})", flush=True)


if __name__ == "__main__":
    main()
