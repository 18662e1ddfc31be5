import bisect
import shutil
import subprocess
from pathlib import Path

import pytest

from alder import holdraw
from alder.seqraw import RawError
from test_seqraw import write_raw

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "tests" / "cases" / "div2_sources.sp"
DECK = ROOT / "benches" / "div2_energy.sp"

VDD = 1.2
VPW = -0.6
PERIOD = 1e-9
PARK = 200e-9
AVERAGE = 50e-9
STEP = PERIOD / 100     # while clocking
PARK_STEP = 1e-9        # while parked
RAMP = 20e-12
DELAY = 100e-12         # from a rising edge of CLK to the crossing of Q
PARKED = holdraw.PULSES * PERIOD

# Per input cycle at 1 GHz and 1.2 V: VDD and VNW 55 uA, 66 fJ, and VPW 10 uA into -0.6 V, 6 fJ;
# the driver 30 uA less 10 uA of its twin, 24 fJ. The held current of each park in nA, in the order
# of the parks: CLK low with Q 0, high with Q 1, low with Q 1 and high with Q 0.
HELD = (0.5, 20000.0, 150000.0, 60000.0)
PAIRS = ((0, 0), (1, 1), (0, 1), (1, 0))
FIGURES = {"energy_fj": 72.0, "clock_fj": 24.0, "held_low_q0_na": 0.5, "held_low_q1_na": 150000.0,
           "held_high_q0_na": 60000.0, "held_high_q1_na": 20000.0, "held_na": 150000.0}


# WAVEFORMS

def times():
    clocking = [k * STEP for k in range(round((PARKED + 2 * PERIOD) / STEP) + 1)]
    parked = [PARKED + k * PARK_STEP for k in range(3, round(4 * PARK / PARK_STEP) + 1)]
    edges = [PARKED + k * PARK + share for k in (1, 2, 3) for share in (RAMP / 2, RAMP, DELAY, DELAY + RAMP)]
    return sorted(set(clocking + parked + edges))


def clock_edges():
    edges = []
    for k in range(holdraw.PULSES):
        edges += [(k + 0.5) * PERIOD, (k + 1) * PERIOD]
    return edges + [PARKED + k * PARK for k in (1, 2, 3)]


def rises():
    return [edge for k, edge in enumerate(clock_edges()) if k % 2 == 0]


def toggled(which=lambda k: True, extra=()):
    """Edges of Q: DELAY after the rising edges of CLK for which `which` of its index is true while
    clocking, after each in the parks, and at the times in extra."""
    clocking = [edge + DELAY for k, edge in enumerate(rises()[:holdraw.PULSES]) if which(k)]
    return sorted(clocking + [edge + DELAY for edge in rises()[holdraw.PULSES:]] + list(extra))


def level(t, edges):
    """0 to VDD, stepping over RAMP at each edge in turn, starting low."""
    k = bisect.bisect_right(edges, t)
    value = VDD * (k % 2)
    if k and t - edges[k - 1] < RAMP:
        share = (t - edges[k - 1]) / RAMP
        value = VDD * ((k - 1) % 2 + (share if k % 2 else -share))
    return value


def park_of(t):
    """The park that t lies in, each park's start belonging to the one before; None while clocking."""
    return min(int((t - PARKED) / PARK - 1e-9), 3) if t > PARKED + PERIOD / 2 else None


def columns(q_edges=None, held=HELD, length=4 * PARK, twin=10e-6):
    """The vectors of div2_energy.raw by name, the run cut at PARKED plus length."""
    q_edges = toggled() if q_edges is None else q_edges
    clock = clock_edges()
    found = {name: [] for name in ("time",) + holdraw.VECTORS}
    for t in times():
        if t > PARKED + length + 1e-15:
            break
        park = park_of(t)
        delivered = 55e-6 if park is None else held[park] * 1e-9
        # a spike as CLK moves at the start of each park
        if park is not None and RAMP <= t - PARKED - park * PARK < 2e-9:
            delivered += 1e-3
        row = {"time": t, "v(clk)": level(t, clock), "v(q)": level(t, q_edges), "v(vdd)": VDD,
               "v(vpw)": VPW, "v(period_ns)": PERIOD * 1e9, "v(park_ns)": PARK * 1e9,
               "v(average_ns)": AVERAGE * 1e9, "i(vdd)": -0.9 * delivered, "i(vnw)": -0.1 * delivered,
               "i(vpw)": 10e-6, "i(vdrv)": -30e-6, "i(vtwin)": -twin}
        for name, value in row.items():
            found[name].append(value)
    return found


