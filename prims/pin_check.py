#   PYTHON prims/pin_check.py [--params FILE] [GDS or LEF...], PYTHON as prims/python.tcl chooses it

import glob
import os
import subprocess
import sys
from collections import namedtuple

# A LEF is read as text, so only a GDS needs KLayout's module
try:
    import klayout.db as db
except ImportError as error:
    db = None
    MISSING_MODULE = (f"{sys.executable} has no KLayout module ({error}), so no pin can be checked; "
                      "set PYTHON_EXE to a Python that has it")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS_TOOL = os.path.join(ROOT, "prims", "params.tcl")
BLOCK_TOOL = os.path.join(ROOT, "driver", "params.tcl")

METALS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
METAL_NAMES = {number: name for name, number in METALS.items()}
LABEL = 5
PIN = 16

# The parameter file is read by the project's own reader, so that its
# checks and its 'extends' work here as in the build
DECLARATIONS = r"""
source $env(PIN_CHECK_TOOL)
if {[catch {params::read $env(PIN_CHECK_PARAMS)} spec]} {
    puts stderr $spec
    exit 1
}
puts [dict get $spec primitive]
puts [dict keys [dict get $spec variants]]
foreach {name layer} [dict get $spec pins] {
    puts "$name $layer"
}
"""

# A file ending in .params is a block's instance file (driver/txdriver.params),
# read by the driver's reader. It names no primitive or variants, but pins and
# the inner nets that plain labels may name.
BLOCK_DECLARATIONS = r"""
source $env(PIN_CHECK_TOOL)
if {[catch {driver::read $env(PIN_CHECK_PARAMS)} spec]} {
    puts stderr $spec
    exit 1
}
puts -
puts [concat - [dict get $spec nets]]
foreach {name layer} [dict get $spec pins] {
    puts "$name $layer"
}
"""


Label = namedtuple("Label", "name layer datatype position port", defaults=(None,))


class CheckError(Exception):
    pass


parameter_files = {}


def declarations(params):
    if params in parameter_files:
        return parameter_files[params]
    if not os.path.exists(params):
        raise CheckError(f"no parameter file {params}")
    block = params.endswith(".params")
    tool, script = (BLOCK_TOOL, BLOCK_DECLARATIONS) if block else (PARAMS_TOOL, DECLARATIONS)
    environment = dict(os.environ, PIN_CHECK_TOOL=tool, PIN_CHECK_PARAMS=params)
    try:
        run = subprocess.run(["tclsh"], input=script, env=environment,
                             capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"cannot run tclsh: {error}")
    if run.returncode != 0:
        raise CheckError(run.stderr.strip() or f"tclsh failed on {params}")
    lines = run.stdout.splitlines()
    if len(lines) < 2 or any(len(line.split()) != 2 for line in lines[2:]):
        raise CheckError(f"cannot read the pins of {params}: {run.stdout.strip()}")
    primitive = None if block else lines[0].strip()
    variants = None if block else lines[1].split()
    nets = set(lines[1].split()[1:]) if block else set()
    pins = dict(line.split() for line in lines[2:])
    if not pins:
        raise CheckError(f"{params} declares no pin")
    parameter_files[params] = (primitive, variants, pins, nets)
    return parameter_files[params]


def describe(layer, datatype):
    where = f"{layer}/{datatype}"
    if layer in METAL_NAMES:
        return f"{METAL_NAMES[layer]} ({where})"
    return where


# The cell with its instances removed, so that only its own shapes are read.
# A block's subcells carry their own port labels, which are not its pins.
def alone(layout, name):
    cell = layout.cell(name)
    if cell is not None:
        cell.clear_insts()
    return cell


def read_layout(cell, gds):
    if db is None:
        raise CheckError(MISSING_MODULE)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}")
    top = alone(layout, cell)
    if top is None:
        raise CheckError(f"{gds} has no cell {cell}")

    # The pin regions are filled with copies of the polygons. A region made
    # straight from a shape iterator stays tied to the layout in some KLayout
    # modules (0.30.8), and reads as empty once this function returns.
    labels = []
    pin_shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pins = info.layer in METAL_NAMES and info.datatype == PIN
        region = db.Region()
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and shape.text_string:
                position = iterator.trans() * shape.text_pos
                labels.append(Label(shape.text_string, info.layer, info.datatype, position))
            elif pins and (shape.is_box() or shape.is_polygon() or shape.is_path()):
                region.insert(shape.polygon.transformed(iterator.trans()))
            iterator.next()
        if pins:
            region.merge()
            pin_shapes[info.layer] = region
    return layout.dbu, labels, pin_shapes


