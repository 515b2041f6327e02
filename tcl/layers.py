import os
import sys

import pya

BOUNDARY = (235, 4)

SHAPE_LAYERS = [
    ("nwell", 64, 20),
    ("nsdm", 93, 44),
    ("psdm", 94, 20),
    ("diff", 65, 20),
    ("tap", 65, 44),
    ("li1", 67, 20),
    ("met1", 68, 20),
    ("li1pin", 67, 16),
    ("met1pin", 68, 16),
]

# Magic 8.3 writes port texts on the label purpose and leaves bare boxes on
# the pin purpose, so texts are read from both; the pwell port text lands
# on 64/59.
LABEL_LAYERS = [
    ("li1label", 67, 5),
    ("met1label", 68, 5),
    ("nwelllabel", 64, 5),
    ("pwelllabel", 64, 59),
    ("li1pin", 67, 16),
    ("met1pin", 68, 16),
    ("nwellpin", 64, 16),
    ("pwellpin", 122, 16),
]


def fail(message):
    sys.stderr.write("layers.py: %s\n" % message)
    if "out" in globals() and os.path.exists(out):
        os.remove(out)
    sys.exit(1)


def um(value, dbu):
    return "%.3f" % (value * dbu)


def find_layer(layout, layer, datatype):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == layer and info.datatype == datatype:
            return index
    return None


def region(layout, top, layer, datatype):
    index = find_layer(layout, layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


def polygon_records(name, polygons, dbu):
    records = []
    for polygon in sorted(polygons, key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right)):
        # holes are cut open into the hull so that one point list describes the area
        hull = polygon.resolved_holes() if polygon.holes() else polygon
        points = []
        for point in hull.each_point_hull():
            points += [um(point.x, dbu), um(point.y, dbu)]
        records.append("shape %s %s" % (name, " ".join(points)))
    return records


def label_records(layout, top, dbu):
    records = []
    for name, layer, datatype in LABEL_LAYERS:
        index = find_layer(layout, layer, datatype)
        if index is None:
            continue
        found = []
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                if text.string == "" or any(c.isspace() for c in text.string):
                    fail("text %r on %d/%d cannot be written as one field" % (text.string, layer, datatype))
                found.append((text.string, text.x, text.y))
            shapes.next()
        for string, x, y in sorted(found, key=lambda t: (t[0], t[2], t[1])):
            records.append("label %s %s %s %s" % (name, string, um(x, dbu), um(y, dbu)))
    return records


def main():
    for name in ("gds", "out"):
        if name not in globals():
            sys.stderr.write("layers.py: run as klayout -b -zz -r layers.py -rd gds=FILE -rd out=FILE\n")
            sys.exit(1)
    if not os.path.isfile(gds):
        fail("no GDS file %s" % gds)

    layout = pya.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        fail("cannot read %s: %s" % (gds, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        fail("%s has %d top cells, expected one" % (gds, len(tops)))
    top = tops[0]
    dbu = layout.dbu

    boundary = region(layout, top, *BOUNDARY).merged()
    if boundary.is_empty():
        fail("%s: cell %s has no boundary on %d/%d" % (gds, top.name, BOUNDARY[0], BOUNDARY[1]))
    box = boundary.bbox()
    if boundary.count() != 1 or not boundary.is_box() or box.left != 0 or box.bottom != 0:
        fail("%s: the boundary of %s is not one box with its corner at the origin" % (gds, top.name))

    records = ["cell %s %s %s" % (top.name, um(box.right, dbu), um(box.top, dbu))]
    for name, layer, datatype in SHAPE_LAYERS:
        records += polygon_records(name, region(layout, top, layer, datatype).merged().each(), dbu)
    records += label_records(layout, top, dbu)
    records.append("end")

    # write beside the target and rename, so a stopped run leaves no dump behind
    temporary = "%s.%d.tmp" % (out, os.getpid())
    with open(temporary, "w") as channel:
        channel.write("\n".join(records) + "\n")
    os.replace(temporary, out)


main()
