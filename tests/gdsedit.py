import sys

import klayout.db as db

# Edits a built GDS by the steps of a recipe in tests/cases/checks or tests/cases/scope, one step
# a line, and writes the result. Points and moves are in database units, and a point names the one
# instance whose box holds it. Paths are relative to ROOT, the project or a scratch copy of it.


def fail(message):
    print("gdsedit: " + message)
    sys.exit(1)


def layer_of(layout, text):
    number, datatype = (int(part) for part in text.split("/"))
    return layout.layer(number, datatype)


def cell_of(layout, name):
    if not layout.has_cell(name):
        fail("no cell " + name)
    return layout.cell(name)


def instance_at(layout, cell, x, y):
    found = [inst for inst in cell.each_inst() if inst.bbox().contains(db.Point(x, y))]
    if len(found) != 1:
        fail("%d instances of %s hold (%d, %d)" % (len(found), cell.name, x, y))
    return found[0]


def step(layout, root, words):
    verb, args = words[0], words[1:]
    if verb == "read":
        # A cell that the layout already holds, such as a shared leaf, keeps its first definition.
        # KLayout would otherwise add the second file's shapes to it.
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
        layout.read(root + "/" + args[0], options)
    elif verb == "move":
        cell = cell_of(layout, args[0])
        x, y, dx, dy = (int(value) for value in args[1:5])
        inst = instance_at(layout, cell, x, y)
        inst.transform(db.Trans(dx, dy))
    elif verb == "delete":
        cell = cell_of(layout, args[0])
        instance_at(layout, cell, int(args[1]), int(args[2])).delete()
    elif verb == "place":
        cell = cell_of(layout, args[0])
        leaf = cell_of(layout, args[1])
        cell.insert(db.CellInstArray(leaf.cell_index(), db.Trans(int(args[2]), int(args[3]))))
    elif verb == "clear":
        cell = cell_of(layout, args[0])
        box = db.Box(*(int(value) for value in args[2:6]))
        shapes = cell.shapes(layer_of(layout, args[1]))
        doomed = [shape for shape in shapes.each() if shape.bbox().touches(box)]
        if not doomed:
            fail("no shape of %s in %s touches %s" % (args[1], cell.name, box))
        for shape in doomed:
            shapes.erase(shape)
    elif verb == "rect":
        cell = cell_of(layout, args[0])
        cell.shapes(layer_of(layout, args[1])).insert(db.Box(*(int(value) for value in args[2:6])))
    elif verb == "droplayer":
        number, datatype = (int(part) for part in args[0].split("/"))
        index = layout.find_layer(number, datatype)
        if index is None:
            fail("no layer " + args[0])
        layout.delete_layer(index)
    elif verb == "droptext":
        count = 0
        for index in layout.layer_indexes():
            for cell in layout.each_cell():
                shapes = cell.shapes(index)
                for shape in [s for s in shapes.each() if s.is_text() and s.text.string == args[0]]:
                    shapes.erase(shape)
                    count += 1
        if not count:
            fail("no text " + args[0])
    elif verb == "rename":
        cell = cell_of(layout, args[0])
        count = 0
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text.string == args[1]:
                    text = shape.text
                    text.string = args[2]
                    shape.text = text
                    count += 1
        if not count:
            fail("no text %s in %s" % (args[1], cell.name))
    elif verb == "copy":
        cell = cell_of(layout, args[0])
        copy = layout.create_cell(args[1])
        copy.copy_shapes(cell)
        copy.copy_instances(cell)
    elif verb == "top":
        top = layout.create_cell(args[0])
        for k in range(1, len(args), 3):
            child = cell_of(layout, args[k])
            top.insert(db.CellInstArray(child.cell_index(),
                                        db.Trans(int(args[k + 1]), int(args[k + 2]))))
    else:
        fail("unknown step " + verb)


def main(root, recipe, output):
    layout = db.Layout()
    with open(recipe) as handle:
        lines = [line.split() for line in handle]
    lines = [words for words in lines if words and not words[0].startswith("#")]
    if not lines or lines[0][0] != "from":
        fail(recipe + " does not begin with a from line")
    layout.read(root + "/" + lines[0][1])
    for words in lines[1:]:
        step(layout, root, words)
    layout.write(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        fail("usage: python3 tests/gdsedit.py ROOT RECIPE OUTPUT")
    main(*sys.argv[1:])