# Magic writes a port's label with a pin shape under it on the pin datatype,
# and a plain net name (gn on the driver) as text alone. Pin shapes are read
# on li and the metals only, so a label on any other layer counts as a port.
def is_port(label, pin_shapes):
    if label.datatype not in (LABEL, PIN):
        return False
    if label.datatype == PIN or label.layer not in METAL_NAMES:
        return True
    return under(pin_shapes.get(label.layer), label.position)


def on_layer(label, number):
    return label.layer == number and label.datatype in (LABEL, PIN)


def under(region, point):
    if region is None:
        return False
    return any(polygon.inside(point) for polygon in region.each())


def check(cell, gds, params):
    primitive, variants, pins, nets = declarations(params)
    if primitive is not None and not any(cell == f"{primitive}_{variant}" for variant in variants):
        raise CheckError(f"{cell} is no variant of {primitive} in {params}")
    if not os.path.exists(gds):
        raise CheckError(f"no GDS {gds}, so pins {' '.join(pins)} are unchecked")
    dbu, labels, pin_shapes = read_layout(cell, gds)
    labels = [label._replace(port=is_port(label, pin_shapes)) for label in labels]
    problems = []

    # declared pins
    for name, layer in pins.items():
        number = METALS[layer]
        own = [label for label in labels if label.name == name]
        placed = [label for label in own if on_layer(label, number)]
        elsewhere = sorted({describe(label.layer, label.datatype) for label in own if not on_layer(label, number)})
        if elsewhere:
            problems.append(f"pin {name}: label on {' and '.join(elsewhere)}, declared on {layer}")
        elif not placed:
            problems.append(f"pin {name}: no label, declared on {layer}")
        if any(not under(pin_shapes.get(number), label.position) for label in placed):
            problems.append(f"pin {name}: label on {layer} without a pin shape ({number}/{PIN}) under it")

    # labels that the declaration lacks; a declared inner net may have a
    # plain label, never a port
    undeclared = {}
    for label in labels:
        if label.name in pins or label.datatype not in (LABEL, PIN):
            continue
        if label.name in nets and not label.port:
            continue
        undeclared.setdefault(label.name, set()).add(describe(label.layer, label.datatype))
    for name in sorted(undeclared):
        problems.append(f"pin {name}: label on {' and '.join(sorted(undeclared[name]))}, not declared")
    for number, region in sorted(pin_shapes.items()):
        for polygon in region.each():
            if not any(on_layer(label, number) and polygon.inside(label.position) for label in labels):
                centre = polygon.bbox().center()
                problems.append(f"pin shape on {describe(number, PIN)} at {centre.x * dbu:g}, {centre.y * dbu:g} um has no label")
    return problems


# The layer names of every pin in a LEF's MACRO for the cell, in order. Magic
# writes the whole net of a port into its PORT, so a pin may list several.
def read_lef(cell, lef):
    try:
        with open(lef) as channel:
            lines = channel.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {lef}: {error.strerror}")

    def garbled(number, what):
        return CheckError(f"{lef} line {number}: {what}")

    pins = {}
    macro = False
    pin = None
    block = None
    found = False
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].replace(";", " ; ").split()
        if not words:
            continue
        keyword = words[0]
        if not macro:
            if keyword == "MACRO":
                if len(words) != 2:
                    raise garbled(number, "MACRO without one name")
                if words[1] == cell:
                    if found:
                        raise garbled(number, f"MACRO {cell} given twice")
                    macro = found = True
            continue
        if block is not None:
            if keyword == "END" and len(words) == 1:
                block = None
            elif keyword == "END":
                raise garbled(number, f"{block} ended by END {words[1]}")
            elif keyword == "LAYER" and pin is not None:
                if len(words) < 2 or words[1] == ";":
                    raise garbled(number, f"LAYER without a name in PIN {pin}")
                pins[pin].append(words[1])
            continue
        if pin is not None:
            if keyword == "PORT":
                block = "PORT"
            elif keyword == "END":
                if words[1:2] != [pin]:
                    raise garbled(number, f"PIN {pin} ended by {' '.join(words)}")
                pin = None
            elif keyword in ("PIN", "MACRO", "OBS"):
                raise garbled(number, f"{keyword} inside PIN {pin}")
            continue
        if keyword == "PIN":
            if len(words) != 2:
                raise garbled(number, "PIN without one name")
            pin = words[1]
            if pin in pins:
                raise garbled(number, f"PIN {pin} given twice")
            pins[pin] = []
        elif keyword == "OBS":
            block = "OBS"
        elif keyword == "END":
            if words[1:2] != [cell]:
                raise garbled(number, f"MACRO {cell} ended by {' '.join(words)}")
            macro = False
    if not found:
        raise CheckError(f"{lef} has no MACRO {cell}")
    if macro:
        what = f"PIN {pin}" if pin is not None else f"MACRO {cell}"
        raise CheckError(f"{lef} ends inside {what}, so it is cut short")
    return pins


