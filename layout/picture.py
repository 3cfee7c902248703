import pya

folder = "build/layout"
cells = ["orrbq_ssf", "orrbq_fvf", "orrbq_branch"]

layout = pya.Layout()
options = pya.LoadLayoutOptions()
# the cells share the kit's generated devices, which must not be read twice
options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.SkipNewCell
for cell in cells:
    layout.read(f"{folder}/{cell}.gds", options)

top = layout.create_cell("orrbq_core_drawn")
x = 0
for cell in cells:
    child = layout.cell(cell)
    box = child.bbox()
    top.insert(pya.CellInstArray(child.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(20 / layout.dbu)

view = pya.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = top
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
view.save_image("doc/layout.png", 1600, 700)
