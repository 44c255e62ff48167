#   PYTHON tests/cases/driver_check_labels.py list GDS
#   PYTHON tests/cases/driver_check_labels.py port IN.gds OUT.gds LABEL

import sys

import klayout.db as db

LABEL = 5
PIN = 16


def pin_under(layout, top, layer, position):
    pins = layout.find_layer(layer, PIN)
    if pins is None:
        return False
    return any(shape.polygon is not None and shape.polygon.inside(position)
               for shape in top.shapes(pins).each())


# The top cell's labels, one a line: name, layer/datatype, port or plain
def listing(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            port = info.datatype == PIN or pin_under(layout, top, info.layer, shape.text_pos)
            print(f"{shape.text_string} {info.layer}/{info.datatype} {'port' if port else 'plain'}")


# A pin shape of 0.2 um square put under a plain label, which makes it a port
def make_port(source, target, name):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    half = int(round(0.1 / layout.dbu))
    made = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string != name:
                continue
            position = shape.text_pos
            box = db.Box(position.x - half, position.y - half, position.x + half, position.y + half)
            top.shapes(layout.layer(info.layer, PIN)).insert(box)
            made += 1
    if not made:
        sys.exit(f"no label {name} in {source}")
    layout.write(target)


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "list":
        listing(arguments[1])
    elif len(arguments) == 4 and arguments[0] == "port":
        make_port(*arguments[1:])
    else:
        sys.exit("usage: driver_check_labels.py list GDS | port IN.gds OUT.gds LABEL")


if __name__ == "__main__":
    main(sys.argv[1:])
