# ============================================================================
# floorplan.py   floor plan image of the drawn gmc_lpf
# ============================================================================
#
# Writes floorplan.png beside this script from build/gds/gmc_lpf.gds, with
# the wells, devices, metals and MIM in colour and each placed cell framed
# and named. Run it with python3 after `make layout`.

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
GDS  = ROOT / "build" / "gds" / "gmc_lpf.gds"
PNG  = HERE / "floorplan.png"
SIZE = (900, 900)

# GDS layer, colour and fill pattern (0 solid, 1 hollow, 5 and 9 hatched)
LAYERS = {
    (64, 20): (0x4d6fd9, 9),    # nwell
    (65, 20): (0x33aa33, 5),    # diff
    (65, 44): (0x99bb33, 5),    # tap
    (66, 20): (0xcc3333, 5),    # poly
    (68, 20): (0x5599ff, 1),    # met1
    (70, 20): (0x33ccaa, 1),    # met3
    (71, 20): (0xff9900, 0),    # met4
    (89, 44): (0xe8d800, 5),    # capm
}


def main():
    if not GDS.is_file():
        print(f"floorplan: {GDS} is missing; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(GDS), True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top.name != "gmc_lpf":
        print(f"floorplan: the top cell of {GDS} is {top.name}, not gmc_lpf", file=sys.stderr)
        return 1

    # cell frames and names on a layer of their own
    frames = layout.layer(1000, 0)
    for instance in top.each_inst():
        box = instance.bbox()
        top.shapes(frames).insert(box)
        top.shapes(frames).insert(db.Text(instance.cell.name.replace("gmc_", ""),
                                          db.Trans(box.center())))

    view.clear_layers()
    for (layer, datatype), (colour, pattern) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerPropertiesNode()
    props.source = f"1000/0@{index + 1}"
    props.frame_color = 0x000000
    props.dither_pattern = 1
    props.width = 2
    view.insert_layer(view.end_layers(), props)
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "8")
    view.set_config("text-color", "#000000")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), *SIZE)
    box = top.dbbox()
    print(f"floorplan: wrote {PNG.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
