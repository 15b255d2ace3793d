import pya

# cells side by side, a few layers in flat colours: the core's two unless given
# (klayout -zz -rd cells=a,b -rd out=doc/x.png -r layout/plot_core.py)
names = globals().get("cells", "aod_output,aod_classab").split(",")
image = globals().get("out", "doc/core_layout.png")
layout = pya.Layout()
top = layout.create_cell("core")
x = 0
for name in names:
    part = pya.Layout()
    part.read(f"build/layout/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + 10000

view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.select_cell(view.cellview(index).layout().cell_by_name("core"), index)
colours = {(64, 20): 0xc0c0c0, (65, 20): 0x00a000, (65, 44): 0x006060, (66, 20): 0xd00000, (67, 20): 0xa060ff,
           (68, 20): 0x2060ff, (69, 20): 0xff60c0, (70, 20): 0x00c0c0, (71, 20): 0xe0a000, (89, 44): 0x804000}
for (number, datatype), colour in colours.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@{index + 1}"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 0 if number in (64, 65, 66, 89) else 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(image, 1000, 560)
