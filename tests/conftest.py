import dataclasses
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from alder import compile as compiler  # noqa: E402
from alder import stick as sticks  # noqa: E402

CASES = ROOT / "tests" / "cases"
STICKS = {
    "alder_inv_test": CASES / "inv.stick",
    "alder_tap_1": ROOT / "cells" / "alder_tap_1.stick",
    "alder_endcap_1": ROOT / "cells" / "alder_endcap_1.stick",
    "alder_dff_1": ROOT / "cells" / "alder_dff_1.stick",
}


@dataclasses.dataclass
class Built:
    """One stick compiled to GDS, and the GDS read back."""
    stick: sticks.Stick
    source: Path
    gds: Path
    layout: db.Layout

    @property
    def top(self):
        return self.layout.cell(self.stick.name)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The inverter, the tap and the end cap compiled into a temporary directory, by cell name."""
    out = tmp_path_factory.mktemp("gds")
    cells = {}
    for name, source in STICKS.items():
        gds = out / f"{name}.gds"
        compiler.compile_file(source, gds)
        layout = db.Layout()
        layout.read(str(gds))
        cells[name] = Built(sticks.read(source), source, gds, layout)
    return cells


@pytest.fixture
def write_stick(tmp_path):
    """Writes a stick text to a file in tmp_path and returns its path."""
    def write(text, name="case.stick"):
        path = tmp_path / name
        path.write_text(text)
        return path
    return write


def region(layout, layer):
    """The merged Region of a (layer, datatype) in the top cell of a layout."""
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def labels(layout, layer):
    """(text, x, y) of each label on a (layer, datatype) of the top cell, in nm."""
    top = layout.top_cell()
    found = []
    for shape in top.shapes(layout.layer(*layer)).each():
        if shape.is_text():
            found.append((shape.text_string, shape.text_pos.x, shape.text_pos.y))
    return sorted(found)


def band(x0, y0, x1, y1):
    """A Region of one box given in um."""
    return db.Region(compiler.box(x0, y0, x1, y1))

