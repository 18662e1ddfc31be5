import os
import statistics
import sys
from pathlib import Path

from alder.seqraw import RawError, crossings, read_raw, rises

CYCLES = 10         # judged periods of CLK after the first one
WANTED = ("v(clk)", "v(q)", "v(vdd)")


def toggles(times, clk, q, vdd, cycles=CYCLES):
    """Crossings of VDD/2 by Q between each pair of rising CLK edges, for periods 1..cycles."""
    clock = rises(times, clk, vdd / 2)
    if len(clock) < cycles + 2:
        raise RawError(f"{len(clock)} rising edges of CLK, fewer than {cycles + 2}: the run was cut short")
    edges = [t for t, _ in crossings(times, q, vdd / 2)]
    return [sum(start <= t < stop for t in edges) for start, stop in zip(clock[1:cycles + 1], clock[2:cycles + 2])]


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    raw = Path(argv[1]) if len(argv) > 1 else folder / "div2_hold.raw"
    try:
        waves = read_raw(raw, WANTED)
        # The median of VDD, so that a supply ramping up at the start doesn't set the level.
        counts = toggles(waves["time"], waves["v(clk)"], waves["v(q)"], statistics.median(waves["v(vdd)"]))
    except RawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"q_toggles_ok = {int(all(count == 1 for count in counts))}")
    print(f"q_toggles = {sum(counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
