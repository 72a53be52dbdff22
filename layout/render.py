"""Generates doc/caequad_ppf_layout.png from the PPF core GDS (make layout first)."""
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/caequad_ppf.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/caequad_ppf_layout.png"

# layers worth seeing, bottom to top: (layer, datatype, colour)
shown = [
    (1, 0, 0x40a040), (5, 0, 0xd04040), (128, 0, 0xa0a0a0), (8, 0, 0x4060d0),
    (10, 0, 0xc080c0), (30, 0, 0x60c0c0), (50, 0, 0xd0a040), (67, 0, 0x8060a0),
    (36, 0, 0xe0e040), (126, 0, 0xe08020),
]

print(f"reading {source}")
view = lay.LayoutView()
view.load_layout(source)
view.clear_layers()
for layer, datatype, colour in shown:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(target, 800, 800)
print(f"wrote {target}")
