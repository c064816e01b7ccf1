# ============================================================================
# layout_png.py              far_core layout plot for the datasheet
# ============================================================================
"""Renders build/layout/far_core.gds to doc/img/far_core_layout.png with the kit's layer colours.

Run from the project's root with $PYTHON_EXE (it holds the klayout module), after `make layout`.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/far_core.gds"
PNG = "doc/img/far_core_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers shown (GDS layer, datatype): wells, diffusion, poly, li, metals 1-4, MIM
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (93, 44), (94, 20), (95, 20), (122, 16), (75, 20)}


def main():
    if not os.path.exists(GDS):
        print(f"layout_png: {GDS} is missing; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(GDS, 0)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    layout = view.cellview(0).layout()
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        props.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 900, 900)
    print(f"layout_png: wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
