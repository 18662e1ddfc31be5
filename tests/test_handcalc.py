import os
from pathlib import Path

import pytest

from alder import handcalc, liberty
from conftest import CASES, ROOT

KIT = CASES / "handcalc_kit.lib"
ALDER = CASES / "handcalc_alder.lib"
BLOCK = CASES / "handcalc_block.spice"
VDD = 1.2

# ref3_energy of the bench run of 2026-12-21, tt, 1 GHz, in fJ
BENCH_ENERGY = 108.0


def block(kit=KIT, alder=ALDER, extracted=BLOCK):
    nets = list(handcalc.PINS) + ["CLK"]
    alder_library = handcalc.read_library(alder)
    return handcalc.Block(handcalc.read_library(kit), alder_library,
                          handcalc.wire_capacitance(extracted, nets)), alder_library


def estimates():
    small, alder = block()
    found = {name: value for name, (_, value) in handcalc.clock_estimates(small, alder).items()}
    found["ref3_energy"] = sum(handcalc.energy_terms(small).values())
    return found


def run(capsys, measured=None, values=None, kit=KIT, alder=ALDER, extracted=BLOCK):
    argv = ["--kit-lib", str(kit), "--lib", str(alder), "--extracted", str(extracted)]
    if values is not None:
        argv += ["--values", str(values)]
    if measured:
        argv += ["--measured"] + [f"{name}={value}" for name, value in measured.items()]
    status = handcalc.main(argv)
    out, err = capsys.readouterr()
    return status, out, err


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{name},{where},{value},fJ,layout"
                                                for name, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(tmp_path, source, old, new):
    text = Path(source).read_text()
    assert text.count(old) == 1
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new))
    return path


# ESTIMATES OF THE SMALL CASE
def test_energy_by_hand():
    clock_pin = 2 * 0.012 + (0.040 + 0.022 + 0.013) * 2
    q_events = 2 * (0.030 + 0.031)
    d_pins = 2 * (0.0015 + 0.0011)
    gates = 0.008 + 0.0056 + 0.0015 + 0.0016
    pins = 0.0014 + 0.0025 + 0.0029 + 0.0026 + 0.0014 + 0.007
    charge = (pins + 6 * 0.001) * VDD ** 2
    leakage = (2 * 500 + 100 + 60) * 1e-9 * 3
    wanted = (clock_pin + q_events + d_pins + gates + charge + leakage) * 1e3 / 3
    assert estimates()["ref3_energy"] == pytest.approx(wanted, rel=1e-9)


def test_clock_by_hand():
    found = estimates()
    assert found["ref3_clock"] == pytest.approx((2 * 0.003 + 0.002) * VDD ** 2 * 1e3, rel=1e-9)
    assert found["div3_clock"] == pytest.approx(0.024 * VDD ** 2 * 1e3, rel=1e-9)


def test_wire_leaves_out_inner_nets():
    wires = handcalc.wire_capacitance(BLOCK, ["q0", "q0_n", "q1", "CLK"])
    assert wires == pytest.approx({"q0": 0.001, "q0_n": 0.001, "q1": 0.001, "CLK": 0.002})


# TABLES
TABLE = """library (t) { cell (c) {
  a () { index_1 ("0.1, 0.2"); index_2 ("1, 3"); values ("10, 30", "20, 60"); }
  b () { index_1 ("0.1, 0.2"); values ("5, 7"); }
  c () { index_1 ("0.2, 0.1"); values ("5, 7"); }
} }"""


@pytest.mark.parametrize("slew, load, wanted", [
    (0.15, 2, 30.0),
    (0.1, 1, 10.0),
    (0.05, 0.5, 10.0),
    (0.3, 5, 60.0),
    (0.05, 5, 30.0),
    (0.3, 0.5, 20.0),
    (0.2, 2, 40.0),
])
def test_bilinear_and_edges(slew, load, wanted):
    group = liberty.parse(TABLE).groups[0].find("a")[0]
    assert handcalc.lookup(group, slew, load) == pytest.approx(wanted)


@pytest.mark.parametrize("slew, wanted", [(0.0, 5.0), (0.15, 6.0), (0.5, 7.0)])
def test_one_dimensional_edges(slew, wanted):
    group = liberty.parse(TABLE).groups[0].find("b")[0]
    assert handcalc.lookup(group, slew) == pytest.approx(wanted)


