import tomllib
from pathlib import Path

from alder.char.measure import CharError, Corner

ROOT = Path(__file__).resolve().parents[2]


def configuration(path):
    """Corners, and the start and step_ns of each [[cell]], from a sign-off configuration and its includes."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: can't be read ({error})") from None
    corners, cells = {}, {}
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        more_corners, more_cells = configuration(ROOT / include)
        corners.update(more_corners)
        cells.update(more_cells)
    try:
        for entry in data.get("corner", []):
            if "process" in entry:
                params = entry.get("params", {})
                if "vpw" not in params:
                    raise CharError(f"{path}: corner {entry['name']} sets no vpw")
                corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                                float(entry["temp"]), float(params["vpw"]))
        for entry in data.get("cell", []):
            cells[entry["name"]] = {"start": entry.get("start", {}), "step_ns": entry.get("step_ns")}
    except (KeyError, TypeError, ValueError) as error:
        raise CharError(f"{path}: a [[corner]] or [[cell]] entry lacks or garbles {error}") from None
    return corners, cells
