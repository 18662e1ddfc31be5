import pytest

from alder import compile as compiler
from alder import template as tp
from alder.tech import RULES, snap


def distance(a, b):
    """b - a in um, free of float noise."""
    return round(b - a, 6)


# HEIGHT AND SITE
def test_height_is_16_technology_tracks():
    assert tp.tracks() == 16
    assert tp.tracks(tp.HEIGHT, 0.42) == 16
    assert tp.TRACK == 0.42


def test_height_is_14_flow_tracks():
    assert tp.tracks(tp.HEIGHT, 0.48) == 14
    assert tp.tracks(tp.HEIGHT, tp.FLOW_TRACK) == 14


@pytest.mark.parametrize("pitch, count", [(0.42, 16), (0.48, 14), (0.43, 15.627907), (0.24, 28)])
def test_tracks_counts_a_pitch(pitch, count):
    assert tp.tracks(tp.HEIGHT, pitch) == count


def test_site_width_is_metal2_pitch():
    assert tp.SITE_WIDTH == tp.M2_PITCH == tp.FLOW_TRACK == 0.48
    assert tp.tracks(tp.HEIGHT, tp.SITE_WIDTH) == 14


# ROWS AGAINST THE NWELL EDGE
def test_nwell_edge_is_half_height():
    assert tp.NWELL_Y == tp.PSD_Y == tp.HEIGHT / 2


def test_nmos_top_keeps_nmosi_c_below_nwell():
    assert distance(tp.NMOS_TOP, tp.NWELL_Y) == RULES["nmosi.c"]


def test_pmos_bottom_keeps_nw_c_above_nwell():
    assert distance(tp.NWELL_Y, tp.PMOS_BOTTOM) == RULES["NW.c"]


def test_pmos_top_keeps_nw_c_below_cell_top():
    assert distance(tp.PMOS_TOP, tp.HEIGHT) == RULES["NW.c"]


def test_nmos_bottom_keeps_nmosi_b_and_clears_the_ring():
    assert tp.NMOS_BOTTOM == RULES["nmosi.b"]
    assert distance(tp.RING_HEIGHT, tp.NMOS_BOTTOM) >= RULES["nmosi.c"]


def test_gate_contact_is_on_the_nwell_edge_between_the_rows():
    assert tp.GATE_CONTACT_Y == tp.NWELL_Y
    assert tp.tracks(tp.GATE_CONTACT_Y) == 8
    half = compiler.CONTACT / 2
    assert distance(tp.NMOS_TOP, tp.GATE_CONTACT_Y - half) >= RULES["Cnt.e"]
    assert distance(tp.GATE_CONTACT_Y + half, tp.PMOS_BOTTOM) >= RULES["Cnt.e"]
    pad = compiler.GATE_PAD / 2
    assert distance(tp.NMOS_TOP, tp.GATE_CONTACT_Y - pad) >= RULES["Gat.d"]
    assert distance(tp.GATE_CONTACT_Y + pad, tp.PMOS_BOTTOM) >= RULES["Gat.d"]


@pytest.mark.parametrize("name", ["NMOS_TOP", "NMOS_BOTTOM", "PMOS_TOP", "PMOS_BOTTOM", "NWELL_Y",
                                  "GATE_CONTACT_Y", "VPW_STRIP_Y", "VNW_STRIP_Y", "RING_HEIGHT"])
def test_on_grid(name):
    value = getattr(tp, name)
    assert snap(value) == round(value, 6)


# STRIPS AND RAILS
def test_bias_strips_on_tracks_in_their_halves():
    assert tp.tracks(tp.VPW_STRIP_Y) == 4
    assert tp.tracks(tp.VNW_STRIP_Y) == 12
    assert tp.NMOS_BOTTOM < tp.VPW_STRIP_Y < tp.NMOS_TOP
    assert tp.PMOS_BOTTOM < tp.VNW_STRIP_Y < tp.PMOS_TOP
    assert tp.STRIP_WIDTH >= RULES["M3.a"]


def test_rail_width():
    assert tp.RAIL_WIDTH == 0.44
    assert tp.RAIL_WIDTH >= RULES["M1.a"]
