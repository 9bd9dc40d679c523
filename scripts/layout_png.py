# Picture of the drawn core for the documents

import os
import sys

import klayout.db as db
import klayout.lay as lay

COLORS = {(64, 20): 0x8080ff, (65, 20): 0x40c040, (65, 44): 0x208020, (66, 20): 0xe04040,
          (68, 20): 0x4060ff, (69, 20): 0xc060ff, (70, 20): 0x40c0c0, (71, 20): 0xe0a040,
          (89, 44): 0xa0a0a0}


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/osalume_core.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/osalume_core_layout.png"
    if not os.path.exists(source):
        sys.exit("no layout at %s; run make gds first" % source)
    view = lay.LayoutView()
    view.load_layout(source)
    view.max_hier()

    # show the drawn layers only, each in its own colour
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key not in COLORS:
            continue
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % key
        props.fill_color = props.frame_color = COLORS[key]
        props.dither_pattern = 1 if key in ((89, 44), (71, 20)) else 0
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    view.save_image(target, 1200, max(200, round(1200 * box.height() / box.width())))
    print("wrote %s" % target)


if __name__ == "__main__":
    main()
