import sys
from pathlib import Path

WELLS = {"sg13_lv_nmos": "VPW", "sg13_lv_pmos": "VNW"}


class NetlistError(Exception):
    pass


def devices(path):
    """(name, body, model) of each MOS instance in a flat SPICE netlist, continuation lines joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: can't be read ({error})") from None
    lines, numbers = [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
            numbers.append(number)
    found = []
    for number, line in zip(numbers, lines):
        words = line.split()
        if not words[0][0] in "Xx" or not any(word in WELLS for word in words):
            continue
        model = next(word for word in words if word in WELLS)
        nodes = words[1:words.index(model)]
        if len(nodes) != 4 or any("=" in node for node in nodes):
            raise NetlistError(f"{path}:{number}: {words[0]} has {len(nodes)} nodes before {model}, not d g s b")
        found.append((words[0], nodes[3], model))
    return found


def wrong_bodies(path, wells=WELLS):
    """Devices whose body is not the well net of their model, as (name, body, wanted)."""
    found = devices(path)
    if not found:
        raise NetlistError(f"{path}: holds no {' or '.join(sorted(wells))}")
    return [(name, body, wells[model]) for name, body, model in found if body.upper() != wells[model]]


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m alder.bodies NETLIST ...", file=sys.stderr)
        return 2
    status = 0
    for path in argv[1:]:
        try:
            wrong = wrong_bodies(path)
        except NetlistError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        for name, body, wanted in wrong:
            print(f"{path}: {name} has its body on {body}, not {wanted}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
