"""Hand estimate of the energy per input cycle of the kit's divide-by-3 (blocks/refdiv) and of the
clock energy of both dividers, from Liberty tables and the extracted wiring, set against the
figures that signoff measured at tt, 1 GHz. Exit 1 when a figure lies more than a factor LIMIT
from its estimate or when a figure or an input is missing.

    python -m alder.handcalc --values CSV [--kit-lib LIB] [--lib lib/alder_tt.lib]
                             [--extracted build/extracted/refdiv.spice] [--measured NAME=VALUE ...]

--measured gives a figure in fJ by hand (ref3_energy, ref3_clock or div3_clock); it takes the
place of the same row of --values, and with all three given --values may be left out.
"""
import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

from alder import liberty

KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
WHERE = "tt fin=1000000000.0"
FIGURES = ("ref3_energy", "ref3_clock", "div3_clock")
PERIOD = 1.0            # ns, one input cycle at 1 GHz
CLOCK_SLEW = 0.015      # ns, the bench's CLK edge
# The clock estimate of ref3 lies 1.24 under its figure, and an estimate that loses one of the two
# clock edges of a cycle lands 1.58 under 108 fJ; 1.4 passes the one and fails the other and any
# slip of a factor 2.
LIMIT = 1.4

# Energy in pJ, capacitance in pF, slew and time in ns, leakage in pW
UNITS = {"time_unit": ["1ns"], "voltage_unit": ["1V"], "capacitive_load_unit": ["1", "pf"],
         "leakage_power_unit": ["1pW"]}

# THE DIVIDER
CELLS = {"ff0": "sg13g2_dfrbp_1", "ff1": "sg13g2_dfrbp_1", "next0": "sg13g2_and2_1",
         "out": "sg13g2_inv_1"}
LOAD = ("load", "alder_div2_1")
DIVIDER = "alder_div3w_1"
FLOPS = (("ff0", "d0", "q0", "q0_n"), ("ff1", "q0", "q1", "q1_n"))
# Q charges the load's CLK pin from the divider's supply, so that pin counts here.
PINS = {"q0": [("ff1", "D")], "q0_n": [("next0", "A")], "q1": [("out", "A")],
        "q1_n": [("next0", "B")], "d0": [("ff0", "D")], "Q": [("load", "CLK")]}


def levels(q0, q1):
    return {"q0": q0, "q0_n": 1 - q0, "q1": q1, "q1_n": 1 - q1, "d0": int(not q0 and not q1),
            "Q": 1 - q1}


STATES = [levels(0, 0), levels(1, 0), levels(0, 1)]

# (instance, pin, related pin, input net, input edge) of each output event. From 10 to 01 q0_n
# rises as q1_n falls and d0 stays low; a glitch of d0 there is not counted.
DRIVERS = {(net, edge): (flop, pin, "CLK", "CLK", "rise")
           for flop, _, q, q_n in FLOPS for net, pin in ((q, "Q"), (q_n, "Q_N"))
           for edge in ("rise", "fall")}
DRIVERS.update({
    ("d0", "rise"): ("next0", "X", "B", "q1_n", "rise"),
    ("d0", "fall"): ("next0", "X", "A", "q0_n", "fall"),
    ("Q", "rise"): ("out", "Y", "A", "q1", "fall"),
    ("Q", "fall"): ("out", "Y", "A", "q1", "rise"),
})

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", re.I)
PARAMETER = re.compile(r"^([a-z]+)=(\S+)$", re.I)


class HandError(Exception):
    pass


# INPUTS
def read_library(path):
    try:
        library = liberty.read(path)
    except ValueError as error:
        raise HandError(str(error)) from None
    for name, wanted in UNITS.items():
        if [value.lower() for value in library.attrs.get(name, [])] != [w.lower() for w in wanted]:
            raise HandError(f"{path}: {name} is {library.attrs.get(name)}, not {wanted}")
    return library


def cell(library, name):
    found = liberty.cells(library).get(name)
    if found is None:
        raise HandError(f"{library.path}: no cell {name}")
    return found


def pin(cell_group, name):
    found = [group for group in cell_group.find("pin") if group.args == [name]]
    if len(found) != 1:
        raise HandError(f"{cell_group.path}: cell {cell_group.args[0]} has {len(found)} pins {name}")
    return found[0]


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise HandError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise HandError(f"{where}: '{text}' is not a finite number")
    return value


def capacitance(pin_group):
    """The pin's capacitance in pF as its net rises, which is when the supply charges it."""
    where = f"{pin_group.path}:{pin_group.line}: pin {pin_group.args[0]}"
    return number(pin_group.value("rise_capacitance", pin_group.value("capacitance")), where)


def spice_value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise HandError(f"{where}: '{text}' is not a capacitance")
    return float(match[1]) * SUFFIX[match[2].lower()]


