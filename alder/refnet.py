"""The SPICE schematic of a routed block of kit cells, from the flow's structural Verilog.

The flow writes the final netlist of blocks/refdiv as Verilog with named connections and no
supply pins. signoff matches the block's GDS against a SPICE schematic, so this writes one
subcircuit whose instances take their port order from the kit's SPICE library and whose
supply pins join the block's VDD and VSS. Fill cells have no instance in the flow's Verilog
and no device in the GDS.

    python -m alder.refnet build/.../6_final.v OUT.spice [--cells KIT.spice]
"""
import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def kit_ports(path):
    """Port order of every subcircuit of a SPICE library, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: can't be read ({error})") from None
    # continuation lines start with '+'
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)([^\n]*)", text, re.I | re.M):
        ports[match[1]] = [word for word in match[2].split() if "=" not in word]
    if not ports:
        raise NetlistError(f"{path}: no .subckt, not a SPICE library")
    return ports


def read_verilog(path):
    """(module name, ports in order, directions, instances) of a one-module structural netlist.

    Each instance is (cell, name, {pin: net}). Only named connections of plain nets are read;
    anything else is an error, so no connection is dropped unseen."""
    try:
        text = strip_comments(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"{path}: can't be read ({error})") from None
    modules = re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"{path}: {len(modules)} complete modules, one is read")
    name, header, body = modules[0]
    ports = [word.strip() for word in header.split(",") if word.strip()]
    if not all(re.fullmatch(r"\w+", port) for port in ports):
        raise NetlistError(f"{path}: module {name} has a port list that is not plain names")

    directions = {}
    instances = []
    for statement in body.split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] in ("input", "output", "inout"):
            if len(words) != 2 or not re.fullmatch(r"\w+", words[1]):
                raise NetlistError(f"{path}: '{' '.join(words)}' is not one plain port")
            directions[words[1]] = words[0]
        elif words[0] in ("wire", "assign"):
            if words[0] == "assign":
                raise NetlistError(f"{path}: 'assign' joins nets outside a cell, which is not read")
            if len(words) != 2 or not re.fullmatch(r"\w+", words[1]):
                raise NetlistError(f"{path}: '{' '.join(words)}' is not one plain wire")
        else:
            match = re.fullmatch(r"\s*(\w+)\s+(\w+)\s*\((.*)\)\s*", statement, re.S)
            if not match:
                raise NetlistError(f"{path}: statement '{' '.join(words)[:60]}' can't be parsed")
            pins = {}
            for part in match[3].split(","):
                pin = re.fullmatch(r"\s*\.(\w+)\s*\(\s*(\w*)\s*\)\s*", part)
                if not pin:
                    raise NetlistError(f"{path}: instance {match[2]}: connection '{part.strip()}' "
                                       "is not .PIN(net)")
                if not pin[2]:
                    raise NetlistError(f"{path}: instance {match[2]}: pin {pin[1]} is open")
                if pin[1] in pins:
                    raise NetlistError(f"{path}: instance {match[2]}: pin {pin[1]} is named twice")
                pins[pin[1]] = pin[2]
            instances.append((match[1], match[2], pins))
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"{path}: ports {' '.join(missing)} have no direction")
    if not instances:
        raise NetlistError(f"{path}: module {name} has no instance")
    return name, ports, directions, instances


def spice(verilog, cells):
    """SPICE text of the netlist in verilog, with the kit's port orders in cells."""
    name, ports, _, instances = read_verilog(verilog)
    library = kit_ports(cells)
    lines = [f"* {name}: written by alder.refnet from {Path(verilog).name}, the flow's netlist",
             f".subckt {name} {' '.join(ports + list(SUPPLIES))}"]
    for cell, instance, pins in instances:
        if cell not in library:
            raise NetlistError(f"{verilog}: instance {instance}: cell {cell} is not in {cells}")
        order = library[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"{verilog}: instance {instance}: {cell} has no pin {' '.join(unknown)}")
        nets = []
        for pin in order:
            if pin in SUPPLIES:
                if pins.get(pin, pin) != pin:
                    raise NetlistError(f"{verilog}: instance {instance}: supply pin {pin} is on "
                                       f"{pins[pin]}, not on the block's {pin}")
                nets.append(pin)
            elif pin in pins:
                nets.append(pins[pin])
            else:
                raise NetlistError(f"{verilog}: instance {instance}: pin {pin} of {cell} is not connected")
        lines.append(f"x{instance} {' '.join(nets)} {cell}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("out")
    parser.add_argument("--cells", help="the kit's SPICE library (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)
    cells = args.cells
    if cells is None:
        if not os.environ.get("PDK_ROOT"):
            print("error: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
            return 1
        cells = str(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)
    try:
        text = spice(args.verilog, cells)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