def test_descending_index():
    group = liberty.parse(TABLE).groups[0].find("c")[0]
    with pytest.raises(handcalc.HandError, match="does not ascend"):
        handcalc.lookup(group, 0.15)


def test_conditions():
    state = {"D": 1, "RESET_B": 1, "Q": 0, "Q_N": 1}
    assert handcalc.holds("(D * RESET_B * !Q * Q_N)", state, "here")
    assert not handcalc.holds("(D * RESET_B * Q * !Q_N)", state, "here")
    assert handcalc.holds("D&!Q", state, "here")
    with pytest.raises(handcalc.HandError, match="can't read the condition"):
        handcalc.holds("D | Q", state, "here")


# LIMITS
@pytest.mark.parametrize("name", handcalc.FIGURES)
@pytest.mark.parametrize("factor, good", [
    (handcalc.LIMIT * 1.001, False),
    (handcalc.LIMIT * 0.999, True),
    (1 / handcalc.LIMIT / 1.001, False),
    (1 / handcalc.LIMIT * 1.001, True),
])
def test_limit(capsys, name, factor, good):
    measured = estimates()
    measured[name] *= factor
    status, out, _ = run(capsys, measured)
    assert status == (0 if good else 1)
    line = next(line for line in out.splitlines() if line.strip().startswith(name + " "))
    assert line.endswith("pass" if good else "FAIL")
    assert f"ratio {factor:6.3f}" in line


@pytest.mark.parametrize("bad", handcalc.FIGURES)
def test_one_failure_fails_the_run(capsys, bad):
    measured = estimates()
    measured[bad] *= 2
    status, out, _ = run(capsys, measured)
    assert status == 1
    assert out.count("pass") == len(handcalc.FIGURES) - 1
    assert out.count("FAIL") == 1


# MEASURED FIGURES
def test_values_csv(tmp_path, capsys):
    found = estimates()
    rows = [(name, handcalc.WHERE, value) for name, value in found.items()]
    status, out, _ = run(capsys, values=write_values(tmp_path / "values.csv", rows))
    assert status == 0
    assert out.count("pass") == 3


@pytest.mark.parametrize("order", [1, -1])
def test_values_csv_takes_the_row_at_tt(tmp_path, capsys, order):
    found = estimates()
    rows = [(name, handcalc.WHERE, value) for name, value in found.items()]
    rows.append(("ref3_energy", "ss fin=1000000000.0", 3 * found["ref3_energy"]))
    status, out, _ = run(capsys, values=write_values(tmp_path / "values.csv", rows[::order]))
    assert status == 0
    assert out.count("pass") == 3


def test_measured_takes_the_place_of_a_row(tmp_path, capsys):
    found = estimates()
    rows = [(name, handcalc.WHERE, 5 * value) for name, value in found.items()]
    status, out, _ = run(capsys, {"ref3_clock": found["ref3_clock"]},
                         write_values(tmp_path / "values.csv", rows))
    assert status == 1
    assert out.count("pass") == 1


def test_missing_values_csv(tmp_path, capsys):
    status, out, err = run(capsys, values=tmp_path / "values.csv")
    assert status == 1
    assert "can't be read" in err
    assert "pass" not in out


def test_values_csv_without_the_row(tmp_path, capsys):
    found = estimates()
    rows = [(name, handcalc.WHERE, value) for name, value in found.items() if name != "div3_clock"]
    rows.append(("div3_clock", "tt fin=250000000.0", found["div3_clock"]))
    status, out, err = run(capsys, values=write_values(tmp_path / "values.csv", rows))
    assert status == 1
    assert "no figure div3_clock" in err
    assert "pass" not in out


def test_measured_without_a_figure(capsys):
    found = estimates()
    del found["ref3_energy"]
    status, out, err = run(capsys, found)
    assert status == 1
    assert "no figure ref3_energy" in err
    assert "pass" not in out


@pytest.mark.parametrize("text", ["1O8.0", "", "nan"])
def test_garbled_number(tmp_path, capsys, text):
    rows = [(name, handcalc.WHERE, value) for name, value in estimates().items()]
    rows[0] = (rows[0][0], handcalc.WHERE, text)
    status, out, err = run(capsys, values=write_values(tmp_path / "values.csv", rows))
    assert status == 1
    assert "number" in err
    assert "pass" not in out


