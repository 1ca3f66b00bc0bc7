# Picture of a layout: klayout -zz -r scripts/plot_layout.py -rd gds=FILE.gds -rd png=FILE.png [-rd size=1200]
import pya

# layer, colour, stipple (KLayout's built-in patterns)
STYLE = [
    ("31/0", "#c8e6c9", 0), ("1/0", "#2e7d32", 5), ("128/0", "#ef6c00", 0), ("5/0", "#d32f2f", 0),
    ("26/0", "#6a1b9a", 2), ("8/0", "#1565c0", 9), ("10/0", "#00838f", 10), ("30/0", "#ad1457", 11),
    ("50/0", "#827717", 12), ("67/0", "#5d4037", 13), ("126/0", "#f9a825", 14), ("36/0", "#37474f", 2),
]

pixels = int(globals().get("size", "1200"))  # noqa: F821 (set by -rd)
view = pya.LayoutView()
view.load_layout(gds)  # noqa: F821
view.clear_layers()
for source, colour, stipple in STYLE:
    properties = pya.LayerPropertiesNode()
    properties.source = source
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = stipple
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = max(1, round(pixels * box.height() / box.width()))
view.save_image_with_options(png, pixels, height, 0, 0, 0, box, False)  # noqa: F821
print(f"wrote {png}")  # noqa: F821
