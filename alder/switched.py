"""Hand calculation of the energy per input cycle of alder_div2_1 from the capacitance it switches.

Each net that the divider drives (a drain or source of one of its devices, other than a supply, in
the extracted netlist) draws C times VDD squared from the supply each time it rises. C is the sum
of its capacitors, each counted whole on both of its nets, the gates it drives at W times L times
COX, and the junctions of the drains and sources on it; Q also charges the CLK pin of the next
divide-by-2, a copy of the cell. The held current that flows while CLK and Q stay at a level
adds VDD times the held figures of the bench, each (CLK, Q) pair standing for a quarter of the
time. Exit 1 when energy_fj lies more than a factor LIMIT from the estimate, or when an input or a
net's rise rate is missing.

    python -m alder.switched [RUN] [--extracted build/extracted/alder_div2_1.spice]

RUN is a folder of the div2_energy bench with its run.log, for energy_fj, the held figures and
the frequency (default: build/signoff/alder.sim.div2_energy/spec/div2_energy/tt).
"""
import argparse
import statistics
import sys
from collections import defaultdict
from pathlib import Path

from alder.handcalc import HandError, read_cell
from alder.holdraw import HELD, RAW, read_log
from alder.seqraw import RawError, read_raw

EXTRACTED = "build/extracted/alder_div2_1.spice"
RUN = "build/signoff/alder.sim.div2_energy/spec/div2_energy/tt"
SUPPLIES = ("VDD", "VSS", "VPW", "VNW")
CLOCK = "CLK"
# Doubling or halving the estimate puts it outside
LIMIT = 1.2

# CHARGE PER AREA OF THE KIT'S sg13_lv DEVICES AT tt, OVER A SWING OF 0 TO 1.2 V
# From the ngspice run of tests/cases/mos_charge.sp: fF/um2 of gate and of drain area, and fF/um
# of drain edge.
COX = {"nmos": 10.15, "pmos": 9.00}
JUNCTION_AREA = {"nmos": 0.828, "pmos": 0.722}
JUNCTION_EDGE = {"nmos": 0.0219, "pmos": 0.0296}

# RISES OF EACH NET PER INPUT CYCLE, FROM netlist/alder_div2_1.py
# Q and QB toggle on each rising CLK edge, so each rises once in two cycles. A rises through p1 and
# p2 while CLK is low and QB low, and n1 pulls it down after QB rises. B falls on the rising edge
# that finds A high and is precharged when CLK falls. X follows p1 up while QB is low and falls
# towards A through p2, Y rises through n2 towards B while A is high and CLK low, and Z rises
# through n4 towards QB while CLK is high and B low: once in two cycles each, X, Y and Z only part
# of the way, so their share is counted high.
RISES = {"Q": 0.5, "qb": 0.5, "a": 0.5, "b": 0.5, "x": 0.5, "y": 0.5, "z": 0.5}

def net_capacitance(devices, capacitors):
    """fF of wiring, gates and junctions on each net, by net."""
    found = defaultdict(lambda: {"wire": 0.0, "gate": 0.0, "junction": 0.0})
    for first, second, value in capacitors:
        for net in (first, second):
            found[net]["wire"] += value * 1e15
    for device in devices:
        kind, m = device["type"], device["m"]
        found[device["g"]]["gate"] += m * device["w"] * device["l"] * 1e12 * COX[kind]
        for side in ("d", "s"):
            area, edge = device["a" + side] * 1e12, device["p" + side] * 1e6
            found[device[side]]["junction"] += m * (area * JUNCTION_AREA[kind] + edge * JUNCTION_EDGE[kind])
    return found


def switched(path, rises=RISES):
    """(net, rises per input cycle, fF by part) of each net the divider drives, Q with the CLK pin
    of the next divide-by-2 as part 'load'."""
    ports, devices, capacitors = read_cell(path)
    missing = [name for name in SUPPLIES + (CLOCK, "Q") if name not in ports]
    if missing:
        raise HandError(f"{path}: no port {', '.join(missing)} among {', '.join(ports)}")
    found = net_capacitance(devices, capacitors)
    driven = sorted({device[side] for device in devices for side in ("d", "s")} - set(SUPPLIES) - {CLOCK})
    unknown = [net for net in driven if net not in rises]
    if unknown:
        raise HandError(f"{path}: no rise rate for net {', '.join(unknown)}; work it out from "
                        f"netlist/alder_div2_1.py and add it to RISES")
    stale = [net for net in rises if net not in driven]
    if stale:
        raise HandError(f"{path}: RISES names {', '.join(stale)}, which no device drives")
    terms = []
    for net in driven:
        parts = dict(found[net])
        parts["load"] = sum(found[CLOCK].values()) if net == "Q" else 0.0
        terms.append((net, rises[net], parts))
    return terms


def read_run(folder):
    """(figures of run.log, VDD in V, fin in Hz) of a run of the div2_energy bench; VDD and the
    input period come from its raw file."""
    folder = Path(folder)
    try:
        figures = read_log(folder / "run.log")[0]
        waves = read_raw(folder / RAW, ("v(period_ns)", "v(vdd)"))
    except RawError as error:
        raise HandError(str(error)) from None
    missing = [name for name in ("energy_fj",) + HELD if name not in figures]
    if missing:
        raise HandError(f"{folder / 'run.log'}: no figure {', '.join(missing)}")
    return figures, statistics.median(waves["v(vdd)"]), 1e9 / statistics.median(waves["v(period_ns)"])


def estimate(terms, vdd, fin, held):
    """(switched fJ, held fJ) per input cycle."""
    dynamic = sum(rate * sum(parts.values()) for _, rate, parts in terms) * vdd ** 2
    static = vdd * sum(held) / len(held) * 1e-9 / fin * 1e15
    return dynamic, static


def within(measured, hand):
    ratio = measured / hand if hand > 0 else float("inf")
    return ratio, 1 / LIMIT <= ratio <= LIMIT


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy per input cycle of alder_div2_1 from the capacitance it switches")
    parser.add_argument("run", nargs="?", default=RUN, help="a folder of the div2_energy bench")
    parser.add_argument("--extracted", default=EXTRACTED, help="the cell's extracted netlist")
    args = parser.parse_args(argv)
    try:
        terms = switched(args.extracted)
        figures, vdd, fin = read_run(args.run)
    except HandError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # THE TERMS
    print(f"{'net':8} {'rises':>6} {'wire':>7} {'gate':>7} {'junction':>8} {'load':>7} {'fJ':>7}")
    for net, rate, parts in terms:
        print(f"{net:8} {rate:6.2f} {parts['wire']:7.2f} {parts['gate']:7.2f} {parts['junction']:8.2f} "
              f"{parts['load']:7.2f} {rate * sum(parts.values()) * vdd ** 2:7.2f}")
    dynamic, static = estimate(terms, vdd, fin, [figures[name] for name in HELD])
    capacitance = sum(rate * sum(parts.values()) for _, rate, parts in terms)
    print(f"switched capacitance per input cycle = {capacitance:.2f} fF, {dynamic:.2f} fJ at {vdd:g} V")
    print(f"held current at {fin / 1e6:.4g} MHz = {static:.2f} fJ")
    print(f"energy_fj / VDD^2 = {figures['energy_fj'] / vdd ** 2:.2f} fF")

    # THE COMPARISON
    ratio, good = within(figures["energy_fj"], dynamic + static)
    print(f"energy_fj = {figures['energy_fj']:.2f} fJ, estimate {dynamic + static:.2f} fJ, ratio {ratio:.2f}: "
          f"{'pass' if good else 'fail'} (factor {LIMIT})")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
