"""Render a GDS to a PNG with KLayout's layout view (batch, no display)."""

import sys

import klayout.lay as lay

COLOURS = {
    (64, 20): 0x99cc99, (65, 20): 0x33aa33, (65, 44): 0x227722, (66, 20): 0xcc3333,
    (66, 13): 0xff9999, (67, 20): 0xaa66ff, (68, 20): 0x3366ff, (69, 20): 0xff66cc,
    (70, 20): 0x00cccc, (71, 20): 0xddaa00, (89, 44): 0x886600, (64, 18): 0xcccc66,
}


def snapshot(gds, png, width=1200, height=900, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key not in COLOURS:
            continue
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % key
        props.fill_color = COLOURS[key]
        props.frame_color = COLOURS[key]
        props.dither_pattern = 5 if key[0] >= 68 else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if window:
        import klayout.db as db
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    window = [float(value) for value in sys.argv[3:7]] if len(sys.argv) > 6 else None
    snapshot(sys.argv[1], sys.argv[2], window=window)
