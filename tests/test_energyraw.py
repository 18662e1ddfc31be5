import bisect
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alder import energyraw
from alder.seqraw import RawError
from test_seqraw import write_raw

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "tests" / "cases" / "energy_sources.sp"
DIVIDE3 = ROOT / "benches" / "divide3.inc"

VDD = 1.2
VPW = -0.6
POINTS = 100        # points per input period, as the benches' .tran step
LENGTH = 40         # input periods of a run
START = 0.5         # first rising output edge, in input periods
EDGE = 0.04         # rise and fall time of the output, in input periods


# WAVEFORMS

def output(ratio=3, stop=LENGTH, late=None):
    """Edges (input periods, rising) of an output that divides by ratio from START; it rises no more
    from stop on, and late = (n, delay) moves rise n by delay input periods."""
    edges = []
    n = 0
    while START + n * ratio < stop:
        shift = late[1] if late and late[0] == n else 0.0
        edges += [(START + n * ratio + shift, True), (START + (n + 0.5) * ratio, False)]
        n += 1
    return sorted(edges)


def level(t, times, rising):
    """Output level at t: a linear edge across each edge time, flat between them."""
    k = bisect.bisect_right(times, t) - 1
    near = min(abs(t - edge) for edge in times[max(k, 0):k + 2])
    inside = near if k >= 0 and rising[k] else -near
    return VDD * min(max(0.5 + inside / EDGE, 0.0), 1.0)


def constant(amps):
    return lambda point: amps


def pulse(amps, at=50):
    """A triangle that reaches amps at point `at` of each input period and is zero one point either
    side, so each period it carries amps times one hundredth of a period."""
    return lambda point: amps if point % POINTS == at else 0.0


# Per input cycle at 1 GHz and 1.2 V: vdd 60 fJ, vnw 6 fJ, vpw 6 fJ at -0.6 V, driver 36 fJ less
# 12 fJ of its twin, loads 24 fJ and 12 fJ, and 12 fJ into the clock pin.
CURRENTS = {
    "i(vdd)": constant(-50e-6),
    "i(vnw)": constant(-5e-6),
    "i(vpw)": constant(10e-6),
    "i(vdrv)": pulse(-3e-3),
    "i(vtwin)": pulse(-1e-3),
    "i(vclk)": lambda point: pulse(1e-3)(point) + pulse(-1e-3, 80)(point),
    "i(vload)": pulse(-2e-3),
    "i(vload2)": constant(-10e-6),
}
FIGURES = {"energy_fj": 72.0, "clock_fj": 24.0, "div2_first_fj": 24.0, "div2_second_fj": 12.0}
CLOCK_PIN_FJ = 12.0


def run(frequency, edges=None, currents=None, vpw=VPW, length=LENGTH):
    """Vectors of one run at frequency (GHz) by name: those of the search, and with currents also
    v(vpw) and the currents of the energy run."""
    period = 1 / frequency
    points = range(length * POINTS + 1)
    times, rising = zip(*(output() if edges is None else edges))
    columns = {"time": [point * period * 1e-9 / POINTS for point in points],
               "v(out)": [level(point / POINTS, times, rising) for point in points],
               "v(period_ns)": [period for _ in points],
               "v(vdd)": [VDD for _ in points]}
    if currents is not None:
        columns["v(vpw)"] = [vpw for _ in points]
        columns.update({name: [current(point) for point in points] for name, current in currents.items()})
    return columns


def judge(edges, frequency=1.0, length=LENGTH):
    columns = run(frequency, edges, length=length)
    return energyraw.divides_by_3(columns["time"], columns["v(out)"], VDD, 1e-9 / frequency)


# FOLDERS

def write_run(folder, k, columns):
    write_raw(folder / f"div3_run{k}.raw", list(columns.values()), names=list(columns))


