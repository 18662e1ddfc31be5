import klayout.db as db
import pytest

from alder import welltie
from alder.tech import ACTIV, CONT, NBULAY, NWELL, PSD

RING = 0.62
ROW = (1.0, 2.0)        # y span of every diffusion, um above the well's lower edge


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.top = self.layout.create_cell("block")

    def add(self, layer, shape):
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def well(self, x0, y0, x1, y1):
        """An isolated p-well over the box given, closed by an NWell ring over nBuLay."""
        inner = db.DBox(x0, y0, x1, y1)
        outer = inner.enlarged(RING, RING)
        self.add(NBULAY, outer)
        scale = db.CplxTrans(self.layout.dbu).inverted()
        self.add(NWELL, db.Region(scale * outer) - db.Region(scale * inner))

    def tie(self, x, y, contact=True):
        self.add(ACTIV, db.DBox(x, y + ROW[0], x + 0.3, y + ROW[1]))
        self.add(PSD, db.DBox(x - 0.03, y + ROW[0] - 0.03, x + 0.33, y + ROW[1] + 0.03))
        if contact:
            self.add(CONT, db.DBox(x + 0.07, y + ROW[0] + 0.07, x + 0.23, y + ROW[0] + 0.23))

    def nplus(self, x0, x1, y):
        self.add(ACTIV, db.DBox(x0, y + ROW[0], x1, y + ROW[1]))

    def write(self, folder):
        path = folder / "block.gds"
        self.layout.write(str(path))
        return str(path)


def row(width, reach, y=0.0, block=None):
    """A well with a tie at its left end and N+ Activ whose far end lies reach um from the tie."""
    block = block or Block()
    block.well(0.0, y, width, y + 2.74)
    block.tie(0.5, y)
    block.nplus(2.0, 0.8 + reach, y)
    return block


@pytest.mark.parametrize("reach, code", [(19.5, 0), (20.5, 1)])
def test_limit_through_the_command(tmp_path, capsys, reach, code):
    path = row(24.0, reach).write(tmp_path)
    assert welltie.main(["welltie", path]) == code
    out, err = capsys.readouterr()
    assert f"distance {reach:.2f} um" in out + err
    assert err.startswith("error:") if code else out.startswith("welltie:")


@pytest.mark.parametrize("reaches", [(6.0, 15.0), (15.0, 6.0)])
def test_larger_of_two_wells_is_reported(reaches):
    block = row(20.0, reaches[0])
    row(20.0, reaches[1], y=10.0, block=block)
    distance, details = welltie.longest(block.layout)
    assert distance == pytest.approx(15.0)
    bottom = 0.0 if reaches[0] > reaches[1] else 10.0
    assert details["well"][1] == bottom
    assert details["point"][0] == 15.8 and bottom < details["point"][1] < bottom + 2.74


def test_well_without_tie_fails():
    block = Block()
    block.well(0.0, 0.0, 10.0, 2.74)
    block.nplus(2.0, 4.0, 0.0)
    with pytest.raises(welltie.WellTieError, match="no VPW tie"):
        welltie.longest(block.layout)


def test_missing_nbulay_fails(tmp_path, capsys):
    block = Block()
    block.add(NWELL, db.DBox(0.0, 0.0, 10.0, 3.0))
    block.tie(0.5, 0.0)
    block.nplus(2.0, 4.0, 0.0)
    assert welltie.main(["welltie", block.write(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error:")


def test_nbulay_under_nwell_only_fails():
    block = Block()
    block.add(NBULAY, db.DBox(0.0, 0.0, 10.0, 3.0))
    block.add(NWELL, db.DBox(-1.0, -1.0, 11.0, 4.0))
    with pytest.raises(welltie.WellTieError, match="no isolated p-well"):
        welltie.longest(block.layout)


def test_missing_file_fails(tmp_path, capsys):
    assert welltie.main(["welltie", str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_pplus_without_contact_is_no_tie():
    block = row(20.0, 12.0)
    block.tie(13.5, 0.0, contact=False)
    assert welltie.longest(block.layout)[0] == pytest.approx(12.0)


def test_nplus_in_substrate_is_ignored():
    block = row(20.0, 8.0)
    block.nplus(40.0, 60.0, 0.0)
    assert welltie.longest(block.layout)[0] == pytest.approx(8.0)


def test_tie_of_another_well_does_not_count():
    block = row(20.0, 16.0)
    block.well(0.0, 4.0, 20.0, 6.74)
    block.tie(16.0, 4.0)
    block.nplus(3.0, 4.0, 4.0)
    assert welltie.longest(block.layout)[0] == pytest.approx(16.0)