def test_second_row(tmp_path, capsys):
    rows = [(name, handcalc.WHERE, value) for name, value in estimates().items()]
    rows.append(rows[0])
    status, out, err = run(capsys, values=write_values(tmp_path / "values.csv", rows))
    assert status == 1
    assert "a second row" in err
    assert "pass" not in out


def test_garbled_measured(capsys):
    status, out, err = run(capsys, {"ref3_energy": "108 fJ", "ref3_clock": 1.0, "div3_clock": 1.0})
    assert status == 1
    assert "not a number" in err
    assert "pass" not in out


# BROKEN INPUTS
@pytest.mark.parametrize("source, old, new, message", [
    (KIT, "cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)", "no cell sg13g2_inv_1"),
    (ALDER, "cell (alder_div3w_1)", "cell (alder_div3w_2)", "no cell alder_div3w_1"),
    (ALDER, "cell (alder_div2_1)", "cell (alder_div2_2)", "no cell alder_div2_1"),
    (KIT, "pin (Q_N)", "pin (QN)", "0 pins Q_N"),
    (KIT, "fall_power (scalar) { values (\"0.0011\"); }", "", "0 fall_power tables"),
    (KIT, "when : \"(!D * RESET_B * !Q * Q_N)\";", "when : \"(!D * RESET_B * !Q * Q_N * S)\";",
     "can't read the condition"),
    (KIT, "  }\n}\n", "  }\n", "end of file inside library"),
    (KIT, "rise_power (scalar) { values (\"0\"); }\n        fall_power (scalar) { values (\"0.022\"); }",
     "rise_power (scalar) { values (\"0.001\"); }\n        fall_power (scalar) { values (\"0.022\"); }",
     "count it twice"),
    (KIT, 'capacitive_load_unit (1, pf);', 'capacitive_load_unit (1, ff);', "capacitive_load_unit"),
])
def test_broken_library(tmp_path, capsys, source, old, new, message):
    path = edited(tmp_path, source, old, new)
    paths = {"kit": path} if source == KIT else {"alder": path}
    status, out, err = run(capsys, estimates(), **paths)
    assert status == 1
    assert message in err
    assert "pass" not in out


def test_missing_library(tmp_path, capsys):
    status, out, err = run(capsys, estimates(), kit=tmp_path / "none.lib")
    assert status == 1
    assert "can't be read" in err
    assert "pass" not in out


@pytest.mark.parametrize("old, new, message", [
    ("Cw6 q1_n VSS 1.0e-15\n", "", "no capacitor on net q1_n"),
    ("Cw7 d0 VSS 1f", "Cw7 d0 VSS 1ff", "not a capacitance"),
    ("Cw7 d0 VSS 1f", "Cw7 d0 1f", "not a capacitor"),
    (".subckt refdiv", "* refdiv", "no .subckt line"),
])
def test_broken_extraction(tmp_path, capsys, old, new, message):
    status, out, err = run(capsys, estimates(), extracted=edited(tmp_path, BLOCK, old, new))
    assert status == 1
    assert message in err
    assert "pass" not in out


def test_missing_extraction(tmp_path, capsys):
    status, out, err = run(capsys, estimates(), extracted=tmp_path / "refdiv.spice")
    assert status == 1
    assert "can't be read" in err


# THE KIT
def test_kit_estimate_near_the_bench():
    """The kit's Liberty must be there; a check that cannot run fails."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = Path(os.environ["PDK_ROOT"]) / handcalc.KIT_LIB
    assert kit.is_file(), f"{kit} is missing"
    real, alder = block(kit, ROOT / "lib" / "alder_tt.lib", ROOT / "build" / "extracted" / "refdiv.spice")
    terms = handcalc.energy_terms(real)
    total = sum(terms.values())
    assert handcalc.within(BENCH_ENERGY, total)[1]
    assert not handcalc.within(BENCH_ENERGY, 2 * total)[1]
    assert not handcalc.within(BENCH_ENERGY, total / 2)[1]

    # one of the two clock edges of each cycle lost
    falls = sum(value for label, value in terms.items() if "CLK fall" in label)
    assert not handcalc.within(BENCH_ENERGY, total - falls)[1]
