# run by klayout -zz with GDS (one or more files, space-separated), PNG and RUN in the environment;
# the blocks are placed side by side in the order given, each named below itself
import os
import pya

paths = os.environ["GDS"].split()
png = os.environ["PNG"]
run = os.environ.get("RUN", "")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("blocks")
names = layout.layer(255, 0)
gap = 8.0
x = 0.0
tallest = 0.0
for path in paths:
    block = pya.Layout()
    block.read(path)
    source = block.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    top.shapes(names).insert(pya.DText(source.name, pya.DTrans(x, -6.0)))
    x += box.width() + gap
    tallest = max(tallest, box.height())

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.show_layout(layout, False)
view.active_cellview_index = index
view.select_cell(top.cell_index(), index)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.add_missing_layers()
view.max_hier()

# caption naming the run, wrapped to the picture's width, because text past the view is cut off
box = top.dbbox()
height = max(box.height(), 40.0) * 0.03
if run:
    lines = [""]
    for word in run.split():
        if lines[-1] and len(lines[-1]) + len(word) >= 90:
            lines.append(word)
        else:
            lines[-1] = (lines[-1] + " " + word).strip()
    for number, line in enumerate(lines):
        top.shapes(names).insert(pya.DText(line, pya.DTrans(box.left, box.bottom - (3 + 2 * number) * height)))
    box = box + pya.DBox(box.left, box.bottom - (3 + 2 * len(lines)) * height, box.left, box.bottom)

view.zoom_box(box.enlarged(box.width() * 0.03, box.height() * 0.08))
scale = 1000 / max(box.width(), box.height())
view.save_image(png, int(box.width() * scale * 1.06), int(box.height() * scale * 1.16))
