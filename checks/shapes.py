import sys

import klayout.db as db

# GDS layers of sky130
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44), "boundary": (235, 4),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
LABEL, PIN = 5, 16
STACK = ["tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4",
         "via4", "met5"]


def fail(message):
    print("error: " + message)
    sys.exit(1)


def boxes(polygon):
    """The polygon as boxes; a gate or hole that is not Manhattan is refused."""
    result = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        if not piece.is_box():
            fail("a shape at %s is not Manhattan" % polygon.bbox())
        result.append(piece.bbox())
    return result


def flat(items):
    return " ".join("%d %d %d %d" % (b.left, b.bottom, b.right, b.top) for b in items)


def name_ok(text):
    return text and not any(c.isspace() or c in '{}"\\' for c in text)


def instance_boxes(layout, top):
    """The 235/4 boxes of the hierarchy under top, in top's coordinates, as site boxes (a leaf
    whose own shapes hold a gate or a MIM top plate) and scope boxes (a primitive, whose own
    shapes hold neither but whose subcells do). Other boxes, such as ring pieces, are dropped."""
    number, datatype = LAYERS["boundary"]
    boundary = layout.find_layer(number, datatype)
    if boundary is None:
        return []

    def own(cell, key):
        index = layout.find_layer(*LAYERS[key])
        return db.Region() if index is None else db.Region(cell.shapes(index))

    def below(cell, key):
        index = layout.find_layer(*LAYERS[key])
        return db.Region() if index is None else db.Region(db.RecursiveShapeIterator(layout, cell, index))

    kinds = {}

    def kind_of(cell):
        if cell.cell_index() not in kinds:
            if not (own(cell, "poly") & own(cell, "diff")).is_empty() or not own(cell, "capm").is_empty():
                kinds[cell.cell_index()] = "site"
            elif not (below(cell, "poly") & below(cell, "diff")).is_empty() or not below(cell, "capm").is_empty():
                kinds[cell.cell_index()] = "scope"
            else:
                kinds[cell.cell_index()] = None
        return kinds[cell.cell_index()]

    found = []
    shapes = db.RecursiveShapeIterator(layout, top, boundary)
    while not shapes.at_end():
        shape = shapes.shape()
        cell = layout.cell(shapes.cell_index())
        if not (shape.is_box() or (shape.is_polygon() and shape.polygon.is_box())):
            fail("a boundary shape of cell %s at %s is not a box" % (cell.name, shape.bbox()))
        kind = kind_of(cell)
        if kind is not None:
            found.append((kind, shape.bbox().transformed(shapes.trans())))
        shapes.next()
    return found


def main(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    if not layout.has_cell(name):
        fail("%s holds no cell %s" % (path, name))
    top = layout.cell(name)
    boundaries = instance_boxes(layout, top)
    top.flatten(True)
    print("shapes %s dbu %.6f" % (name, layout.dbu))

    # LAYERS
    index = {}
    for key, (number, datatype) in LAYERS.items():
        index[key] = layout.find_layer(number, datatype)
        count = 0 if index[key] is None else top.shapes(index[key]).size()
        print("layer %s %d/%d %d" % (key, number, datatype, count))

    def region(key):
        if index[key] is None:
            return db.Region()
        return db.Region(top.shapes(index[key]))

    # PORTS: a text on a metal's label layer that lies on a shape of its pin layer
    ports = []
    for metal in METALS:
        number = LAYERS[metal][0]
        labels = layout.find_layer(number, LABEL)
        pins = layout.find_layer(number, PIN)
        if labels is None:
            continue
        pin_region = db.Region() if pins is None else db.Region(top.shapes(pins))
        for shape in top.shapes(labels).each():
            if not shape.is_text():
                continue
            text = shape.text
            if not name_ok(text.string):
                fail("label %r on %s is not a plain name" % (text.string, metal))
            point = text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            kind = "port" if not (spot & pin_region).is_empty() else "label"
            print("%s %s %s %d %d" % (kind, text.string, metal, point.x, point.y))
            ports.append((kind, text.string, metal, point))

    # SITE AND SCOPE BOXES
    for kind, box in boundaries:
        print("%s %s" % (kind, flat([box])))

    # GATES
    gates = (region("poly") & region("diff")).merged()
    for polygon in gates.each():
        print("gate " + flat(boxes(polygon)))

    # CAP UNITS: the MIM top plates
    for polygon in region("capm").merged().each():
        print("cap " + flat(boxes(polygon)))

    # CONNECTIVITY of the tap rings to the labels
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = {key: netlist.make_layer(index[key], key) if index[key] is not None
                  else netlist.make_layer(key) for key in STACK}
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(conductors[lower])
        netlist.connect(conductors[lower], conductors[upper])
    netlist.connect(conductors[STACK[-1]])
    netlist.extract_netlist()

    def net_at(key, point):
        net = netlist.probe_net(conductors[key], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        return None if net is None else net.cluster_id

    label_nets = [(kind, text, net_at(metal, point)) for kind, text, metal, point in ports]

    # RINGS: the merged p-tap and n-tap regions, each polygon with its holes
    taps = region("tap")
    number = 0
    for kind, implant in (("ptap", "psdm"), ("ntap", "nsdm")):
        for polygon in (taps & region(implant)).merged().each():
            number += 1
            inside = boxes(polygon)[0]
            net = net_at("tap", inside.center())
            on = [text for k, text, n in label_nets if k == "port" and net is not None and n == net]
            labelled = [text for k, text, n in label_nets if k == "label" and net is not None
                        and n == net]
            corner = polygon.bbox()
            print("ring %d %s %d %d %d {%s} {%s}" % (
                number, kind, polygon.holes(), corner.left, corner.bottom,
                " ".join(sorted(set(on))), " ".join(sorted(set(labelled)))))
            for hole in range(polygon.holes()):
                outline = db.Polygon(list(polygon.each_point_hole(hole)))
                print("hole %d %s" % (number, flat(boxes(outline))))
    print("end")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: python3 checks/shapes.py GDS CELL")
    main(sys.argv[1], sys.argv[2])
