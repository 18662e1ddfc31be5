"""Second reading of benches/fmax3.sp and benches/ref3.sp from their raw files.

Both decks take their measurements from benches/divide3.inc, which writes one raw file for each
transient run: run 0 at a given fin for the energy, or, with no fin, run 1 at the lowest and run 2
at the highest frequency of the search and one run for each step of the bisection. This post script reads every run again
in Python and fails the bench's run (exit 1) when it disagrees with what ngspice printed:

- whether each run divides by 3, from the output's rising crossings of VDD/2;
- the frequency of each run, which must be the one that bisection asks for after the runs before it;
- fmax_ghz, the highest frequency that divided by 3;
- energy_fj, clock_fj, div2_first_fj and div2_second_fj of run 0, integrated here from the
  supply currents.

It prints each figure again with the prefix raw_, and also clock_pin_fj: the charge that flows
into the divider's CLK pin in the half period around each rising edge of CLK, times VDD, per input
cycle. That figure leaves out the driver's own current, which clock_fj takes away by subtracting
the unloaded twin, so the two are printed side by side for reading and only clock_fj is compared.
The charge is summed with its sign, since a clipped sum would add up the solver's small ripple of
a microampere or so on the 0 V source over long phases.

    python -m alder.energyraw [FOLDER]          (default: $SIGNOFF_DIR)
"""
import math
import re
import statistics
import sys
from pathlib import Path

from alder.seqraw import RawError, crossings, post_main, read_raw

# THE SEARCH AND THE JUDGEMENT OF benches/divide3.inc
LO = 0.5            # GHz, must divide by 3
HI = 8.5            # GHz, must not
STEPS = 8           # bisection steps after the two ends
SKIP = 5            # input periods before the first judged crossing
EDGES = 11          # rising crossings judged, ten output periods or 30 input cycles
TOLERANCE = 0.005   # largest distance of an output period from 3 input periods, in input periods
WINDOW = (6.25, 36.25)  # input periods over which the energy is integrated, 30 cycles clear of the edges
CYCLES = round(WINDOW[1] - WINDOW[0])

AGREE = 0.01        # largest relative gap between a figure of the log and of the raw file
PRINTED = 1e-5      # relative gap allowed on fmax, which ngspice's echo prints to six digits
SMALL_FJ = 0.05     # energies closer than this agree whatever their ratio
FIGURE = re.compile(r"^\s*(fmax_ghz|energy_fj|clock_fj|div2_first_fj|div2_second_fj)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$",
                    re.M)
COMPARED = ("energy_fj", "clock_fj", "div2_first_fj", "div2_second_fj")
RUN = re.compile(r"^run (\d+): ([-+\d.eE]+) GHz, divides by 3: ([01])\s*$", re.M)
SUPPLIES = ("vdd", "vnw", "vpw")
VECTORS = ("v(out)", "v(period_ns)", "v(vdd)")
CURRENTS = ("i(vdd)", "i(vnw)", "i(vpw)", "i(vdrv)", "i(vtwin)", "i(vclk)", "i(vload)", "i(vload2)")


def divides_by_3(times, out, vdd, period):
    """(True, '') when the output's first EDGES rising crossings of vdd/2 after SKIP input periods
    lie three input periods apart within TOLERANCE, else (False, why)."""
    rises = [t for t, way in crossings(times, out, vdd / 2) if way > 0 and t >= SKIP * period]
    if len(rises) < EDGES:
        return False, f"{len(rises)} rising crossings after {SKIP} input periods, fewer than {EDGES}"
    for first, second in zip(rises[:EDGES - 1], rises[1:EDGES]):
        gap = (second - first) / period
        if abs(gap - 3) > TOLERANCE:
            return False, f"an output period of {gap:.4f} input periods at {first:.4g} s"
    return True, ""


