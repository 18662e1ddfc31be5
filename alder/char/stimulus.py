from dataclasses import dataclass

SWING = 0.6     # share of the ramp between the 20% and 80% slew thresholds


@dataclass(frozen=True)
class Edge:
    time: float     # the 50% point, s
    level: int      # level after the edge
    slew: float     # 20-80% transition time, s


def ramp(slew):
    """Length of the straight ramp whose 20-80% time is slew."""
    return slew / SWING


def edges(steps, step, slew):
    """Start levels and edges of each input, from steps of one vector each, all edges at one slew."""
    start = dict(steps[0])
    if any(value not in (0, 1) for value in start.values()):
        raise ValueError(f"step 0 starts a pin at a level other than 0 or 1: {start}")
    level = dict(start)
    found = {pin: [] for pin in start}
    for k, vector in enumerate(steps[1:], 1):
        for pin, value in vector.items():
            if pin not in level:
                raise ValueError(f"step {k} sets {pin}, which step 0 does not start")
            if value not in (0, 1):
                raise ValueError(f"step {k} sets {pin} to {value}, not 0 or 1")
            if value != level[pin]:
                found[pin].append(Edge(k * step, value, slew))
                level[pin] = value
    return start, found


def pwl(start, edges, vdd):
    """Flat list of (time, volts) for an ngspice pwl source."""
    points = [(0.0, start * vdd)]
    level = start
    for edge in sorted(edges, key=lambda e: e.time):
        half = ramp(edge.slew) / 2
        if edge.time - half <= points[-1][0]:
            raise ValueError(f"edge at {edge.time:.4g} s overlaps the one before it")
        points += [(edge.time - half, level * vdd), (edge.time + half, edge.level * vdd)]
        level = edge.level
    return points


def levels(steps):
    """The input levels in force during each step."""
    level = dict(steps[0])
    found = []
    for vector in steps:
        level.update(vector)
        found.append(dict(level))
    return found
