# renders a drawn cell's GDS to a PNG for the design notes, with every device unit shaded:
# even-numbered devices red, odd-numbered blue, dummies grey; capacitor units by group
import re
import sys
import klayout.db as db
import klayout.lay as lay

gds, units, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
layout = view.active_cellview().layout()
top = view.active_cellview().cell

shades = {"even": (1001, 0xd62728), "odd": (1002, 0x1f5fd6), "dummy": (1003, 0x808080),
          "csp": (1004, 0xd62728), "cfp": (1005, 0x1f5fd6), "csn": (1006, 0xff9f1c), "cfn": (1007, 0x2ca02c)}
layers = {kind: layout.layer(db.LayerInfo(number, 0)) for kind, (number, _) in shades.items()}
for line in open(units):
    name, x, y, width, height = line.split()
    x, y, width, height = map(float, (x, y, width, height))
    number = name.lstrip("ABCDEFGHIJKLMNOPQRSTUVWXYZ")
    kind = "even" if number.isdigit() and int(number) % 2 == 0 else "odd" if number.isdigit() else "dummy"
    if re.fullmatch(r"c[sf][pn]\d+", name):
        kind = name[:3]
    top.shapes(layers[kind]).insert(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))

view.add_missing_layers()
node = view.begin_layers()
while not node.at_end():
    for kind, (number, color) in shades.items():
        if node.current().source_layer == number:
            node.current().fill_color = color
            node.current().frame_color = color
            node.current().dither_pattern = 0
    node.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