def integral(times, wave, start, stop):
    """Trapezoidal integral of wave over [start, stop], with both ends interpolated."""
    if not times or start < times[0] or stop > times[-1] or stop <= start:
        raise RawError(f"the window {start:g} to {stop:g} s is not inside the run's "
                       f"{times[0] if times else 0:g} to {times[-1] if times else 0:g} s")

    def at(t):
        for k in range(1, len(times)):
            if times[k] >= t:
                if times[k] == times[k - 1]:
                    return wave[k]
                share = (t - times[k - 1]) / (times[k] - times[k - 1])
                return wave[k - 1] + share * (wave[k] - wave[k - 1])
        return wave[-1]

    points = [(start, at(start))]
    points += [(t, v) for t, v in zip(times, wave) if start < t < stop]
    points.append((stop, at(stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def energies(waves, period, vdd, vpw):
    """Figures per input cycle over WINDOW, in fJ, from one run's waves: energy_fj, clock_fj,
    div2_first_fj, div2_second_fj and clock_pin_fj.

    A source's current is positive into its positive node, so a supply that delivers energy
    shows a negative charge; vnw sits at vdd."""
    start, stop = WINDOW[0] * period, WINDOW[1] * period
    times = waves["time"]
    charge = {name: integral(times, waves[f"i({name})"], start, stop)
              for name in SUPPLIES + ("vdrv", "vtwin", "vload", "vload2")}
    into_pin = sum(integral(times, waves["i(vclk)"], (k + 0.25) * period, (k + 0.75) * period)
                   for k in range(math.floor(WINDOW[0]), math.floor(WINDOW[1])))
    scale = 1e15 / CYCLES
    return {"energy_fj": -(vdd * (charge["vdd"] + charge["vnw"]) + vpw * charge["vpw"]) * scale,
            "clock_fj": -vdd * (charge["vdrv"] - charge["vtwin"]) * scale,
            "div2_first_fj": -vdd * charge["vload"] * scale,
            "div2_second_fj": -vdd * charge["vload2"] * scale,
            "clock_pin_fj": vdd * into_pin * scale}


def expected_frequencies(passes):
    """The frequency (GHz) of each run of the search that the bisection asks for, given whether each
    run passed, and the fmax it ends with (None when an end of the search is wrong)."""
    wanted = [LO, HI]
    if not passes or not passes[0]:
        return wanted[:1], None
    if len(passes) < 2 or passes[1]:
        return wanted, None
    lo, hi = LO, HI
    for k in range(STEPS):
        middle = (lo + hi) / 2
        wanted.append(middle)
        if len(passes) < 2 + k + 1:
            break
        if passes[2 + k]:
            lo = middle
        else:
            hi = middle
    return wanted, lo


def read_log(path):
    """Figures and run lines that ngspice printed in run.log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RawError(f"{path}: can't be read ({error})") from None
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    runs = {}
    for number, frequency, good in RUN.findall(text):
        try:
            runs[int(number)] = (float(frequency), int(good))
        except ValueError:
            raise RawError(f"{path}: run {number} has the frequency '{frequency}'") from None
    if not runs:
        raise RawError(f"{path}: no line 'run N: F GHz, divides by 3: 0 or 1'")
    return figures, runs


def agree(logged, measured):
    return abs(logged - measured) <= max(SMALL_FJ, AGREE * abs(measured))


def judge_run(folder, k, runs, currents=False):
    """(frequency in GHz, divides by 3, waves, period, vdd) of run k, checked against run.log."""
    wanted = VECTORS + (("v(vpw)",) + CURRENTS if currents else ())
    waves = read_raw(Path(folder) / f"div3_run{k}.raw", wanted)
    period = statistics.median(waves["v(period_ns)"]) * 1e-9
    vdd = statistics.median(waves["v(vdd)"])
    if period <= 0 or vdd <= 0:
        raise RawError(f"div3_run{k}.raw: period {period:g} s and VDD {vdd:g} V")
    good, why = divides_by_3(waves["time"], waves["v(out)"], vdd, period)
    frequency = 1e-9 / period
    logged_frequency, logged_good = runs[k]
    if abs(logged_frequency - frequency) > 1e-4 * frequency:
        raise RawError(f"run {k}: run.log gives {logged_frequency:g} GHz, the raw file {frequency:g}")
    if logged_good != int(good):
        raise RawError(f"run {k} at {frequency:g} GHz: run.log says divides by 3 {logged_good}, "
                       f"the raw file {int(good)}{' (' + why + ')' if why else ''}")
    return frequency, good, waves, period, vdd


def check_energy(folder, figures, runs):
    """Run 0 at fin: energy_fj and clock_fj again from the supply currents."""
    if "fmax_ghz" in figures:
        raise RawError("run.log gives fmax_ghz from a run at a given fin, where no search runs")
    _, good, waves, period, vdd = judge_run(folder, 0, runs, currents=True)
    if not good:
        for name in COMPARED:
            if name in figures:
                raise RawError(f"run 0 does not divide by 3 at fin, yet run.log gives {name}")
        raise RawError("the divider does not divide by 3 at fin, so its energy is not measured")
    found = energies(waves, period, vdd, statistics.median(waves["v(vpw)"]))
    for name, value in found.items():
        print(f"{name if name == 'clock_pin_fj' else 'raw_' + name} = {value:.4f}")
    for name in COMPARED:
        if name not in figures:
            raise RawError(f"run 0 divides by 3 at fin but run.log has no line '{name} = number'")
        if not agree(figures[name], found[name]):
            raise RawError(f"run.log gives {name} = {figures[name]:.4f}, the raw file {found[name]:.4f}")
    return found


def check_search(folder, figures, runs):
    """Runs 1 and up: each judgement, the bisection's frequencies and fmax_ghz again."""
    for name in COMPARED:
        if name in figures:
            raise RawError(f"run.log gives {name} from the search, which has no run at fin")
    judged = [judge_run(folder, k, runs)[:2] for k in sorted(runs)]
    passes = [good for _, good in judged]
    wanted, fmax = expected_frequencies(passes)
    done = [frequency for frequency, _ in judged]
    if len(done) != len(wanted) or any(abs(a - b) > 1e-4 * b for a, b in zip(done, wanted)):
        raise RawError(f"runs 1 to {len(done)} were at {done} GHz; the bisection asks for {wanted}")
    if fmax is None:
        if "fmax_ghz" in figures:
            raise RawError(f"an end of the search is wrong (lowest passes: {passes[:1]}, highest "
                           f"passes: {passes[1:2]}), yet run.log gives fmax_ghz")
        raise RawError(f"the search from {LO} to {HI} GHz does not bracket fmax "
                       f"(lowest passes: {passes[:1]}, highest passes: {passes[1:2]})")
    print(f"raw_fmax_ghz = {fmax:.6g}")
    if "fmax_ghz" not in figures:
        raise RawError("run.log has no line 'fmax_ghz = number'")
    if abs(figures["fmax_ghz"] - fmax) > PRINTED * fmax:
        raise RawError(f"run.log gives fmax_ghz = {figures['fmax_ghz']:g}, the raw files {fmax:g}")
    return fmax


def check(folder):
    """Read every run of folder again; print the raw figures and raise RawError on any disagreement.

    Run 0 alone is the energy run at a given fin; runs 1 to N alone are the search."""
    folder = Path(folder)
    figures, runs = read_log(folder / "run.log")
    numbers = sorted(runs)
    if numbers == [0]:
        return check_energy(folder, figures, runs)
    if numbers != list(range(1, len(numbers) + 1)):
        raise RawError(f"run.log reports runs {numbers}, neither run 0 alone nor runs 1 to N in turn")
    return check_search(folder, figures, runs)


def main(argv):
    return post_main(check, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