def write_log(folder, runs, figures=None):
    """run.log as ngspice prints it; runs are (number, GHz, divides by 3)."""
    lines = ["Note: Simulation executed from .control section"]
    lines += [f"run {k}: {frequency:g} GHz, divides by 3: {int(good)}" for k, frequency, good in runs]
    lines += [f"{name} = {value:g}" for name, value in (figures or {}).items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def energy_folder(folder, figures=FIGURES, good=1, edges=None, currents=CURRENTS, vpw=VPW):
    write_run(folder, 0, run(1.0, edges, currents, vpw))
    write_log(folder, [(0, 1.0, good)], figures)


def search_folder(folder, passes, frequencies, fmax, judged=None):
    """Runs 1 to N at frequencies, dividing by 3 where they pass and by 2 where not, and run.log
    giving passes; judged replaces the passes in the raw files alone."""
    judged = passes if judged is None else judged
    for k, (frequency, good) in enumerate(zip(frequencies, judged), 1):
        write_run(folder, k, run(frequency, output(3 if good else 2)))
    write_log(folder, [(k, frequency, good) for k, (frequency, good) in enumerate(zip(frequencies, passes), 1)],
              None if fmax is None else {"fmax_ghz": fmax})


def main(folder, capsys):
    """Exit code and printed figures of energyraw on folder; an error is printed when it fails."""
    code = energyraw.main(["energyraw", str(folder)])
    streams = capsys.readouterr()
    assert ("error:" in streams.err) == bool(code)
    return code, streams.out


# JUDGEMENT

def test_ideal_divider_by_3_passes():
    assert judge(output()) == (True, "")


@pytest.mark.parametrize("ratio", [2.99, 3.01])
def test_output_period_a_hundredth_off_fails(ratio):
    good, why = judge(output(ratio))
    assert not good
    assert f"an output period of {ratio:.4f} input periods" in why


@pytest.mark.parametrize("ratio, length, words", [
    (2, LENGTH, "an output period of 2.0000"),
    (4, LENGTH, "8 rising crossings"),
    (4, 60, "an output period of 4.0000"),
])
def test_other_divisions_fail(ratio, length, words):
    good, why = judge(output(ratio, stop=length), length=length)
    assert not good
    assert words in why


@pytest.mark.parametrize("stop, good, words", [
    (19.5, False, "5 rising crossings after 5 input periods, fewer than 11"),
    (36.0, False, "10 rising crossings"),
    (37.0, True, ""),
])
def test_output_that_stops_toggling(stop, good, words):
    found, why = judge(output(stop=stop))
    assert found == good
    assert words in why


@pytest.mark.parametrize("delay, good", [
    (energyraw.TOLERANCE - 0.001, True),
    (energyraw.TOLERANCE + 0.001, False),
    (-energyraw.TOLERANCE + 0.001, True),
    (-energyraw.TOLERANCE - 0.001, False),
])
def test_one_late_edge_near_the_tolerance(delay, good):
    assert judge(output(late=(4, delay)))[0] == good


# BISECTION

LO_HI = [energyraw.LO, energyraw.HI]
SEARCHES = {
    "last step fails": ((1, 1, 0, 1, 0, 0, 1, 0), [4.5, 6.5, 7.5, 7.0, 7.25, 7.125, 7.0625, 7.09375], 7.0625),
    "last step passes": ((0, 0, 1, 0, 1, 1, 0, 1), [4.5, 2.5, 1.5, 2.0, 1.75, 1.875, 1.9375, 1.90625], 1.90625),
    "three passes then five fails": ((1, 1, 1, 0, 0, 0, 0, 0), [4.5, 6.5, 7.5, 8.0, 7.75, 7.625, 7.5625, 7.53125], 7.5),
    "five fails then three passes": ((0, 0, 0, 0, 0, 1, 1, 1), [4.5, 2.5, 1.5, 1.0, 0.75, 0.625, 0.6875, 0.71875],
                                     0.71875),
    "every step passes": ((1,) * 8, [4.5, 6.5, 7.5, 8.0, 8.25, 8.375, 8.4375, 8.46875], 8.46875),
    "every step fails": ((0,) * 8, [4.5, 2.5, 1.5, 1.0, 0.75, 0.625, 0.5625, 0.53125], 0.5),
}


def search(name):
    """(passes, frequencies, fmax) of runs 1 to 10 of a search in SEARCHES."""
    steps, middles, fmax = SEARCHES[name]
    return [1, 0] + list(steps), LO_HI + middles, fmax


@pytest.mark.parametrize("name", SEARCHES)
def test_bisection_frequencies_and_fmax(name):
    passes, frequencies, fmax = search(name)
    assert energyraw.expected_frequencies([bool(good) for good in passes]) == (frequencies, fmax)


def test_last_step_failing_ends_at_the_last_pass():
    passes, frequencies, _ = search("last step fails")
    _, fmax = energyraw.expected_frequencies(passes)
    assert fmax == 7.0625 != frequencies[-1]


def test_last_step_passing_ends_there():
    passes, frequencies, _ = search("last step passes")
    assert energyraw.expected_frequencies(passes)[1] == frequencies[-1] == 1.90625


def test_same_steps_in_either_order_give_different_fmax():
    first = energyraw.expected_frequencies(search("three passes then five fails")[0])[1]
    second = energyraw.expected_frequencies(search("five fails then three passes")[0])[1]
    assert (first, second) == (7.5, 0.71875)


@pytest.mark.parametrize("passes, frequencies", [([False], [0.5]), ([True, True], [0.5, 8.5])])
def test_wrong_end_gives_no_fmax(passes, frequencies):
    assert energyraw.expected_frequencies(passes) == (frequencies, None)


# SEARCH FOLDER

@pytest.mark.parametrize("name", ["last step fails", "five fails then three passes"])
def test_search_folder_agrees(tmp_path, capsys, name):
    passes, frequencies, fmax = search(name)
    search_folder(tmp_path, passes, frequencies, fmax)
    assert energyraw.check(tmp_path) == fmax
    capsys.readouterr()
    assert main(tmp_path, capsys) == (0, f"raw_fmax_ghz = {fmax:g}\n")


@pytest.mark.parametrize("logged", [7.09375, 7.0, None])
def test_logged_fmax_differs(tmp_path, capsys, logged):
    passes, frequencies, _ = search("last step fails")
    search_folder(tmp_path, passes, frequencies, logged)
    with pytest.raises(RawError, match="fmax_ghz"):
        energyraw.check(tmp_path)
    assert main(tmp_path, capsys)[0] == 1


@pytest.mark.parametrize("share, code", [(0.5, 0), (2.0, 1)])
def test_logged_fmax_near_the_printed_precision(tmp_path, capsys, share, code):
    passes, frequencies, fmax = search("last step fails")
    search_folder(tmp_path, passes, frequencies, fmax * (1 + share * energyraw.PRINTED))
    assert main(tmp_path, capsys)[0] == code


# Simulated periods differ from the bisection's own frequencies by the six digits that alterparam
# takes, so each run may lie a little off its step.
def test_runs_a_little_off_their_steps_pass(tmp_path, capsys):
    passes, frequencies, fmax = search("last step fails")
    search_folder(tmp_path, passes, [f * (1 + 2e-6) for f in frequencies], fmax)
    assert main(tmp_path, capsys)[0] == 0


def test_run_away_from_the_bisection_fails(tmp_path, capsys):
    passes, frequencies, fmax = search("last step fails")
    frequencies[5] = 7.2
    search_folder(tmp_path, passes, frequencies, fmax)
    with pytest.raises(RawError, match="the bisection asks for"):
        energyraw.check(tmp_path)
    assert main(tmp_path, capsys)[0] == 1


@pytest.mark.parametrize("number", [3, 5])
def test_logged_judgement_differs_from_the_raw_file(tmp_path, capsys, number):
    passes, frequencies, fmax = search("last step fails")
    logged = passes[number - 1]
    judged = list(passes)
    judged[number - 1] = 1 - logged
    search_folder(tmp_path, passes, frequencies, fmax, judged=judged)
    with pytest.raises(RawError, match=f"run {number} at .* says divides by 3 {logged}, the raw file {1 - logged}"):
        energyraw.check(tmp_path)
    assert main(tmp_path, capsys)[0] == 1


@pytest.mark.parametrize("numbers", [[1, 2, 3, 5, 6, 7, 8, 9, 10], [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10], [2, 3]])
def test_gap_in_the_run_numbers_fails(tmp_path, capsys, numbers):
    passes, frequencies, fmax = search("last step fails")
    search_folder(tmp_path, passes, frequencies, fmax)
    write_run(tmp_path, 0, run(1.0, currents=CURRENTS))
    runs = {0: (1.0, 1)} | {k: (frequency, good) for k, (frequency, good) in enumerate(zip(frequencies, passes), 1)}
    write_log(tmp_path, [(k, *runs[k]) for k in numbers], {"fmax_ghz": fmax})
    with pytest.raises(RawError, match="neither run 0 alone nor runs 1 to N"):
        energyraw.check(tmp_path)
    assert main(tmp_path, capsys)[0] == 1


def test_search_cut_short_fails(tmp_path, capsys):
    passes, frequencies, fmax = search("last step fails")
    search_folder(tmp_path, passes[:7], frequencies[:7], 7.0)
    with pytest.raises(RawError, match="the bisection asks for"):
        energyraw.check(tmp_path)
    assert main(tmp_path, capsys)[0] == 1


@pytest.mark.parametrize("passes, fmax", [([0], None), ([0], 0.5), ([1, 1], None), ([1, 1], 8.5)])
def test_wrong_end_of_the_search_fails(tmp_path, capsys, passes, fmax):
    search_folder(tmp_path, passes, LO_HI, fmax)
    with pytest.raises(RawError, match="an end of the search is wrong|does not bracket fmax"):
        energyraw.check(tmp_path)
    assert main(tmp_path, capsys)[0] == 1


# ENERGY FOLDER

def test_energy_folder_agrees(tmp_path, capsys, monkeypatch):
    energy_folder(tmp_path)
    assert energyraw.check(tmp_path) == pytest.approx(FIGURES | {"clock_pin_fj": CLOCK_PIN_FJ}, rel=1e-9)
    capsys.readouterr()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert energyraw.main(["energyraw"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "raw_energy_fj = 72.0000", "raw_clock_fj = 24.0000", "raw_div2_first_fj = 24.0000",
        "raw_div2_second_fj = 12.0000", "clock_pin_fj = 12.0000"]


@pytest.mark.parametrize("name", energyraw.COMPARED)
@pytest.mark.parametrize("factor, code", [(1.02, 1), (0.98, 1), (1.005, 0), (0.995, 0)])
def test_logged_energy_near_the_agreement(tmp_path, capsys, name, factor, code):
    energy_folder(tmp_path, FIGURES | {name: FIGURES[name] * factor})
    assert main(tmp_path, capsys)[0] == code


@pytest.mark.parametrize("logged, code", [(0.04, 0), (-0.04, 0), (0.06, 1)])
def test_energy_near_zero_agrees_within_a_small_gap(tmp_path, capsys, logged, code):
    currents = CURRENTS | {"i(vload2)": constant(0.0)}
    energy_folder(tmp_path, FIGURES | {"div2_second_fj": logged}, currents=currents)
    assert main(tmp_path, capsys)[0] == code


@pytest.mark.parametrize("current, name, value", [
    ("i(vdd)", "energy_fj", -48.0),
    ("i(vnw)", "energy_fj", 60.0),
    ("i(vpw)", "energy_fj", 60.0),
    ("i(vdrv)", "clock_fj", -48.0),
    ("i(vtwin)", "clock_fj", 48.0),
    ("i(vload)", "div2_first_fj", -24.0),
    ("i(vload2)", "div2_second_fj", -12.0),
])
def test_supply_taking_energy_counts_against(tmp_path, capsys, current, name, value):
    flipped = CURRENTS | {current: lambda point, source=CURRENTS[current]: -source(point)}
    waves = run(1.0, currents=flipped)
    assert energyraw.energies(waves, 1e-9, VDD, VPW)[name] == pytest.approx(value, rel=1e-9)

    energy_folder(tmp_path, currents=flipped)
    assert main(tmp_path, capsys)[0] == 1


@pytest.mark.parametrize("vpw, energy", [(-0.6, 72.0), (0.0, 66.0), (0.3, 63.0)])
def test_vpw_counts_with_its_sign(tmp_path, capsys, vpw, energy):
    energy_folder(tmp_path, FIGURES | {"energy_fj": energy}, vpw=vpw)
    assert energyraw.check(tmp_path)["energy_fj"] == pytest.approx(energy, rel=1e-9)
    assert main(tmp_path, capsys)[0] == 0


def test_vpw_taken_without_its_sign_fails(tmp_path, capsys):
    energy_folder(tmp_path, FIGURES | {"energy_fj": 60.0}, vpw=-0.6)
    assert main(tmp_path, capsys)[0] == 1


def test_clock_pin_counts_the_half_period_around_each_rise():
    found = energyraw.energies(run(1.0, currents=CURRENTS), 1e-9, VDD, VPW)
    assert found["clock_pin_fj"] == pytest.approx(CLOCK_PIN_FJ, rel=1e-9)


@pytest.mark.parametrize("good, figures, words", [
    (0, FIGURES, "yet run.log gives energy_fj"),
    (0, None, "its energy is not measured"),
    (1, FIGURES, "says divides by 3 1, the raw file 0"),
])
def test_run_0_not_dividing_by_3_fails(tmp_path, capsys, good, figures, words):
    energy_folder(tmp_path, figures, good=good, edges=output(2))
    with pytest.raises(RawError, match=words):
        energyraw.check(tmp_path)
    code, printed = main(tmp_path, capsys)
    assert code == 1
    assert "raw_energy_fj" not in printed


@pytest.mark.parametrize("name", energyraw.COMPARED)
def test_missing_figure_fails(tmp_path, capsys, name):
    energy_folder(tmp_path, {key: value for key, value in FIGURES.items() if key != name})
    with pytest.raises(RawError, match=f"no line '{name} = number'"):
        energyraw.check(tmp_path)
    assert main(tmp_path, capsys)[0] == 1


def test_fmax_in_an_energy_log_fails(tmp_path, capsys):
    energy_folder(tmp_path, FIGURES | {"fmax_ghz": 2.1875})
    assert main(tmp_path, capsys)[0] == 1


def test_energy_in_a_search_log_fails(tmp_path, capsys):
    passes, frequencies, fmax = search("last step fails")
    search_folder(tmp_path, passes, frequencies, fmax)
    with (tmp_path / "run.log").open("a") as log:
        log.write("energy_fj = 72\n")
    assert main(tmp_path, capsys)[0] == 1


# BROKEN FOLDERS

def breaks(kind, folder):
    """An energy folder at folder broken in the given way."""
    energy_folder(folder)
    raw, log = folder / "div3_run0.raw", folder / "run.log"
    if kind == "missing raw file":
        raw.unlink()
    elif kind == "not a raw file":
        raw.write_text("run 0: 1 GHz, divides by 3: 1\n")
    elif kind == "truncated raw file":
        raw.write_bytes(raw.read_bytes()[:-800])
    elif kind == "missing run.log":
        log.unlink()
    elif kind == "run.log without run lines":
        log.write_text("".join(f"{name} = {value}\n" for name, value in FIGURES.items()))


BROKEN = {
    "missing raw file": "div3_run0.raw: can't be read",
    "not a raw file": "not an ngspice raw file",
    "truncated raw file": "div3_run0.raw: truncated",
    "missing run.log": "run.log: can't be read",
    "run.log without run lines": "run.log: no line 'run N",
}


@pytest.mark.parametrize("kind", BROKEN)
def test_broken_folder_fails(tmp_path, capsys, kind):
    breaks(kind, tmp_path)
    assert main(tmp_path, capsys)[0] == 1
    breaks(kind, tmp_path)
    with pytest.raises(RawError, match=BROKEN[kind]):
        energyraw.check(tmp_path)


# NGSPICE

def test_raw_file_written_by_ngspice(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    write = re.search(r"^\s*(write div3_run\{\$&k\}\.raw .*)$", DIVIDE3.read_text(), re.M)
    assert write, f"no write line in {DIVIDE3}"
    control = ["", ".control", "run", write[1].replace("{$&k}", "0"), ".endc", ".end", ""]
    (tmp_path / "energy.sp").write_text(SOURCES.read_text() + "\n".join(control))
    done = subprocess.run(["ngspice", "-b", "energy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr

    waves = energyraw.read_raw(tmp_path / "div3_run0.raw", energyraw.VECTORS + ("v(vpw)",) + energyraw.CURRENTS)
    assert energyraw.divides_by_3(waves["time"], waves["v(out)"], VDD, 1e-9) == (True, "")
    # vdd 120 fJ, vnw 12 fJ and vpw 6 fJ; driver 60 fJ less 30 fJ; loads 36 fJ and 24 fJ. Around
    # each rise the pin takes 100 uA from 420 to 750 ps and half that over its 20 ps edge: 40.8 fJ.
    expected = {"energy_fj": 138.0, "clock_fj": 30.0, "div2_first_fj": 36.0, "div2_second_fj": 24.0,
                "clock_pin_fj": 40.8}
    assert energyraw.energies(waves, 1e-9, VDD, VPW) == pytest.approx(expected, rel=1e-3)

    write_log(tmp_path, [(0, 1.0, 1)], {name: expected[name] for name in energyraw.COMPARED})
    assert main(tmp_path, capsys)[0] == 0
