from types import SimpleNamespace

import pytest

from alder.char import measure
from alder.char.cells import CELLS, FALL, RISE

STEP = 2e-9


def bench(name="alder_dff_1"):
    return SimpleNamespace(cell=CELLS[name], step=STEP, corner=measure.Corner("tt", "tt", 1.2, 25, 0.0),
                           simulate=lambda *args: None)


def boundary(monkeypatch, offset, delay=100e-12):
    """constraint_run of a cell that passes at every offset from offset on."""
    def run(bench, search, at, *args):
        return (delay, True) if at >= offset else (None, False)
    monkeypatch.setattr(measure, "constraint_run", run)


# CONSTRAINT SEARCH
@pytest.mark.parametrize("offset", [0.2e-9, -0.1e-9, 0.45e-9])
def test_constraint_found_within_resolution_and_margin(monkeypatch, offset):
    boundary(monkeypatch, offset)
    found = measure.search_constraint(bench(), measure.constraints("D")[0], 80e-12, 80e-12, 1e-15)
    boundary_found = found - measure.MARGIN * abs(found) / (1 + measure.MARGIN * (1 if found > 0 else -1))
    assert offset <= boundary_found < offset + measure.RESOLUTION


def test_constraint_at_the_floor_is_written_as_the_floor(monkeypatch):
    boundary(monkeypatch, -1e-9)
    assert measure.search_constraint(bench(), measure.constraints("D")[3], 80e-12, 80e-12, 1e-15) == measure.FLOOR


def test_constraint_guess_outside_the_boundary_widens(monkeypatch):
    boundary(monkeypatch, 0.6e-9)
    found = measure.search_constraint(bench(), measure.constraints("D")[0], 80e-12, 80e-12, 1e-15, guess=0.1e-9)
    assert 0.6e-9 <= found / (1 + measure.MARGIN) < 0.6e-9 + measure.RESOLUTION


def test_constraint_push_out_just_past_fails(monkeypatch):
    def run(bench, search, at, *args):
        return (100e-12 if at >= 1e-9 else 109e-12 if at >= 0.3e-9 else 111e-12), True
    monkeypatch.setattr(measure, "constraint_run", run)
    found = measure.search_constraint(bench(), measure.constraints("D")[1], 80e-12, 80e-12, 1e-15)
    assert 0.3e-9 <= found / (1 + measure.MARGIN) < 0.3e-9 + measure.RESOLUTION


def test_constraint_failing_at_its_reference_raises(monkeypatch):
    boundary(monkeypatch, 10e-9)
    with pytest.raises(measure.CharError, match="reference"):
        measure.search_constraint(bench(), measure.constraints("D")[0], 80e-12, 80e-12, 1e-15)


# PULSE WIDTH SEARCH
@pytest.mark.parametrize("widths", [{1: 150e-12, 3: 90e-12}, {1: 90e-12, 3: 150e-12}])
def test_pulse_takes_the_widest_position_in_either_order(monkeypatch, widths):
    monkeypatch.setattr(measure, "sampled", lambda *args: [])
    monkeypatch.setattr(measure, "pulse_passes",
                        lambda bench, position, width, *args: width >= widths.get(position[0], 0.0))
    least = measure.search_pulse(bench("alder_div2_1"), 20e-12, 1e-15)
    assert 150e-12 <= least[RISE] / (1 + measure.MARGIN) < 150e-12 + measure.RESOLUTION
    # a pulse that passes at the narrowest full swing searched is written as that width
    assert least[FALL] == pytest.approx(1.01 * 20e-12 / 0.6)
