import os
import re
import statistics
import struct
import sys
from collections import namedtuple
from pathlib import Path

CYCLES = 30         # judged cycles after the first one
AGREE = 0.01        # largest allowed gap between the two q1b_high_min figures
# The deck times each crossing at the first point after it, at most one .tran step of period/500
# late, so a gap of period/250 covers that lag with a step to spare.
DELAY_AGREE = 1 / 250   # of the period, between the two q2b_delay_max_ns figures
NEXT = {"11": "01", "01": "00", "00": "11"}
WANTED = ("v(clk)", "v(q1b)", "v(q2b)", "v(xdut.q1b_inner)", "v(vdd)")
FIGURE = re.compile(r"\b(sequence_ok|q1b_high_min|q2b_delay_max_ns)\s*=\s*"
                    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")

Cycle = namedtuple("Cycle", "start stop sample state")


class RawError(Exception):
    pass


def bare(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def read_raw(path, wanted=()):
    """Vectors of the first plot of an ngspice raw file, binary or ASCII, by lower-case name.

    The time vector is under "time"; each wanted name is also listed as asked, matched with or
    without its v( ) wrapper."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: can't be read ({error})") from None

    # HEADER
    marker = re.search(rb"^(Binary|Values):[ \t]*\r?\n", data, re.M)
    if not marker:
        raise RawError(f"{path}: no 'Binary:' or 'Values:' line, not an ngspice raw file")
    try:
        lines = data[:marker.start()].decode("ascii").splitlines()
        keys = [line.partition(":")[0].strip().lower() for line in lines]
        number = keys.index("variables")
        fields = {key: line.partition(":")[2].strip() for key, line in zip(keys[:number], lines)}
        flags = fields["flags"].lower().split()
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        names = [lines[number + 1 + k].split()[1].lower() for k in range(count)]
        if [int(lines[number + 1 + k].split()[0]) for k in range(count)] != list(range(count)):
            raise ValueError("variables out of order")
    except (UnicodeDecodeError, KeyError, IndexError, ValueError) as error:
        raise RawError(f"{path}: header can't be parsed ({error})") from None
    if "complex" in flags or "real" not in flags:
        raise RawError(f"{path}: flags '{fields['flags']}', only real data is read")
    if count < 2 or points < 1:
        raise RawError(f"{path}: {points} points of {count} vectors, no waveform")
    if names[0] != "time":
        raise RawError(f"{path}: first vector '{names[0]}', not the time of a transient run")

    # VALUES
    body = data[marker.end():]
    size = count * points
    if marker.group(1) == b"Binary":
        if len(body) < 8 * size:
            raise RawError(f"{path}: truncated, {len(body) // 8} of {size} values")
        numbers = struct.unpack_from(f"<{size}d", body)
    else:
        # Demand the closing newline too, since a file cut inside its last number still parses.
        words = body.decode("ascii", "replace").split()
        if len(words) < size + points or not body.endswith(b"\n"):
            raise RawError(f"{path}: truncated, ends inside the {points} points")
        numbers = []
        try:
            for p in range(points):
                row = words[p * (count + 1):(p + 1) * (count + 1)]
                if int(row[0]) != p:
                    raise ValueError(f"point {row[0]} where {p} was due")
                numbers.extend(float(word) for word in row[1:])
        except ValueError as error:
            raise RawError(f"{path}: values can't be parsed ({error})") from None
    waves = {name: list(numbers[k::count]) for k, name in enumerate(names)}

    for name in wanted:
        found = [key for key in names if bare(key) == bare(name)]
        if not found:
            raise RawError(f"{path}: no vector {name} among {', '.join(names)}")
        waves[name.lower()] = waves[found[0]]
    return waves


def crossings(times, values, level):
    """(time, +1) where values rise to level or above, (time, -1) where they fall below it."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1], values[k]
        if (before < level) != (after < level):
            share = (level - before) / (after - before)
            found.append((times[k - 1] + share * (times[k] - times[k - 1]), 1 if after >= level else -1))
    return found


def rises(times, values, level):
    """Times where values rise to level or above."""
    return [t for t, way in crossings(times, values, level) if way > 0]


def states(times, clk, q1b, q2b, vdd, cycles=CYCLES):
    """Cycles 1..cycles with the state (Q1b, Q2b) counted from edges, sampled at the end of the CLK high phase."""
    half = vdd / 2
    clock = crossings(times, clk, half)
    edges = [t for t, way in clock if way > 0]
    falls = [t for t, way in clock if way < 0]
    if len(edges) < cycles + 2:
        raise RawError(f"{len(edges)} rising edges of CLK, fewer than {cycles + 2}: the run was cut short")
    outputs = [(int(wave[0] >= half), crossings(times, wave, half)) for wave in (q1b, q2b)]

    found = []
    for k in range(1, cycles + 1):
        sample = next(t for t in falls if t > edges[k])
        state = "".join(str((first + sum(t < sample for t, _ in edges)) % 2) for first, edges in outputs)
        found.append(Cycle(edges[k], edges[k + 1], sample, state))
    return found


def sequence_ok(times, clk, q1b, q2b, vdd, cycles=CYCLES):
    """1 when the counted states step 11, 01, 00 and each output crosses only when its state changes."""
    found = states(times, clk, q1b, q2b, vdd, cycles)
    if any(cycle.state not in NEXT for cycle in found):
        return 0
    edges = [crossings(times, wave, vdd / 2) for wave in (q1b, q2b)]
    for this, following in zip(found, found[1:]):
        if NEXT[this.state] != following.state:
            return 0
        for k, wave in enumerate(edges):
            count = sum(this.sample <= t < following.sample for t, _ in wave)
            if count != int(this.state[k] != following.state[k]):
                return 0
    return 1


def q1b_high_min(times, clk, q1b, q2b, inner, vdd, cycles=CYCLES):
    """Least share of vdd held by the inner Q1b node over the last three quarters of each state-11 cycle."""
    least = None
    for cycle in states(times, clk, q1b, q2b, vdd, cycles):
        if cycle.state != "11":
            continue
        start = cycle.start + (cycle.stop - cycle.start) / 4
        window = [v for t, v in zip(times, inner) if start <= t <= cycle.stop]
        if not window:
            raise RawError(f"no sample of q1b_inner between {start:g} and {cycle.stop:g} s")
        least = min(window) / vdd if least is None else min(least, min(window) / vdd)
    if least is None:
        raise RawError(f"no cycle of 1..{cycles} holds state 11")
    return least


def q2b_delay_max(times, clk, q1b, q2b, vdd, cycles=CYCLES):
    """Longest time from the midpoint of a rising CLK edge to a later crossing of VDD/2 by Q2B
    before the next rising edge, in cycles 1..cycles."""
    moves = crossings(times, q2b, vdd / 2)
    delays = [t - cycle.start for cycle in states(times, clk, q1b, q2b, vdd, cycles)
              for t, _ in moves if cycle.start <= t < cycle.stop]
    if not delays:
        raise RawError(f"Q2B crosses VDD/2 nowhere in cycles 1..{cycles}")
    return max(delays)


def read_log(path):
    """Last sequence_ok, q1b_high_min and q2b_delay_max_ns printed in a run log.

    The bench leaves q1b_high_min out when no cycle holds state 11, which a broken sequence may do."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RawError(f"{path}: can't be read ({error})") from None
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    if "sequence_ok" not in figures:
        raise RawError(f"{path}: no line 'sequence_ok = number'")
    if figures["sequence_ok"] == 1 and "q1b_high_min" not in figures:
        raise RawError(f"{path}: sequence_ok is 1 but there is no line 'q1b_high_min = number'")
    return figures


def post_main(check, argv):
    """Exit status of a post script that runs check(folder) on the folder given as its argument or
    in $SIGNOFF_DIR: 1, with the error printed, when check raises RawError."""
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check(folder)
    except RawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    raw = Path(argv[1]) if len(argv) > 1 else folder / "seq3.raw"
    try:
        waves = read_raw(raw, WANTED)
        times = waves["time"]
        levels = [waves[name] for name in WANTED[:3]]
        # Take the median of VDD, so that a supply ramping up at the start doesn't set the level.
        vdd = statistics.median(waves["v(vdd)"])
        ok = sequence_ok(times, *levels, vdd)
        print(f"raw_sequence_ok = {ok}")
        high = None
        try:
            high = q1b_high_min(times, *levels, waves["v(xdut.q1b_inner)"], vdd)
            print(f"raw_q1b_high_min = {high:.4f}")
        except RawError:
            if ok:
                raise
        delay = q2b_delay_max(times, *levels, vdd)
        print(f"raw_q2b_delay_max_ns = {delay * 1e9:.4f}")

        # COMPARE WITH THE BENCH
        logged = read_log(folder / "run.log")
        if logged["sequence_ok"] != ok:
            raise RawError(f"run.log gives sequence_ok = {logged['sequence_ok']:g}, the raw file {ok}")
        # A broken sequence leaves q1b_high_min without meaning, so it is not compared.
        if ok and abs(logged["q1b_high_min"] - high) > AGREE:
            raise RawError(f"run.log gives q1b_high_min = {logged['q1b_high_min']:.4f}, "
                           f"the raw file {high:.4f}, more than {AGREE} apart")
        if "q2b_delay_max_ns" not in logged:
            raise RawError(f"Q2B crosses VDD/2 in cycles 1..{CYCLES} "
                           "but run.log has no line 'q2b_delay_max_ns = number'")
        edges = rises(times, levels[0], vdd / 2)
        period = statistics.median(b - a for a, b in zip(edges, edges[1:]))
        if abs(logged["q2b_delay_max_ns"] * 1e-9 - delay) > DELAY_AGREE * period:
            raise RawError(f"run.log gives q2b_delay_max_ns = {logged['q2b_delay_max_ns']:.4f}, the raw file "
                           f"{delay * 1e9:.4f}, more than {DELAY_AGREE * period * 1e9:.4f} apart")
    except RawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
