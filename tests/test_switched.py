import os
import re
import shutil
import subprocess

import pytest

from alder import switched
from alder.handcalc import HandError
from alder.holdraw import HELD
from conftest import CASES, ROOT
from test_holdraw import FIGURES, write_folder

CELL = CASES / "switched_cell.spice"
EXTRACTED = ROOT / switched.EXTRACTED
RATES = {"mid": 1.0, "Q": 0.5}

# div2_energy at tt, 1.2 V and 333 MHz, on the TSPC alder_div2_1 that build/extracted holds
# (signoff sim signoff/alder.toml div2_energy --corner tt, signoff 1.6c, 2026-12-21)
BENCH = {"energy_fj": 13.9917, "held_low_q0_na": 0.097382, "held_low_q1_na": 0.13537,
         "held_high_q0_na": 0.12362, "held_high_q1_na": 0.63759}
FIN = 3.333e8
VDD = 1.2


# THE KIT'S CHARGE PER AREA

def test_charge_per_area_from_ngspice(tmp_path):
    """The kit's models must be there; a check that cannot run fails."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice"
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {kit}/osdi/psp103.osdi\n")
    title, rest = (CASES / "mos_charge.sp").read_text().split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.lib {kit}/models/cornerMOSlv.lib mos_tt\n{rest}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in re.findall(r"^(\w+_[np]mos) = (\S+)$", done.stdout, re.M)}
    assert found == pytest.approx({
        "cox_nmos": switched.COX["nmos"], "cox_pmos": switched.COX["pmos"],
        "area_nmos": switched.JUNCTION_AREA["nmos"], "area_pmos": switched.JUNCTION_AREA["pmos"],
        "edge_nmos": switched.JUNCTION_EDGE["nmos"], "edge_pmos": switched.JUNCTION_EDGE["pmos"]}, rel=0.01)


# THE NETLIST

def test_capacitance_of_each_driven_net():
    cox, area, edge = switched.COX, switched.JUNCTION_AREA, switched.JUNCTION_EDGE
    terms = {net: (rate, parts) for net, rate, parts in switched.switched(CELL, RATES)}
    assert sorted(terms) == ["Q", "mid"]
    assert terms["mid"] == (1.0, pytest.approx({
        "wire": 1.5,
        "gate": 2 * 0.13 * cox["pmos"] + 1 * 0.13 * cox["nmos"],
        "junction": 0.25 * area["pmos"] + 2 * edge["pmos"] + 0.2 * area["nmos"] + 1.5 * edge["nmos"],
        "load": 0.0}, rel=1e-9))
    # the CLK pin of the next stage: its wiring and both gates
    assert terms["Q"] == (0.5, pytest.approx({
        "wire": 0.5, "gate": 0.0,
        "junction": 0.3 * area["pmos"] + 2 * edge["pmos"] + 0.2 * area["nmos"] + 1.6 * edge["nmos"],
        "load": 2.25 + 0.5 * cox["pmos"] + 0.25 * cox["nmos"]}, rel=1e-9))


def test_estimate_adds_the_held_current():
    terms = switched.switched(CELL, RATES)
    dynamic, static = switched.estimate(terms, VDD, 1e9, [100.0, 300.0, 500.0, 700.0])
    capacitance = sum(rate * sum(parts.values()) for _, rate, parts in terms)
    assert dynamic == pytest.approx(capacitance * VDD ** 2)
    # 400 nA on average over 1 ns at 1.2 V
    assert static == pytest.approx(0.48)


@pytest.mark.parametrize("rates, words", [
    ({"mid": 1.0}, "no rise rate for net Q"),
    (RATES | {"keep": 0.5}, "RISES names keep, which no device drives"),
])
def test_rise_rates_must_match_the_nets(rates, words):
    with pytest.raises(HandError, match=words):
        switched.switched(CELL, rates)


@pytest.mark.parametrize("old, new, words", [
    (".subckt two_inverters CLK Q VDD VSS VPW VNW", ".subckt two_inverters CLK Q VDD VSS VPW", "no port VNW"),
    ("Cw1 Q mid 0.5f", "Cw1 Q mid 0.5ff", "not a capacitance"),
    ("sg13_lv_nmos ad=0.2p", "sg13_hv_resistor ad=0.2p", "not an sg13_lv MOS device"),
])
def test_broken_netlist(tmp_path, old, new, words):
    text = CELL.read_text()
    assert old in text
    (tmp_path / "cell.spice").write_text(text.replace(old, new))
    with pytest.raises(HandError, match=words):
        switched.switched(tmp_path / "cell.spice", RATES)


def test_missing_netlist(tmp_path):
    with pytest.raises(HandError, match="can't be read"):
        switched.switched(tmp_path / "none.spice", RATES)


# THE CELL AGAINST THE BENCH

def estimate():
    dynamic, static = switched.estimate(switched.switched(EXTRACTED), VDD, FIN, [BENCH[name] for name in HELD])
    return dynamic, static


# A listed miss: the switched capacitance of the TSPC cell, 7.87 fF, lies a factor 1.24 under the
# bench's 9.72 fF, past the factor of 1.2. The estimate leaves out the gate overlap capacitance and
# the current that flows while both devices of a stage switch.
@pytest.mark.xfail(strict=True, reason="the TSPC cell's estimate lies a factor 1.24 from the bench, past 1.2")
def test_estimate_near_the_bench():
    dynamic, static = estimate()
    measured = BENCH["energy_fj"]
    assert switched.within(measured, dynamic + static)[1]
    for slip in (2 * (dynamic + static), (dynamic + static) / 2, dynamic + 2 * static, dynamic + static / 2,
                 2 * dynamic + static):
        assert not switched.within(measured, slip)[1]


def test_main_reads_a_bench_run(tmp_path, capsys):
    """Against a run of tests/test_holdraw.py at 1 GHz, once with the estimate as energy_fj."""
    dynamic, static = switched.estimate(switched.switched(EXTRACTED), VDD, 1e9,
                                        [FIGURES[name] for name in HELD])
    for energy, code in ((dynamic + static, 0), (2 * (dynamic + static), 1)):
        write_folder(tmp_path, FIGURES | {"energy_fj": energy})
        assert switched.main([str(tmp_path), "--extracted", str(EXTRACTED)]) == code
        assert f"ratio {energy / (dynamic + static):.2f}" in capsys.readouterr().out


def test_main_without_a_run(tmp_path, capsys):
    assert switched.main([str(tmp_path), "--extracted", str(EXTRACTED)]) == 1
    assert "run.log: can't be read" in capsys.readouterr().err
