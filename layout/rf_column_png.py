# run as: klayout -zz -r layout/rf_column_png.py [-rd gds=...] [-rd png=...]
import pya

gds = globals().get("gds", "build/layout/rf_column.gds")
png = globals().get("png", "doc/rf_column.png")

colors = {
    (64, 20): 0x90c090,   # nwell
    (65, 20): 0x40a040,   # diffusion
    (66, 20): 0xd04040,   # poly
    (66, 44): 0x202020,   # licon
    (67, 20): 0xa060c0,   # li
    (67, 44): 0x202020,   # mcon
    (68, 20): 0x4070e0,   # metal1
    (69, 20): 0xe0a030,   # metal2
    (70, 20): 0x30c0c0,   # metal3
}

layout = pya.Layout()
layout.read(gds)
column = layout.cell("rf_column")

# lie the column down so that the picture is wide rather than tall
view_cell = layout.create_cell("rf_column_view")
view_cell.insert(pya.CellInstArray(column.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))

view = pya.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview().cell = view_cell
view.max_hier()
view.clear_layers()
for (layer, datatype), color in colors.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 1 if layer in (64, 65) else 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 2000, 150)
