import math
from pathlib import Path

from alder.seqraw import crossings


class WaveError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {"time": [...], name: [...]} for the names asked, which must head the columns in order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: can't be read ({error})") from None
    if not lines:
        raise WaveError(f"{path}: empty")
    head = lines[0].split()
    if [word.lower() for word in head] != ["time"] + [name.lower() for name in names]:
        raise WaveError(f"{path}:1: columns {' '.join(head)}, not time {' '.join(names)}")
    columns = [[] for _ in head]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(head):
            raise WaveError(f"{path}:{number}: {len(words)} columns, not {len(head)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: a value that is not finite, from a run that diverged")
        if columns[0] and values[0] < columns[0][-1]:
            raise WaveError(f"{path}:{number}: time runs backwards")
        for column, value in zip(columns, values):
            column.append(value)
    times = columns[0]
    if len(times) < 2:
        raise WaveError(f"{path}: {len(times)} samples, no waveform")
    return dict(zip(["time"] + list(names), columns))


def crossing(times, values, level, way, start, stop=None):
    """First time after start (and before stop) where values cross level rising (way +1) or falling (-1)."""
    for when, sense in crossings(times, values, level):
        if when < start or sense != way:
            continue
        if stop is not None and when > stop:
            return None
        return when
    return None


def transition(times, values, vdd, way, start, stop, lower=0.2, upper=0.8):
    """(time of the 50% crossing, 20-80% transition time) of the first edge of one sense in a window."""
    middle = crossing(times, values, 0.5 * vdd, way, start, stop)
    if middle is None:
        return None
    first, last = (lower, upper) if way > 0 else (upper, lower)
    begin = _last_before(times, values, first * vdd, way, start, middle)
    end = crossing(times, values, last * vdd, way, middle, stop)
    if begin is None or end is None:
        raise WaveError(f"edge at {middle:.4g} s does not pass {lower:.0%} and {upper:.0%} of VDD in its window")
    return middle, end - begin


def _last_before(times, values, level, way, start, stop):
    found = [t for t, sense in crossings(times, values, level) if sense == way and start <= t <= stop]
    return found[-1] if found else None


def integral(times, values, start, stop):
    """Trapezoid integral of values from start to stop, with the ends interpolated."""
    if start < times[0] or stop > times[-1] or stop <= start:
        raise WaveError(f"integral from {start:.4g} to {stop:.4g} s lies outside the run")
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right <= left:
            continue
        total += (right - left) * 0.5 * (at(times, values, left) + at(times, values, right))
    return total


def at(times, values, when):
    """Value interpolated at a time inside the run."""
    if when < times[0] or when > times[-1]:
        raise WaveError(f"no sample at {when:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def mean(times, values, start, stop):
    return integral(times, values, start, stop) / (stop - start)


def slowest(found):
    """The (delay, slew, ...) tuple with the largest delay, over the occurrences of one arc."""
    if not found:
        raise WaveError("no occurrence of the arc to pick from")
    return max(found, key=lambda item: item[0])
