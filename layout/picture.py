# Picture of a drawn layout

import sys

import klayout.lay as lay

# Colours of the drawn layers, by GDS layer and datatype
COLOURS = {
    (64, 20): 0xd8d8d8,  # nwell
    (65, 20): 0x2ca02c,  # diffusion
    (66, 20): 0xd62728,  # poly
    (67, 20): 0x9e9ac8,  # local interconnect
    (68, 20): 0x1f77b4,  # metal 1
    (69, 20): 0xe377c2,  # metal 2
    (70, 20): 0x17becf,  # metal 3
    (71, 20): 0xff7f0e,  # metal 4
    (89, 44): 0x8c564b,  # MIM capacitor
}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png PIXELS")
    gds, png, pixels = sys.argv[1], sys.argv[2], int(sys.argv[3])

    # Load the layout with every level visible
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()

    # Show the drawn layers alone
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current().dup()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if props.visible:
            props.fill_color = COLOURS[key]
            props.frame_color = COLOURS[key]
            props.dither_pattern = 5
        view.set_layer_properties(layer, props)
        layer.next()

    # Write the picture
    view.zoom_fit()
    view.save_image(png, pixels, pixels)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
