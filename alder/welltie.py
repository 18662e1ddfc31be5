import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from alder.tech import ACTIV, CONT, NBULAY, NWELL, PSD
from alder.template import WELL_TIE_MAX

SHOWN = 5           # wells without a tie named in one message
STEP = 250          # nm between points measured along an edge of N+ Activ


class WellTieError(Exception):
    pass


def place(x, y):
    return f"({x:g},{y:g})"


def span(box):
    return f"{place(*box[:2])}-{place(*box[2:])}"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WellTieError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellTieError(f"{path}: can't be read ({error})") from None
    return layout


def top_cell(layout, top):
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise WellTieError(f"no cell named {top}")
        return cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise WellTieError(f"{len(tops)} top cells, name one with --top")
    return layout.cell(tops[0])


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def segment_distance(point, edge):
    """Distance in database units from a point to the closed segment of an edge."""
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else ((point.x - ax) * dx + (point.y - ay) * dy) / length
    share = min(max(share, 0.0), 1.0)
    return math.hypot(point.x - ax - share * dx, point.y - ay - share * dy)


def nearest(point, ties):
    return min(segment_distance(point, edge) for tie in ties for edge in tie.each_edge())


def farthest(shapes, ties):
    """Farthest point of any shape from its nearest tie, as (distance, point) in database units.

    The vertices and points every STEP along each edge are measured. Distance to a tie is convex,
    so between two such points an edge can lie at most half a STEP farther out."""
    found = (-1.0, None)
    for shape in shapes.each():
        for edge in shape.each_edge():
            count = max(1, math.ceil(edge.length() / STEP))
            for k in range(count):
                point = db.Point(edge.p1.x + (edge.p2.x - edge.p1.x) * k // count,
                                 edge.p1.y + (edge.p2.y - edge.p1.y) * k // count)
                distance = nearest(point, ties)
                if distance > found[0]:
                    found = (distance, point)
    return found


def longest(layout, top=None):
    """Longest distance in um from N+ Activ in an isolated p-well to a VPW tie of that well."""
    cell = top_cell(layout, top)
    dbu = layout.dbu

    def um(value):
        return round(value * dbu, 3)

    def corners(box):
        return (um(box.left), um(box.bottom), um(box.right), um(box.top))

    # WELLS AND DIFFUSIONS
    buried = region(layout, cell, NBULAY)
    if buried.is_empty():
        raise WellTieError(f"{cell.name}: no nBuLay {NBULAY[0]}/{NBULAY[1]} shapes")
    wells = buried - region(layout, cell, NWELL)
    if wells.is_empty():
        raise WellTieError(f"{cell.name}: nBuLay holds no isolated p-well, NWell covers all of it")
    activ = region(layout, cell, ACTIV)
    implant = region(layout, cell, PSD)
    contacts = region(layout, cell, CONT)
    nplus = activ - implant
    pplus = activ & implant

    # EACH WELL
    worst = None
    untied = []
    for well in wells.each():
        inside = db.Region(well)
        shapes = (nplus & inside).merged()
        if shapes.is_empty():
            continue
        ties = list((pplus & inside).merged().overlapping(contacts).each())
        box = corners(well.bbox())
        if not ties:
            untied.append(f"N+ Activ in {span(corners(shapes.bbox()))} of well at {span(box)} has no VPW tie")
            continue
        distance, point = farthest(shapes, ties)
        if worst is None or distance > worst[0]:
            worst = (distance, box, (um(point.x), um(point.y)))

    if untied:
        more = f"; and {len(untied) - SHOWN} more" if len(untied) > SHOWN else ""
        raise WellTieError("; ".join(untied[:SHOWN]) + more)
    if worst is None:
        raise WellTieError(f"{cell.name}: no N+ Activ in any isolated p-well")
    distance, box, point = worst
    return distance * dbu, {"well": box, "point": point}


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m alder.welltie")
    parser.add_argument("gds")
    parser.add_argument("--top")
    options = parser.parse_args(argv[1:])

    try:
        distance, details = longest(read(options.gds), options.top)
    except WellTieError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = (f"longest N+ Activ to VPW tie distance {distance:.2f} um (limit {WELL_TIE_MAX:g} um) "
            f"in well at {span(details['well'])}, from N+ at {place(*details['point'])}")
    if distance > WELL_TIE_MAX:
        print(f"error: {text}, above the limit", file=sys.stderr)
        return 1
    print(f"welltie: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
