# Routed layout picture
import os
import sys

import klayout.lay as lay

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PROPERTIES = os.path.join(FLOW_HOME, "platforms", "sky130hd", "sky130hd.lyp")
MAX_BYTES = 150_000
MIN_WIDTH = 400

# Routing and cell layers by GDS number, with their via cuts
SHOWN = {
    (64, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
    (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (66, 20), (65, 20), (235, 4),
}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
    if not os.path.isfile(gds):
        sys.exit(f"layout_image: no GDS at {gds}")

    # Load the GDS with the platform's layer colours
    print(f"layout_image: drawing {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    # Show only wells, diffusion, poly, metals and cuts
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    # Write the picture at the die's aspect ratio, narrowing it until it fits the size limit
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    while True:
        height = int(width * box.height() / box.width())
        view.save_image(png, width, height)
        size = os.path.getsize(png)
        print(f"layout_image: wrote {png} ({width} x {height}, {size} bytes)", flush=True)
        if size <= MAX_BYTES:
            break
        if width <= MIN_WIDTH:
            sys.exit(f"layout_image: {png} is still over {MAX_BYTES} bytes at {width} pixels")
        width = max(MIN_WIDTH, int(width * 0.9))


if __name__ == "__main__":
    main()