def read_cell(path):
    """(ports, devices, capacitors) of the one subcircuit of an extracted netlist. A device is a
    dict of d, g, s, type (nmos or pmos) and its parameters in metres and square metres."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"{path}: can't be read ({error})") from None
    ports, devices, capacitors = None, [], []
    for count, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}:{count}"
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if ports is not None:
                raise HandError(f"{where}: a second subcircuit")
            ports = words[2:]
        elif words[0][0] in "xX":
            model = next((word for word in words[5:] if "=" not in word), "")
            kind = "pmos" if model.endswith("pmos") else "nmos" if model.endswith("nmos") else None
            if len(words) < 6 or kind is None:
                raise HandError(f"{where}: '{line}' is not an sg13_lv MOS device")
            device = {"d": words[1], "g": words[2], "s": words[3], "type": kind, "m": 1.0,
                      "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            for word in words[5:]:
                match = PARAMETER.match(word)
                if match and match[1].lower() in ("w", "l", "m", "ad", "as", "pd", "ps"):
                    device[match[1].lower()] = spice_value(match[2], where)
            if "w" not in device or "l" not in device:
                raise HandError(f"{where}: a device without w and l")
            devices.append(device)
        elif words[0][0] in "cC":
            if len(words) < 4:
                raise HandError(f"{where}: '{line}' is not a capacitor")
            capacitors.append((words[1], words[2], spice_value(words[3], where)))
    if ports is None:
        raise HandError(f"{path}: no .subckt line")
    return ports, devices, capacitors


def wire_capacitance(path, nets):
    """Capacitance in pF of each net of the extracted block, less its coupling to nets inside the
    cells.

    The kit characterized its cells on QRC-extracted layouts, so the Liberty's pin capacitance and
    internal energy already hold each cell's own wiring. The coupling to a cell's inner nets
    (xff0_..., named after the instance) is left out for that reason, along with the little of it
    that comes from wires routed over the cell. The pin metal's capacitance to the rails stays in
    and is counted twice, 0.1 to 0.5 fF per pin in the kit cells extracted alone."""
    inner = tuple(f"x{instance}_" for instance in CELLS)
    total = {net: 0.0 for net in nets}
    seen = set()
    for first, second, value in read_cell(path)[2]:
        for here, there in ((first, second), (second, first)):
            if here in total:
                seen.add(here)
                if not there.startswith(inner):
                    total[here] += value * 1e12
    missing = [net for net in nets if net not in seen]
    if missing:
        raise HandError(f"{path}: no capacitor on net {', '.join(missing)}")
    return total


def read_values(path):
    """The figures at WHERE from signoff's values.csv, by row name."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise HandError(f"{path}: can't be read ({error})") from None
    if not {"row", "where", "value"} <= set(reader.fieldnames or []):
        raise HandError(f"{path}: the header {reader.fieldnames} lacks row, where or value")
    found = {}
    for line, row in enumerate(rows, 2):
        if row["row"] in FIGURES and row["where"] == WHERE:
            if row["row"] in found:
                raise HandError(f"{path}:{line}: a second row {row['row']} at {WHERE}")
            found[row["row"]] = number(row["value"], f"{path}:{line}")
    return found


def read_measured(pairs):
    found = {}
    for pair in pairs:
        name, _, text = pair.partition("=")
        if name not in FIGURES:
            raise HandError(f"--measured {pair}: the name is none of {', '.join(FIGURES)}")
        found[name] = number(text, f"--measured {pair}")
    return found


# TABLES
def between(axis, values, x, where):
    """values at x along an ascending axis, linear inside it and the end value outside."""
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise HandError(f"{where}: the index {axis} does not ascend")
    if len(axis) < 2:
        return values[0]
    x = min(max(x, axis[0]), axis[-1])
    for k in range(1, len(axis)):
        if x <= axis[k]:
            share = (x - axis[k - 1]) / (axis[k] - axis[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])


def lookup(group, slew, load=0.0):
    """A table read bilinearly at slew (index_1) and load (index_2). Outside its grid a table is
    read at its edge: the bench's 15 ps CLK edge lies below the kit's first slew, 18.6 ps, where
    the clock tables change by about 3 % up to 97 ps."""
    where = f"{group.path}:{group.line}: {group.kind}"
    try:
        first, second, rows = liberty.table(group)
    except ValueError as error:
        raise HandError(str(error)) from None
    if not first:
        return rows[0][0]
    if second is None:
        return between(first, rows[0], slew, where)
    column = [between(second, row, load, where) for row in rows]
    return between(first, column, slew, where)


