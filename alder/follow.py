import os
import sys
from pathlib import Path

from alder.char.waves import WaveError, at
from alder.seqraw import rises

SETTLE = 0.35       # share of the period after a rising edge before Q is judged
GUARD = 0.02        # share of the period left out before the next edge
RAIL = 0.10         # Q must lie within this share of VDD from its rail
LEAST_EDGES = 16    # judged edges a run must hold


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file as [times, values] pairs, one pair per vector."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: can't be read ({error})") from None
    waves = [([], []) for _ in range(count)]
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise WaveError(f"{path}:{number}: {len(words)} columns, not {2 * count}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        for k, (times, values) in enumerate(waves):
            times.append(numbers[2 * k])
            values.append(numbers[2 * k + 1])
    if not lines or not waves[0][0]:
        raise WaveError(f"{path}: holds no samples")
    return waves


def judge(clock, data, output, vdd):
    """Margin of Q after each rising edge of CLK, as (bit sampled, margin) per judged edge.

    The margin is the least share of VDD by which Q stays off the wrong rail over the window,
    so 0.9 or more means Q held within 10% of the rail that D asked for."""
    edges = rises(*clock, vdd / 2)
    results = []
    for edge, following in zip(edges, edges[1:]):
        period = following - edge
        bit = at(*data, edge) > vdd / 2
        start, stop = edge + SETTLE * period, following - GUARD * period
        window = [v for t, v in zip(*output) if start <= t <= stop]
        if not window:
            raise WaveError(f"no sample of Q between {start:g} and {stop:g} s")
        margin = min(window) / vdd if bit else 1 - max(window) / vdd
        results.append((int(bit), margin))
    return results


def figures(results):
    """q_follows_d, q_errors and q_margin of judged edges."""
    if len(results) < LEAST_EDGES:
        raise WaveError(f"{len(results)} rising edges of CLK judged, fewer than {LEAST_EDGES}")
    errors = sum(margin < 1 - RAIL for _, margin in results)
    return {"q_follows_d": int(errors == 0), "q_errors": errors, "q_margin": min(m for _, m in results)}


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    name = argv[1] if len(argv) > 1 else "dff_schematic.txt"
    try:
        clock, data, output = read_wrdata(folder / name, 3)
        result = figures(judge(clock, data, output, vdd))
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
