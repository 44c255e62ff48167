#   PYTHON tests/cases/check_edit_pin.py IN.gds OUT.gds PIN (move LAYER | unpin | unlabel)

import sys

import klayout.db as db

METALS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LABEL = 5
PIN = 16


def main(arguments):
    if len(arguments) not in (4, 5) or arguments[3] not in ("move", "unpin", "unlabel"):
        sys.exit("usage: check_edit_pin.py IN.gds OUT.gds PIN (move LAYER | unpin | unlabel)")
    source, target, pin, action = arguments[:4]
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    # the pin's labels and the pin shapes under them
    moved = 0
    for name, number in METALS.items():
        labels = layout.find_layer(number, LABEL)
        if labels is None:
            continue
        for text in list(top.shapes(labels).each(db.Shapes.STexts)):
            if text.text_string != pin:
                continue
            pins = layout.find_layer(number, PIN)
            shapes = [] if pins is None else [shape for shape in top.shapes(pins).each()
                                                if shape.polygon is not None and shape.polygon.inside(text.text_pos)]
            if action == "unlabel":
                count = 0 if pins is None else top.shapes(pins).size()
                print(f"label {pin} removed from {name}, which holds {count} pin shapes")
                text.delete()
                moved += 1
                continue
            if action == "move":
                to = METALS[arguments[4]]
                top.shapes(layout.layer(to, LABEL)).insert(text.text)
                for shape in shapes:
                    top.shapes(layout.layer(to, PIN)).insert(shape.polygon)
                text.delete()
            for shape in shapes:
                shape.delete()
            moved += 1
    if not moved:
        sys.exit(f"no label {pin} in {source}")
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1:])