# LEF names the local interconnect li1
LEF_LAYERS = {"li": "li1"}


def check_lef(cell, lef, params):
    primitive, variants, pins, nets = declarations(params)
    if primitive is not None and not any(cell == f"{primitive}_{variant}" for variant in variants):
        raise CheckError(f"{cell} is no variant of {primitive} in {params}")
    if not os.path.exists(lef):
        raise CheckError(f"no LEF {lef}, so pins {' '.join(pins)} are unchecked")
    written = read_lef(cell, lef)
    problems = []
    for name, layer in pins.items():
        expected = LEF_LAYERS.get(layer, layer)
        if name not in written:
            problems.append(f"pin {name}: no PIN in the LEF, declared on {layer}")
        elif not written[name]:
            problems.append(f"pin {name}: PIN without a PORT layer in the LEF, declared on {layer}")
        elif expected not in written[name]:
            layers = ", ".join(dict.fromkeys(written[name]))
            problems.append(f"pin {name}: PORT on {layers} in the LEF, declared on {layer}")
    for name in written:
        if name not in pins:
            problems.append(f"pin {name}: PIN in the LEF, not declared")
    return problems


def default_cells():
    files = sorted(glob.glob(os.path.join(ROOT, "params", "*.tcl")))
    cells = {}
    if files:
        run = subprocess.run(["tclsh", PARAMS_TOOL, "cells", *files], capture_output=True, text=True)
        if run.returncode != 0:
            raise CheckError(run.stderr.strip())
        for line in run.stdout.splitlines():
            cell = line.split()[0]
            cells[cell] = os.path.join(ROOT, "build", "prims", f"{cell}.gds")
    for gds in glob.glob(os.path.join(ROOT, "build", "prims", "*.gds")):
        cells.setdefault(os.path.splitext(os.path.basename(gds))[0], gds)
    return sorted(cells.items())


def params_of(cell):
    primitive = cell.rsplit("_", 1)[0]
    return os.path.join(ROOT, "params", f"{primitive}.tcl")


def main(arguments):
    usage = "usage: pin_check.py [--params FILE] [GDS or LEF...]"
    params = None
    if arguments[:1] == ["--params"]:
        if len(arguments) < 3:
            sys.exit(usage)
        params = arguments[1]
        arguments = arguments[2:]
    if any(argument.startswith("-") for argument in arguments):
        sys.exit(usage)
    if db is None and not (arguments and all(argument.endswith(".lef") for argument in arguments)):
        print(f"FAIL {MISSING_MODULE}")
        return 1

    if arguments:
        cells = [(os.path.splitext(os.path.basename(path))[0], path) for path in arguments]
    else:
        try:
            cells = default_cells()
        except CheckError as error:
            print(f"FAIL {error}")
            return 1
        if not cells:
            print("FAIL no cells in build/prims")
            return 1

    failed = 0
    for cell, path in cells:
        test = check_lef if path.endswith(".lef") else check
        try:
            problems = test(cell, path, params or params_of(cell))
        except CheckError as error:
            problems = [str(error)]
        if problems:
            print(f"FAIL {cell}: {'; '.join(problems)}")
            failed += 1
        else:
            print(f"PASS {cell}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
