"""Second reading of benches/div2_energy.sp from its raw file.

The bench clocks alder_div2_1 for 36 input periods at fin and then parks CLK low, high, low and
high, each for the park length that the raw file gives. This post script reads div2_energy.raw
again in Python and fails the bench's run (exit 1) when it disagrees with what ngspice printed in
run.log, or when a figure is missing:

- whether Q crosses VDD/2 once in the input period after each of the 30 rising edges of CLK in the
  energy window, and no more edges rise there;
- energy_fj and clock_fj, integrated here from the supply currents (within 1% or 0.05 fJ);
- the level of CLK and the value of Q in each park, and the current that VDD and VNW deliver over
  its end, as held_low_q0_na, held_low_q1_na, held_high_q0_na, held_high_q1_na and held_na, the
  largest (within 1% or 0.01 nA).

A run that does not divide by 2 fails, as does one whose parks leave a level of CLK with a value of
Q out. Each figure is printed again with the prefix raw_.

    python -m alder.holdraw [FOLDER]          (default: $SIGNOFF_DIR)
"""
import re
import statistics
import sys
from pathlib import Path

from alder.energyraw import AGREE, CYCLES, WINDOW, agree, integral
from alder.seqraw import RawError, crossings, post_main, read_raw

PULSES = 36         # input periods of clocking before the first park, as benches/div2_energy.sp
LEVELS = ((0, "low"), (1, "high"))

RAW = "div2_energy.raw"
SMALL_NA = 0.01     # currents closer than this agree whatever their ratio
ENERGIES = ("energy_fj", "clock_fj")
HELD = tuple(f"held_{name}_q{q}_na" for _, name in LEVELS for q in (0, 1))
COMPARED = ENERGIES + HELD + ("held_na",)
VECTORS = ("v(clk)", "v(q)", "v(vdd)", "v(vpw)", "v(period_ns)", "v(park_ns)", "v(average_ns)",
           "i(vdd)", "i(vnw)", "i(vpw)", "i(vdrv)", "i(vtwin)")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*({'|'.join(COMPARED)})\s*=\s*({NUMBER})\s*$", re.M)
DIVIDES = re.compile(r"^divides by 2: ([01])\s*$", re.M)
PARKED = re.compile(r"^park (\d+): CLK ([01]), Q ([01]|unsettled)\s*$", re.M)


def held_name(clk, q):
    return f"held_{LEVELS[clk][1]}_q{q}_na"


def shown(q):
    return "unsettled" if q is None else q


# THE WAVEFORM
def divides_by_2(times, clk, q, vdd, period):
    """(True, '') when CLK rises CYCLES times in the energy window and Q crosses vdd/2 once in
    the input period after each rise, else (False, why)."""
    start, stop = WINDOW[0] * period, WINDOW[1] * period
    edges = [t for t, way in crossings(times, clk, vdd / 2) if way > 0 and start <= t <= stop]
    if len(edges) != CYCLES:
        return False, f"{len(edges)} rising edges of CLK in the energy window, not {CYCLES}"
    turns = [t for t, _ in crossings(times, q, vdd / 2)]
    for edge in edges:
        count = sum(edge <= t < edge + period for t in turns)
        if count != 1:
            return False, f"Q crosses VDD/2 {count} times in the input period after the edge at {edge:.4g} s"
    return True, ""


def energies(waves, period, vdd, vpw):
    """energy_fj and clock_fj per input cycle over WINDOW. A supply that delivers energy shows a
    negative charge."""
    start, stop = WINDOW[0] * period, WINDOW[1] * period
    times = waves["time"]
    charge = {name: integral(times, waves[f"i({name})"], start, stop)
              for name in ("vdd", "vnw", "vpw", "vdrv", "vtwin")}
    scale = 1e15 / CYCLES
    return {"energy_fj": -(vdd * (charge["vdd"] + charge["vnw"]) + vpw * charge["vpw"]) * scale,
            "clock_fj": -vdd * (charge["vdrv"] - charge["vtwin"]) * scale}


def parks(waves, period, park, average, vdd):
    """(CLK level, Q value or None where Q crosses vdd/2, current in nA) of each park, over its
    last `average` seconds. The current is what VDD and VNW deliver, as the bench takes it."""
    times = waves["time"]
    delivered = [-(a + b) for a, b in zip(waves["i(vdd)"], waves["i(vnw)"])]
    found = []
    for k in range(4):
        # The last park ends with the run, which may stop a rounding error short of it.
        stop = min(PULSES * period + (k + 1) * park, times[-1])
        start = stop - average
        current = integral(times, delivered, start, stop) / average * 1e9
        inside = [n for n, t in enumerate(times) if start <= t <= stop]
        if not inside:
            raise RawError(f"no simulated point in park {k + 1}, {start:g} to {stop:g} s")
        clk = int(statistics.mean(waves["v(clk)"][n] for n in inside) >= vdd / 2)
        levels = [waves["v(q)"][n] for n in inside]
        q = 1 if min(levels) >= vdd / 2 else 0 if max(levels) < vdd / 2 else None
        found.append((clk, q, current))
    return found


