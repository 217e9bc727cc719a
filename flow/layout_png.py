"""Picture of the routed logic from the flow's GDS, run with the Python that has the klayout module:
python layout_png.py GDS PNG TITLE"""

import sys

import klayout.lay as lay

# routing metals of the asap7 stack (GDS layer, datatype 0) and the colour each is drawn in
METALS = {20: 0x1f77b4, 30: 0xd62728, 40: 0x2ca02c, 50: 0x9467bd, 60: 0xff7f0e, 70: 0x8c564b}
BOUNDARY = 235


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py GDS PNG TITLE")
        return 2
    gds, png, title = argv
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    layout = view.cellview(index).layout()
    drawn = 0
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype != 0 or info.layer not in METALS:
            continue
        props = lay.LayerPropertiesNode()
        props.source = "%d/0@1" % info.layer
        props.fill_color = METALS[info.layer]
        props.frame_color = METALS[info.layer]
        props.dither_pattern = 0
        props.width = 0
        view.insert_layer(view.end_layers(), props)
        drawn += 1
    if drawn == 0:
        print("no routing metal in %s" % gds)
        return 1
    view.max_hier()
    view.zoom_fit()
    view.set_title(title)
    view.save_image(png, 600, 600)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
