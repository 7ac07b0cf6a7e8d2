# LEF read-back check

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path(__file__).with_suffix(".tcl")
GDS = ROOT / "build/gds/por.gds"
LEF = ROOT / "build/lef/por.lef"
CELL = "por"
TOLERANCE = 0.01

# Pins: direction and use as OpenROAD names them
PINS = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "rst": ("OUTPUT", "SIGNAL"),
    "vdd_lv": ("INOUT", "POWER"),
    "rst_lv": ("OUTPUT", "SIGNAL"),
}

# Label layers of the GDS and the LEF layer of each
METALS = {(8, 25): "Metal1", (10, 25): "Metal2", (30, 25): "Metal3"}


class CheckError(Exception):
    pass


def tech_lef():
    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    if not path.is_file():
        raise CheckError(f"the kit's technology LEF {path} is missing")
    return path


def read_back(lef, cell=CELL):
    """The macro as OpenROAD reads it from the LEF, in um."""
    if not Path(lef).is_file():
        raise CheckError(f"{lef} is missing")
    if shutil.which("openroad") is None:
        raise CheckError("openroad is not on PATH")
    environment = {**os.environ, "LEF_TECH": str(tech_lef()), "LEF_INPUT": str(lef), "LEF_CELL": cell}
    done = subprocess.run(["openroad", "-no_init", "-exit", str(SCRIPT)], env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0:
        raise CheckError(f"OpenROAD stopped with exit code {done.returncode} on {lef}:\n{done.stdout}{done.stderr}")

    # Parse the lines of the read-back script
    view = {"pins": {}, "obstructions": []}
    scale = None
    for line in done.stdout.splitlines():
        words = line.split()
        if words[:1] != ["lef_check"]:
            continue
        kind, values = words[1], words[2:]
        if kind == "units" and len(values) == 1:
            scale = 1 / int(values[0])
        elif kind == "macro" and len(values) == 5 and scale:
            width, height, origin_x, origin_y = (int(value) * scale for value in values[1:])
            view.update(type=values[0], width=width, height=height, origin=(origin_x, origin_y))
        elif kind == "pin" and len(values) == 3:
            view["pins"][values[0]] = {"direction": values[1], "use": values[2], "boxes": []}
        elif kind == "box" and len(values) == 6 and values[0] in view["pins"] and scale:
            box = (values[1], *(int(value) * scale for value in values[2:]))
            view["pins"][values[0]]["boxes"].append(box)
        elif kind == "obs" and len(values) == 6 and scale:
            view["obstructions"].append((values[1], *(int(value) * scale for value in values[2:])))
        elif kind == "done" and not values:
            view["done"] = True
        else:
            raise CheckError(f"unparsed read-back line: {line}")
    if not view.get("done") or "width" not in view:
        raise CheckError(f"OpenROAD did not finish the read-back of {lef}:\n{done.stdout}{done.stderr}")
    return view


def drawn(gds, cell=CELL):
    """Outline and port labels of the macro's GDS, in um."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}")
    top = layout.cell(cell)
    if top is None or top.dbbox().empty():
        raise CheckError(f"{gds} holds no cell {cell} or it is empty")
    labels = {}
    for (layer, datatype), metal in METALS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            labels.setdefault(text.string, []).append((metal, text.x, text.y))
    return {"outline": top.dbbox(), "labels": labels}


def inside(point, box):
    x, y = point
    _, left, bottom, right, top = box
    return left <= x <= right and bottom <= y <= top


def problems(view, layout, pins=PINS):
    """What differs between the LEF as read back and the GDS with the wanted pins."""
    found = []

    # Class, size and placement of the outline
    outline = layout["outline"]
    if view["type"] != "BLOCK":
        found.append(f"macro class is {view['type']}, wanted BLOCK")
    for name, value, wanted in (("width", view["width"], outline.width()), ("height", view["height"], outline.height()),
                                ("left edge", 0.0 - view["origin"][0], outline.left),
                                ("bottom edge", 0.0 - view["origin"][1], outline.bottom)):
        if abs(value - wanted) > TOLERANCE:
            found.append(f"macro {name} is {value:.3f} um, the GDS gives {wanted:.3f} um")

    # Pin names
    for name in pins:
        if name not in view["pins"]:
            found.append(f"pin {name} is missing")
    for name in view["pins"]:
        if name not in pins:
            found.append(f"pin {name} is not a port of the macro")

    # Direction, use and shapes of each pin
    for name, (direction, use) in pins.items():
        pin = view["pins"].get(name)
        if pin is None:
            continue
        if pin["direction"] != direction:
            found.append(f"pin {name} has direction {pin['direction']}, wanted {direction}")
        if pin["use"] != use:
            found.append(f"pin {name} has use {pin['use']}, wanted {use}")
        if not pin["boxes"]:
            found.append(f"pin {name} has no shapes")
        for box in pin["boxes"]:
            if box[0] not in METALS.values():
                found.append(f"pin {name} has a shape on {box[0]}, outside Metal1 to Metal3")
        labels = layout["labels"].get(name, [])
        if not labels:
            found.append(f"pin {name} has no label in the GDS")
        for metal, x, y in labels:
            if not any(box[0] == metal and inside((x, y), box) for box in pin["boxes"]):
                found.append(f"pin {name} has no {metal} shape under its label at ({x:.3f}, {y:.3f})")

    # Obstruction over the rest
    if not view["obstructions"]:
        found.append("the macro has no obstruction")
    return found


def main():
    parser = argparse.ArgumentParser(description="Read the macro's LEF back in OpenROAD and compare it with the GDS.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--lef", type=Path, default=LEF)
    args = parser.parse_args()

    # Read both views
    try:
        view = read_back(args.lef)
        layout = drawn(args.gds)
    except CheckError as error:
        sys.exit(f"lef_check: {error}")
    print(f"lef_check: {args.lef} reads back as {view['type']} {view['width']:.3f} um by {view['height']:.3f} um")
    for name, pin in view["pins"].items():
        layers = sorted({box[0] for box in pin["boxes"]})
        print(f"lef_check: pin {name} {pin['direction']} {pin['use']} on {' '.join(layers)}")

    # Compare
    found = problems(view, layout)
    for problem in found:
        print(f"lef_check: {problem}", file=sys.stderr)
    if found:
        sys.exit(f"lef_check: {len(found)} problems in {args.lef}")
    print(f"lef_check: {args.lef} agrees with {args.gds}")


if __name__ == "__main__":
    main()