def held(found):
    """The held figures of the parks, each (CLK, Q) pair that was parked once by name, and
    held_na when all four were."""
    figures = {}
    pairs = [(clk, q) for clk, q, _ in found]
    for clk, q, current in found:
        if q is not None and pairs.count((clk, q)) == 1:
            figures[held_name(clk, q)] = current
    if len(figures) == len(HELD):
        figures["held_na"] = max(figures.values())
    return figures


# THE LOG
def read_log(path):
    """(figures, divides by 2, parks as (CLK, Q or None)) that ngspice printed in run.log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RawError(f"{path}: can't be read ({error})") from None
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    divides = DIVIDES.findall(text)
    if len(divides) != 1:
        raise RawError(f"{path}: {len(divides)} lines 'divides by 2: 0 or 1', not one")
    parked = PARKED.findall(text)
    if [int(number) for number, _, _ in parked] != [1, 2, 3, 4]:
        raise RawError(f"{path}: park lines {[number for number, _, _ in parked]}, not 1 to 4 in turn")
    levels = [(int(clk), None if q == "unsettled" else int(q)) for _, clk, q in parked]
    return figures, divides[0] == "1", levels


def agree_na(logged, measured):
    return abs(logged - measured) <= max(SMALL_NA, AGREE * abs(measured))


def compare(figures, found, names, close):
    for name in names:
        if name in found and name not in figures:
            raise RawError(f"the raw file gives {name} but run.log has no line '{name} = number'")
        if name in figures and name not in found:
            raise RawError(f"run.log gives {name}, which the raw file does not")
        if name in found and not close(figures[name], found[name]):
            raise RawError(f"run.log gives {name} = {figures[name]:.6g}, the raw file {found[name]:.6g}")


def check(folder):
    """Read folder's run again; print the raw figures and raise RawError on any disagreement or
    missing figure. Returns the figures of the raw file."""
    folder = Path(folder)
    figures, logged_divides, logged_parks = read_log(folder / "run.log")
    waves = read_raw(folder / RAW, VECTORS)
    period, park, average = (statistics.median(waves[f"v({name}_ns)"]) * 1e-9
                             for name in ("period", "park", "average"))
    vdd = statistics.median(waves["v(vdd)"])
    if min(period, park, average, vdd) <= 0 or average > park:
        raise RawError(f"{RAW}: period {period:g} s, park {park:g} s, average {average:g} s and VDD {vdd:g} V")
    length = PULSES * period + 4 * park
    if abs(waves["time"][-1] - length) > 1e-3 * length:
        raise RawError(f"{RAW}: the run ends at {waves['time'][-1]:g} s, not at {length:g} s after "
                       f"{PULSES} input periods and four parks of {park:g} s")

    # DIVIDE BY 2 AND ENERGY
    good, why = divides_by_2(waves["time"], waves["v(clk)"], waves["v(q)"], vdd, period)
    print(f"raw_divides_by_2 = {int(good)}")
    if logged_divides != good:
        raise RawError(f"run.log says divides by 2: {int(logged_divides)}, the raw file {int(good)}"
                       f"{' (' + why + ')' if why else ''}")
    if not good:
        for name in ENERGIES:
            if name in figures:
                raise RawError(f"Q does not divide by 2, yet run.log gives {name}")
        raise RawError(f"Q does not divide by 2 ({why}), so the energy is not measured")
    found = energies(waves, period, vdd, statistics.median(waves["v(vpw)"]))

    # PARKS
    measured = parks(waves, period, park, average, vdd)
    for number, ((clk, q, current), logged) in enumerate(zip(measured, logged_parks), 1):
        print(f"raw park {number}: CLK {clk}, Q {shown(q)}, {current:.6g} nA")
        if (clk, q) != logged:
            raise RawError(f"run.log gives park {number} CLK {logged[0]}, Q {shown(logged[1])}; "
                           f"the raw file CLK {clk}, Q {shown(q)}")
    found.update(held(measured))
    for name in COMPARED:
        if name in found:
            print(f"raw_{name} = {found[name]:.6g}")

    compare(figures, found, ENERGIES, agree)
    compare(figures, found, HELD + ("held_na",), agree_na)
    missing = [name for name in COMPARED if name not in found]
    if missing:
        raise RawError(f"the parks held no single (CLK, Q) pair for {', '.join(missing)}: "
                       f"{[(clk, q) for clk, q, _ in measured]}")
    return found


def main(argv):
    return post_main(check, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