# FOLDERS

def write_log(folder, figures=FIGURES, divides=1, pairs=PAIRS):
    """run.log as ngspice prints it from benches/div2_energy.sp."""
    lines = ["Note: ngspice output", f"divides by 2: {divides}"]
    lines += [f"{name} = {figures[name]:g}" for name in holdraw.ENERGIES if name in figures]
    lines += [f"park {k}: CLK {clk}, Q {'unsettled' if q is None else q}" for k, (clk, q) in enumerate(pairs, 1)]
    lines += [f"{name} = {figures[name]:g}" for name in holdraw.HELD + ("held_na",) if name in figures]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_folder(folder, figures=FIGURES, divides=1, pairs=PAIRS, **waves):
    found = columns(**waves)
    write_raw(folder / holdraw.RAW, list(found.values()), names=list(found))
    write_log(folder, figures, divides, pairs)


def main(folder, capsys):
    """Exit code and printed lines of holdraw on folder; an error is printed when it fails."""
    code = holdraw.main(["holdraw", str(folder)])
    streams = capsys.readouterr()
    assert ("error:" in streams.err) == bool(code)
    return code, streams


# JUDGEMENT

def judge(q_edges):
    found = columns(q_edges)
    return holdraw.divides_by_2(found["time"], found["v(clk)"], found["v(q)"], VDD, PERIOD)


def test_toggle_on_each_rise_divides_by_2():
    assert judge(toggled()) == (True, "")


@pytest.mark.parametrize("q_edges, words", [
    (toggled(lambda k: k % 3 != 2), "0 times"),
    (toggled(lambda k: False), "0 times"),
    (toggled(extra=(20.7e-9, 20.8e-9)), "3 times"),
])
def test_other_outputs_do_not_divide_by_2(q_edges, words):
    good, why = judge(q_edges)
    assert not good
    assert words in why


# AGREEMENT