def holds(when, state, where):
    """Whether a when condition of literals joined by * or & holds in state."""
    terms = when.replace("(", " ").replace(")", " ").replace("&", "*").split("*")
    results = []
    for term in terms:
        term = term.strip()
        name = term.removeprefix("!").strip()
        if name not in state:
            raise HandError(f"{where}: can't read the condition '{when}' over {sorted(state)}")
        results.append(bool(state[name]) != term.startswith("!"))
    return all(results)


def power(pin_group, related, edge, state, slew, load=0.0):
    """Energy in pJ of one edge from the internal_power group of pin_group for related (None for an
    input pin's own groups) whose when holds in state, or the only one when none has a when."""
    where = f"{pin_group.path}:{pin_group.line}: pin {pin_group.args[0]}"
    groups = [group for group in pin_group.find("internal_power")
              if group.value("related_pin") == related]
    conditioned = [group for group in groups if group.value("when") is not None]
    if conditioned:
        groups = [group for group in conditioned if holds(group.value("when"), state, where)]
    if len(groups) != 1:
        raise HandError(f"{where}: {len(groups)} internal_power groups for related pin {related} "
                        f"in state {state}, one is needed")
    tables = groups[0].find(f"{edge}_power")
    if len(tables) != 1:
        raise HandError(f"{where}: internal_power at line {groups[0].line} has {len(tables)} "
                        f"{edge}_power tables")
    return lookup(tables[0], slew, load)


def transition(pin_group, related, edge, slew, load):
    where = f"{pin_group.path}:{pin_group.line}: pin {pin_group.args[0]}"
    timings = [group for group in pin_group.find("timing") if group.value("related_pin") == related]
    tables = [table for group in timings for table in group.find(f"{edge}_transition")]
    if len(tables) != 1:
        raise HandError(f"{where}: {len(tables)} {edge}_transition tables for related pin {related}")
    return lookup(tables[0], slew, load)


# ESTIMATE
class Block:
    """The Liberty cells of refdiv's instances and of its load, and the wiring of its nets."""

    def __init__(self, kit, alder, wires):
        self.cells = {instance: cell(kit, name) for instance, name in CELLS.items()}
        self.cells[LOAD[0]] = cell(alder, LOAD[1])
        self.wires = wires
        self.vdd = number(kit.value("nom_voltage"), f"{kit.path}: nom_voltage")

    def pin(self, instance, name):
        return pin(self.cells[instance], name)

    def pins(self, net):
        return sum(capacitance(self.pin(instance, name)) for instance, name in PINS[net])

    def load(self, net):
        return self.pins(net) + self.wires[net]

    def slew(self, net, edge):
        if net == "CLK":
            return CLOCK_SLEW
        instance, name, related, source, way = DRIVERS[(net, edge)]
        return transition(self.pin(instance, name), related, edge, self.slew(source, way), self.load(net))

    def event(self, net, edge):
        """Internal energy in pJ of the driving cell as net makes edge.

        The flop's Q tables grow by half of C VDD squared per event with their load (0.72 fJ per fF
        up to 300 fF), while the gates' tables move by less than 0.5 fJ from 1 to 23 fF: the flop's
        hold the load's charge. They are read at their smallest load, 1 fF, so that the charge of
        q0 and q1 is counted once, with the other nets."""
        instance, name, related, source, way = DRIVERS[(net, edge)]
        load = 0.0 if related == "CLK" else self.load(net)
        return power(self.pin(instance, name), related, edge, {}, self.slew(source, way), load)


def energy_terms(block):
    """Each term of the divider's energy, by label, in fJ per input cycle."""
    terms = {}

    def add(label, pj):
        terms[label] = terms.get(label, 0.0) + pj * 1e3 / len(STATES)

    for k, before in enumerate(STATES):
        after = STATES[(k + 1) % len(STATES)]

        # CLOCK EDGES THAT KEEP Q
        # When Q changes, the kit puts the whole edge into the Q and Q_N groups and leaves the
        # clock pin's group for that state at zero, so only edges that keep Q are read here.
        for flop, d, q, q_n in FLOPS:
            clock = block.pin(flop, "CLK")
            state = {"D": before[d], "RESET_B": 1, "Q": before[q], "Q_N": before[q_n]}
            rise = power(clock, None, "rise", state, CLOCK_SLEW)
            if before[d] == before[q]:
                add(f"{flop} CLK rise, Q kept", rise)
            elif rise != 0:
                raise HandError(f"{clock.path}:{clock.line}: CLK of {CELLS[flop]} holds {rise} pJ for a "
                                f"rise that changes Q, in state {state}; Q's group would count it twice")
            # CLK falls half a cycle after the rise, with the new state settled.
            state = {"D": after[d], "RESET_B": 1, "Q": after[q], "Q_N": after[q_n]}
            add(f"{flop} CLK fall", power(clock, None, "fall", state, CLOCK_SLEW))

        # OUTPUT EVENTS AND CHARGE
        changed = [net for net in after if after[net] != before[net]]
        for net in changed:
            edge = "rise" if after[net] else "fall"
            instance, name = DRIVERS[(net, edge)][:2]
            # Q and Q_N each hold the whole edge (Q rise_power and Q_N fall_power agree within
            # 1 % over the table), so Q_N is not read.
            if name != "Q_N":
                add(f"{instance} {name} events", block.event(net, edge))
            for flop, d, _, _ in FLOPS:
                # D changes while CLK is still high after the edge that set q0 and q1.
                if net == d:
                    add(f"{flop} D pin", power(block.pin(flop, "D"), None, edge, {"CLK": 1, "RESET_B": 1},
                                               block.slew(net, edge)))
            if edge == "rise":
                add(f"charge of {net}: C VDD^2, {block.pins(net) * 1e3:.2f} fF pins + "
                    f"{block.wires[net] * 1e3:.2f} fF wire", block.load(net) * block.vdd ** 2)

    # LEAKAGE
    leakage = 0.0
    for instance in CELLS:
        group = block.cells[instance]
        leakage += number(group.value("cell_leakage_power"), f"{group.path}:{group.line}: cell_leakage_power")
    # pW times ns is 1e-9 pJ
    add("leakage over 1 ns", leakage * PERIOD * 1e-9 * len(STATES))
    return terms


