import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
top.flatten(True)
# the slot as x1,y1,x2,y2 in um, cut from every layer
x1, y1, x2, y2 = (float(value) for value in slot.split(","))
cut = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))

for index in layout.layer_indexes():
    shapes = top.shapes(index)
    texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
    kept = db.Region(shapes) - cut
    shapes.clear()
    shapes.insert(kept)
    for text in texts:
        shapes.insert(text)

layout.write(out)