def test_agreeing_log_passes(tmp_path, capsys, monkeypatch):
    write_folder(tmp_path)
    assert holdraw.check(tmp_path) == pytest.approx(FIGURES, rel=1e-9)
    capsys.readouterr()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert holdraw.main(["holdraw"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "raw_divides_by_2 = 1"
    assert "raw park 3: CLK 0, Q 1, 150000 nA" in printed
    assert printed[-7:] == ["raw_energy_fj = 72", "raw_clock_fj = 24", "raw_held_low_q0_na = 0.5",
                            "raw_held_low_q1_na = 150000", "raw_held_high_q0_na = 60000",
                            "raw_held_high_q1_na = 20000", "raw_held_na = 150000"]


def limit(name):
    small = holdraw.SMALL_NA if name.endswith("_na") else 0.05
    return max(small, holdraw.AGREE * abs(FIGURES[name]))


@pytest.mark.parametrize("name", holdraw.COMPARED)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("share, code", [(0.9, 0), (1.1, 1)])
def test_logged_figure_near_the_agreement_limit(tmp_path, capsys, name, side, share, code):
    write_folder(tmp_path, FIGURES | {name: FIGURES[name] + side * share * limit(name)})
    found, streams = main(tmp_path, capsys)
    assert found == code
    assert (f"run.log gives {name} =" in streams.err) == bool(code)


def test_run_that_ends_a_rounding_error_early_passes(tmp_path, capsys):
    write_folder(tmp_path)
    found = columns()
    found["time"][-1] -= 1e-15
    write_raw(tmp_path / holdraw.RAW, list(found.values()), names=list(found))
    assert main(tmp_path, capsys)[0] == 0


@pytest.mark.parametrize("logged, code", [(0.04, 0), (-0.04, 0), (0.06, 1), (-0.06, 1)])
def test_clock_energy_near_zero_agrees_within_a_small_gap(tmp_path, capsys, logged, code):
    write_folder(tmp_path, FIGURES | {"clock_fj": logged}, twin=30e-6)
    assert main(tmp_path, capsys)[0] == code


def test_vpw_taken_without_its_sign_fails(tmp_path, capsys):
    write_folder(tmp_path, FIGURES | {"energy_fj": 60.0})
    assert main(tmp_path, capsys)[0] == 1


# HELD CURRENTS

ORDERS = {
    "largest in the first park": ((900.0, 20.0, 300.0, 0.3), "held_low_q0_na"),
    "largest in the last park": ((0.3, 20.0, 300.0, 900.0), "held_high_q0_na"),
}


@pytest.mark.parametrize("order", ORDERS)
def test_held_na_is_the_largest_in_either_order(tmp_path, capsys, order):
    held, largest = ORDERS[order]
    figures = {holdraw.held_name(clk, q): current for (clk, q), current in zip(PAIRS, held)}
    figures["held_na"] = 900.0
    assert holdraw.held([(clk, q, current) for (clk, q), current in zip(PAIRS, held)]) == figures
    assert figures[largest] == 900.0
    figures |= {"energy_fj": 72.0, "clock_fj": 24.0}

    write_folder(tmp_path, figures, held=held)
    assert main(tmp_path, capsys)[0] == 0

    write_folder(tmp_path, figures | {"held_na": 300.0}, held=held)
    code, streams = main(tmp_path, capsys)
    assert code == 1
    assert "held_na = 300" in streams.err


def test_park_whose_q_differs_from_the_log_fails(tmp_path, capsys):
    write_folder(tmp_path, pairs=((0, 1),) + PAIRS[1:])
    code, streams = main(tmp_path, capsys)
    assert code == 1
    assert "run.log gives park 1 CLK 0, Q 1; the raw file CLK 0, Q 0" in streams.err


def test_held_figures_under_each_others_names_fail(tmp_path, capsys):
    swapped = FIGURES | {"held_low_q0_na": FIGURES["held_low_q1_na"], "held_low_q1_na": FIGURES["held_low_q0_na"]}
    write_folder(tmp_path, swapped)
    code, streams = main(tmp_path, capsys)
    assert code == 1
    assert "held_low_q0_na" in streams.err


def test_q_that_crosses_inside_a_park_leaves_its_figure_out(tmp_path, capsys):
    # Q dips for 10 ns near the end of the second park, so that park has no value of Q.
    q_edges = toggled(extra=(PARKED + 2 * PARK - 20e-9, PARKED + 2 * PARK - 10e-9))
    figures = {name: value for name, value in FIGURES.items() if name not in ("held_high_q1_na", "held_na")}
    write_folder(tmp_path, figures, pairs=((0, 0), (1, None), (0, 1), (1, 0)), q_edges=q_edges)
    code, streams = main(tmp_path, capsys)
    assert code == 1
    assert "no single (CLK, Q) pair" in streams.err


# DIVISION

@pytest.mark.parametrize("which", [lambda k: k % 3 != 2, lambda k: False], ids=["by 3", "no toggle"])
@pytest.mark.parametrize("divides, figures, words", [
    (1, FIGURES, "says divides by 2: 1, the raw file 0"),
    (0, FIGURES, "yet run.log gives energy_fj"),
    (0, {name: value for name, value in FIGURES.items() if name not in holdraw.ENERGIES}, "is not measured"),
])
def test_output_that_does_not_divide_by_2_fails(tmp_path, capsys, which, divides, figures, words):
    write_folder(tmp_path, figures, divides=divides, q_edges=toggled(which))
    with pytest.raises(RawError, match=words):
        holdraw.check(tmp_path)
    code, streams = main(tmp_path, capsys)
    assert code == 1
    assert "raw_energy_fj" not in streams.out


def test_log_that_says_not_divided_when_it_is_fails(tmp_path, capsys):
    write_folder(tmp_path, divides=0)
    assert main(tmp_path, capsys)[0] == 1


# MISSING AND BROKEN

@pytest.mark.parametrize("name", holdraw.COMPARED)
def test_missing_figure_fails(tmp_path, capsys, name):
    write_folder(tmp_path, {key: value for key, value in FIGURES.items() if key != name})
    with pytest.raises(RawError, match=f"no line '{name} = number'"):
        holdraw.check(tmp_path)
    assert main(tmp_path, capsys)[0] == 1


def breaks(kind, folder):
    write_folder(folder)
    raw, log = folder / holdraw.RAW, folder / "run.log"
    if kind == "missing raw file":
        raw.unlink()
    elif kind == "not a raw file":
        raw.write_text("divides by 2: 1\n")
    elif kind == "truncated raw file":
        raw.write_bytes(raw.read_bytes()[:-800])
    elif kind == "raw file without Q":
        found = columns()
        del found["v(q)"]
        write_raw(raw, list(found.values()), names=list(found))
    elif kind == "run cut short":
        found = columns(length=3 * PARK)
        write_raw(raw, list(found.values()), names=list(found))
    elif kind == "missing run.log":
        log.unlink()
    elif kind == "run.log without the division":
        log.write_text("".join(f"{name} = {value}\n" for name, value in FIGURES.items()))
    elif kind == "run.log with three parks":
        log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("park 4")))