def clock_estimates(block, alder):
    """(label, fJ per input cycle) of each bench's CLK net, by figure."""
    pins = 2 * capacitance(block.pin("ff0", "CLK"))
    wire = block.wires["CLK"]
    divider = capacitance(pin(cell(alder, DIVIDER), "CLK"))
    alder_vdd = number(alder.value("nom_voltage"), f"{alder.path}: nom_voltage")
    return {"ref3_clock": (f"2 x {CELLS['ff0']} CLK {pins * 1e3:.2f} fF + wire {wire * 1e3:.2f} fF",
                           (pins + wire) * block.vdd ** 2 * 1e3),
            "div3_clock": (f"{DIVIDER} CLK {divider * 1e3:.2f} fF", divider * alder_vdd ** 2 * 1e3)}


def within(measured, estimate):
    """measured / estimate, and whether it lies within a factor LIMIT."""
    if estimate <= 0 or measured <= 0:
        return float("nan"), False
    ratio = measured / estimate
    return ratio, 1 / LIMIT <= ratio <= LIMIT


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", help="signoff's values.csv")
    parser.add_argument("--measured", nargs="+", action="extend", default=[], metavar="NAME=VALUE")
    parser.add_argument("--kit-lib", help="the kit's tt Liberty (default: under $PDK_ROOT)")
    parser.add_argument("--lib", default="lib/alder_tt.lib")
    parser.add_argument("--extracted", default="build/extracted/refdiv.spice")
    args = parser.parse_args(argv)
    kit_lib = args.kit_lib
    if kit_lib is None:
        if not os.environ.get("PDK_ROOT"):
            print("error: PDK_ROOT is not set and --kit-lib is not given", file=sys.stderr)
            return 1
        kit_lib = str(Path(os.environ["PDK_ROOT"]) / KIT_LIB)
    try:
        kit, alder = read_library(kit_lib), read_library(args.lib)
        block = Block(kit, alder, wire_capacitance(args.extracted, list(PINS) + ["CLK"]))
        terms = energy_terms(block)
        estimates = clock_estimates(block, alder)
        estimates["ref3_energy"] = ("sum of the terms above", sum(terms.values()))

        print(f"ref3 energy per input cycle, tt, 1 GHz{'fJ':>52}")
        for label, value in sorted(terms.items(), key=lambda item: item[0].lower()):
            print(f"  {label:<78}{value:10.3f}")
        print(f"  {'total':<78}{estimates['ref3_energy'][1]:10.3f}")
        print(f"clock energy per input cycle{'fJ':>62}")
        for name in ("ref3_clock", "div3_clock"):
            print(f"  {name}: {estimates[name][0]:<66}{estimates[name][1]:10.3f}")

        measured = read_values(args.values) if args.values else {}
        measured.update(read_measured(args.measured))
        missing = [name for name in FIGURES if name not in measured]
        if missing:
            raise HandError(f"{args.values or '--measured'}: no figure {', '.join(missing)} at {WHERE}")
    except HandError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"measured / estimate, each within a factor {LIMIT}")
    failed = 0
    for name in FIGURES:
        estimate = estimates[name][1]
        ratio, good = within(measured[name], estimate)
        failed += not good
        print(f"  {name:<12} estimate {estimate:8.2f} fJ  measured {measured[name]:8.2f} fJ  "
              f"ratio {ratio:6.3f}  {'pass' if good else 'FAIL'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
