import sys
from pathlib import Path

import klayout.db as db

from alder import stick as sticks
from alder import tech, template as tp

USE = {"VDD": "POWER", "VNW": "POWER", "VSS": "GROUND", "VPW": "GROUND"}
RAILS = ("VDD", "VSS")
METALS = list(tech.METAL_LAYERS.items())
HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


class LefError(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rectangles(region):
    """The region as rectangles, left to right and bottom to top."""
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"a non-rectangular shape at {piece.bbox()} can't be written as RECT")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda b: (b.left, b.bottom, b.right, b.top))


def rect(b):
    return f"RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"


def site_lef():
    return (HEADER + f"\nSITE {tp.SITE}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {tp.SITE_WIDTH:.2f} BY {tp.HEIGHT:.2f} ;\nEND {tp.SITE}\n\nEND LIBRARY\n")


def cell_class(stick):
    if stick.fill:
        return "CORE SPACER"
    kinds = {column.kind for column in stick.columns}
    if "ring" in kinds:
        return "ENDCAP PRE"
    if kinds == {"tie"}:
        return "CORE WELLTAP"
    return "CORE"


def abstract(stick, gds):
    """The LEF text of one cell, from its stick (name, ports, directions) and compiled GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(stick.name)
    if cell is None:
        raise LefError(f"{gds} holds no cell {stick.name}")
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*tech.PRBOUNDARY))).bbox()
    if boundary.empty():
        raise LefError(f"{gds}: {stick.name} has no PR boundary ({tech.PRBOUNDARY[0]}/{tech.PRBOUNDARY[1]})")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{stick.name}: the PR boundary starts at ({um(boundary.left)}, {um(boundary.bottom)}), not at the origin")
    width, height = boundary.width(), boundary.height()
    if width % round(tp.SITE_WIDTH * 1000) or height != round(tp.HEIGHT * 1000):
        raise LefError(f"{stick.name} is {um(width)} by {um(height)}, not whole sites of {tp.SITE_WIDTH} by {tp.HEIGHT}")

    pins, covered = {}, {name: db.Region() for name, _ in METALS}
    for name, (drawn, pin, text) in METALS:
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*pin)))
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*drawn))).merged()
        for label in cell.shapes(layout.layer(*text)).each():
            if not label.is_text():
                continue
            net = label.text_string
            if net in stick.nets:
                continue
            if net not in stick.ports:
                raise LefError(f"{stick.name}: label {net} on {name} is not a port")
            point = label.text_pos
            touched = shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if touched.is_empty():
                raise LefError(f"{stick.name}: label {net} on {name} lies on no pin shape")
            piece = metal.interacting(touched)
            pins.setdefault(net, {}).setdefault(name, db.Region())
            pins[net][name] += piece
            covered[name] += piece
    missing = [port for port in stick.ports if port not in pins]
    if missing:
        raise LefError(f"{stick.name}: ports {' '.join(missing)} have no pin in the layout")

    lines = [f"MACRO {stick.name}", f"  CLASS {cell_class(stick)} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {stick.name} 0 0 ;", f"  SIZE {um(width)} BY {um(height)} ;",
             "  SYMMETRY X Y ;", f"  SITE {tp.SITE} ;"]
    for net in stick.ports:
        direction = {"in": "INPUT", "out": "OUTPUT"}.get(stick.directions.get(net), "INOUT")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {USE.get(net, 'SIGNAL')} ;"]
        if net in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for name, _ in METALS:
            if name in pins[net]:
                lines.append(f"      LAYER {name} ;")
                lines += [f"        {rect(b)}" for b in rectangles(pins[net][name])]
        lines += ["    END", f"  END {net}"]
    obstruction = []
    for name, (drawn, _, _) in METALS:
        left = db.Region(cell.begin_shapes_rec(layout.layer(*drawn))) - covered[name]
        if not left.is_empty():
            obstruction.append(f"    LAYER {name} ;")
            obstruction += [f"      {rect(b)}" for b in rectangles(left)]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines.append(f"END {stick.name}")
    return HEADER + "\n" + "\n".join(lines) + "\n\nEND LIBRARY\n"


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--site":
            text, target = site_lef(), argv[2]
        elif len(argv) == 4:
            text, target = abstract(sticks.read(argv[1]), argv[2]), argv[3]
        else:
            print("usage: python3 -m alder.lef CELL.stick CELL.gds OUT.lef | --site OUT.lef", file=sys.stderr)
            return 2
    except (sticks.StickError, LefError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