BROKEN = {
    "missing raw file": "div2_energy.raw: can't be read",
    "not a raw file": "not an ngspice raw file",
    "truncated raw file": "div2_energy.raw: truncated",
    "raw file without Q": "no vector v\\(q\\)",
    "run cut short": "the run ends at",
    "missing run.log": "run.log: can't be read",
    "run.log without the division": "0 lines 'divides by 2",
    "run.log with three parks": "park lines",
}


@pytest.mark.parametrize("kind", BROKEN)
def test_broken_folder_fails(tmp_path, capsys, kind):
    breaks(kind, tmp_path)
    with pytest.raises(RawError, match=BROKEN[kind]):
        holdraw.check(tmp_path)
    assert main(tmp_path, capsys)[0] == 1


# NGSPICE

def stand_in(folder, extra=""):
    """Runs the stand-in circuit with the deck's analysis and measurements in folder."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = DECK.read_text()
    start, stop = deck.index(".csparam fin"), deck.index(".endc") + len(".endc")
    (folder / "run.sp").write_text(SOURCES.read_text() + deck[start:stop] + f"\n{extra}.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    (folder / "run.log").write_text(done.stdout)
    return done.stdout


def test_deck_measures_the_stand_in(tmp_path, capsys):
    log = stand_in(tmp_path)
    # 1.995 uA from idd and 5 uA from rnw in the first park, and so on
    expected = {"energy_fj": 72.0, "clock_fj": 24.0, "held_low_q0_na": 6995.0, "held_high_q1_na": 20000.0,
                "held_low_q1_na": 150000.0, "held_high_q0_na": 60000.0, "held_na": 150000.0}
    figures, divides, parks = holdraw.read_log(tmp_path / "run.log")
    assert divides
    assert parks == list(PAIRS)
    assert figures == pytest.approx(expected, rel=2e-3)
    assert "error" not in log
    assert main(tmp_path, capsys)[0] == 0


def test_deck_leaves_out_the_energy_of_a_divider_by_3(tmp_path, capsys):
    log = stand_in(tmp_path, ".param qcycles=3\n")
    figures, divides, _ = holdraw.read_log(tmp_path / "run.log")
    assert not divides
    assert "energy_fj" not in figures and "clock_fj" not in figures
    assert "error: Q does not toggle once on each rising edge of CLK" in log
    code, streams = main(tmp_path, capsys)
    assert code == 1
    assert "so the energy is not measured" in streams.err
