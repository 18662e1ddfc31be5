import shutil
import struct
import subprocess
from pathlib import Path

import pytest

from alder import seqraw

VDD = 1.2
PERIOD = 1e-9
STEP = 10e-12
RAMP = 20e-12
DELAY = 200e-12     # outputs step this long after each cycle starts
ROTATION = ["11", "01", "00"]
NAMES = ["time", "v(clk)", "v(q1b)", "v(q2b)", "v(xdut.q1b_inner)", "v(vdd)"]
DECK = Path(__file__).resolve().parent / "cases" / "seq3_pulses.sp"
GOOD_LOG = ("Note: ngspice output\nsequence_ok = 1.000000e+00\nq1b_high_min = 9.300000e-01\n"
            "q2b_delay_max_ns = 1.000000e-01\n")
RISE = 100e-12      # CLK starts to rise this long after each cycle starts
ON_TIME = DELAY - RISE
ON_TIME_LINE = "q2b_delay_max_ns = 0.1\n"


def ramp(t, at):
    return min(max((t - at) / RAMP, 0.0), 1.0)


def held(t, levels):
    k = min(max(int((t - DELAY) // PERIOD), 0), len(levels) - 1)
    before = levels[max(k - 1, 0)]
    return before + (levels[k] - before) * ramp(t, k * PERIOD + DELAY)


def waves(edges=32, wrong=None, q2b_peak=VDD, glitch=None, inner=None, dip=None, late=None):
    """Columns in the order of NAMES for an ideal divider run over `edges` clock cycles.

    wrong maps a cycle to the state put in its place, q2b_peak is the level of Q2B in cycles 3
    and 4, glitch is a cycle in which Q2B pulses high for 50 ps, inner maps a cycle to the level
    of the inner node, dip is the (time, level) of a 20 ps notch in the inner node and late maps
    a cycle to the time after its start at which Q2B steps in place of DELAY."""
    wrong, inner, late = wrong or {}, inner or {}, late or {}
    steps = [wrong.get(k, ROTATION[k % 3]) for k in range(edges)]
    q1b = [VDD * int(step[0]) for step in steps]
    q2b = [q2b_peak if k in (3, 4) else VDD * int(step[1]) for k, step in enumerate(steps)]
    node = [inner.get(k, level) for k, level in enumerate(q1b)]

    columns = [[] for _ in NAMES]
    for i in range(int(round(edges * PERIOD / STEP))):
        t = i * STEP
        phase = t - (t // PERIOD) * PERIOD
        second = held(t, q2b)
        k = int(t // PERIOD)
        if k in late:
            second = q2b[k - 1] + (q2b[k] - q2b[k - 1]) * ramp(t, k * PERIOD + late[k])
        if glitch is not None:
            second = min(VDD, second + VDD * (ramp(t, glitch * PERIOD + 800e-12) - ramp(t, glitch * PERIOD + 850e-12)))
        third = held(t, node)
        if dip is not None:
            third = min(third, dip[1] + VDD * abs(t - dip[0]) / 10e-12)
        row = [t, VDD * (ramp(phase, RISE) - ramp(phase, 600e-12)), held(t, q1b), second, third, VDD]
        for column, value in zip(columns, row):
            column.append(value)
    return columns


def write_raw(path, columns, binary=True, names=NAMES, flags="real"):
    """An ngspice raw file of the columns, laid out as ngspice writes it."""
    points = len(columns[0])
    head = ["Title: seq3 case", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
            f"Flags: {flags}", f"No. Variables: {len(columns)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    rows = list(zip(*columns))
    if binary:
        body = struct.pack(f"<{points * len(columns)}d", *[v for row in rows for v in row])
        path.write_bytes("\n".join(head + ["Binary:"]).encode() + b"\n" + body)
    else:
        lines = []
        for p, row in enumerate(rows):
            lines += [f" {p}\t{row[0]:.15e}"] + [f"\t{v:.15e}" for v in row[1:]] + [""]
        path.write_text("\n".join(head + ["Values:"] + lines) + "\n")
    return path


def ok(columns):
    times, clk, q1b, q2b, _, _ = columns
    return seqraw.sequence_ok(times, clk, q1b, q2b, VDD)


def high(columns):
    times, clk, q1b, q2b, inner, _ = columns
    return seqraw.q1b_high_min(times, clk, q1b, q2b, inner, VDD)


def delay(columns):
    times, clk, q1b, q2b, _, _ = columns
    return seqraw.q2b_delay_max(times, clk, q1b, q2b, VDD)


# READING

@pytest.mark.parametrize("binary", [True, False])
def test_ideal_divider_read_back_in_both_formats(tmp_path, binary):
    columns = waves(inner={3: 0.93 * VDD})
    read = seqraw.read_raw(write_raw(tmp_path / "seq3.raw", columns, binary), seqraw.WANTED)
    picked = [read[name] for name in ["time"] + list(seqraw.WANTED)]
    assert picked == (columns if binary else [pytest.approx(column, rel=1e-14) for column in columns])
    assert ok(picked) == 1
    assert high(picked) == pytest.approx(0.93)


def test_vectors_are_matched_without_wrapper_and_in_capitals(tmp_path):
    names = ["time", "CLK", "q1b", "V(Q2B)", "xdut.Q1B_inner", "vdd"]
    columns = waves()
    read = seqraw.read_raw(write_raw(tmp_path / "seq3.raw", columns, names=names), seqraw.WANTED)
    assert [read[name] for name in seqraw.WANTED] == columns[1:]


def breaks(kind, path):
    """A broken raw file of the given kind at path, and the words its error must hold."""
    if kind == "missing":
        return "can't be read"
    binary = kind != "truncated ascii" and kind != "cut inside the last number"
    names = NAMES[:3] + ["v(q2x)"] + NAMES[4:] if kind == "missing vector" else NAMES
    write_raw(path, waves(), binary, names, "complex" if kind == "complex" else "real")
    data = path.read_bytes()
    if kind == "garbled header":
        path.write_bytes(data.replace(b"No. Points: 3200", b"No. Points: many"))
        return "header can't be parsed"
    if kind == "truncated binary":
        path.write_bytes(data[:-8])
        return "truncated"
    if kind == "truncated ascii":
        path.write_bytes(data[:len(data) // 2])
        return "truncated"
    if kind == "cut inside the last number":
        path.write_bytes(data[:-3])
        return "truncated"
    return {"complex": "only real data", "missing vector": "no vector v[(]q2b[)]"}[kind]


KINDS = ["missing", "garbled header", "truncated binary", "truncated ascii", "cut inside the last number",
         "complex", "missing vector"]


@pytest.mark.parametrize("kind", KINDS)
def test_broken_raw_file_fails(tmp_path, kind):
    path = tmp_path / "seq3.raw"
    words = breaks(kind, path)
    with pytest.raises(seqraw.RawError, match=f"seq3.raw.*{words}"):
        seqraw.read_raw(path, seqraw.WANTED)


@pytest.mark.parametrize("kind", KINDS)
def test_main_fails_on_broken_raw_file(tmp_path, monkeypatch, capsys, kind):
    breaks(kind, tmp_path / "seq3.raw")
    (tmp_path / "run.log").write_text(GOOD_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seqraw.main(["seqraw"]) == 1
    assert "error:" in capsys.readouterr().err


# CROSSINGS AND SEQUENCE

@pytest.mark.parametrize("peak, found", [(0.599, []), (0.6, [(1.0, 1), (1.0, -1)]), (0.601, [(1.0, 1), (1.0, -1)])])
def test_pulse_near_the_level(peak, found):
    crossed = seqraw.crossings([0.0, 1.0, 2.0], [0.0, peak, 0.0], 0.6)
    assert [way for _, way in crossed] == [way for _, way in found]
    assert [t for t, _ in crossed] == pytest.approx([t for t, _ in found], abs=0.01)


def test_crossing_is_interpolated():
    assert seqraw.crossings([0.0, 2.0], [1.2, 0.0], 0.3) == [(pytest.approx(1.5), -1)]


@pytest.mark.parametrize("cycle, expected", [(None, 1), (0, 1), (30, 0), (31, 1)])
def test_missed_step_counts_only_in_cycles_1_to_30(cycle, expected):
    wrong = {} if cycle is None else {cycle: ROTATION[(cycle - 1) % 3]}
    assert ok(waves(wrong=wrong)) == expected


def test_run_cut_one_edge_short_fails():
    with pytest.raises(seqraw.RawError, match="31 rising edges of CLK, fewer than 32"):
        ok(waves(edges=31))


def test_states_are_counted_from_edges():
    found = seqraw.states(*waves()[:4], VDD)
    assert [cycle.state for cycle in found[:4]] == ["01", "00", "11", "01"]
    assert found[0].start == pytest.approx(1.11e-9) and found[0].sample == pytest.approx(1.61e-9)


@pytest.mark.parametrize("peak, expected", [(VDD / 2 - 0.001, 0), (VDD / 2 + 0.001, 1)])
def test_q2b_pulse_near_half_vdd(peak, expected):
    assert ok(waves(q2b_peak=peak)) == expected


def test_glitch_between_samples_fails():
    assert ok(waves(glitch=5)) == 0


# Q1B HIGH MINIMUM

@pytest.mark.parametrize("first, second", [(0.85, 0.82), (0.82, 0.85)])
def test_least_inner_level_in_either_order(first, second):
    assert high(waves(inner={3: first * VDD, 6: second * VDD})) == pytest.approx(0.82)


@pytest.mark.parametrize("offset, expected", [(-30e-12, 1.0), (30e-12, 0.5)])
def test_dip_counts_only_after_the_first_quarter(offset, expected):
    window = 3 * PERIOD + 110e-12 + PERIOD / 4
    assert high(waves(dip=(window + offset, 0.5 * VDD))) == pytest.approx(expected)


def test_no_state_11_is_an_error():
    columns = waves(wrong={k: "00" for k in range(32)})
    assert ok(columns) == 0
    with pytest.raises(seqraw.RawError, match="holds state 11"):
        high(columns)


# Q2B DELAY

@pytest.mark.parametrize("late, expected", [(None, ON_TIME), ({6: 800e-12}, 800e-12 - RISE)])
def test_q2b_edge_on_time_and_late_in_the_low_phase(late, expected):
    assert delay(waves(late=late)) == pytest.approx(expected)


@pytest.mark.parametrize("late", [{6: 800e-12, 27: 600e-12}, {6: 600e-12, 27: 800e-12}])
def test_greatest_delay_in_either_order(late):
    assert delay(waves(late=late)) == pytest.approx(800e-12 - RISE)


# The glitch falls from 850 ps into its cycle, and the judged cycles end at the edge of cycle 31.
@pytest.mark.parametrize("glitch, expected", [(29, 850e-12 - RISE), (32, ON_TIME)])
def test_only_cycles_1_to_30_are_timed(glitch, expected):
    assert delay(waves(edges=33, glitch=glitch)) == pytest.approx(expected)


def test_q2b_never_crossing_is_an_error():
    with pytest.raises(seqraw.RawError, match="Q2B crosses VDD/2 nowhere in cycles 1..30"):
        delay(waves(wrong={k: "00" for k in range(32)}, q2b_peak=0))


# MAIN

def run_main(tmp_path, monkeypatch, log, columns=None):
    write_raw(tmp_path / "seq3.raw", columns or waves(inner={3: 0.93 * VDD}))
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return seqraw.main(["seqraw"])


def test_main_agrees_with_the_log(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, GOOD_LOG) == 0
    assert capsys.readouterr().out.splitlines() == ["raw_sequence_ok = 1", "raw_q1b_high_min = 0.9300",
                                                    "raw_q2b_delay_max_ns = 0.1000"]


@pytest.mark.parametrize("log, code", [
    ("sequence_ok = 0\nq1b_high_min = 0.93\n" + ON_TIME_LINE, 1),
    ("sequence_ok = 1\nq1b_high_min = 0.941\n" + ON_TIME_LINE, 1),
    ("sequence_ok = 1\nq1b_high_min = 0.939\n" + ON_TIME_LINE, 0),
    ("sequence_ok = 1\nq1b_high_min = 0.921\n" + ON_TIME_LINE, 0),
    ("sequence_ok = 1\nq1b_high_min = 0.919\n" + ON_TIME_LINE, 1),
    ("sequence_ok = 0\nq1b_high_min = 0.5\nsequence_ok = 1 q1b_high_min = 0.93\nraw_sequence_ok = 0\n"
     + ON_TIME_LINE, 0),
    ("q1b_high_min = 0.93\n" + ON_TIME_LINE, 1),
    ("sequence_ok = 1\n" + ON_TIME_LINE, 1),
    (None, 1),
])
def test_main_compares_with_the_log(tmp_path, monkeypatch, capsys, log, code):
    assert run_main(tmp_path, monkeypatch, log) == code
    assert ("error:" in capsys.readouterr().err) == bool(code)


@pytest.mark.parametrize("logged, code", [(0, 0), (1, 1)])
def test_main_on_a_broken_sequence_compares_only_the_sequence(tmp_path, monkeypatch, capsys, logged, code):
    log = f"sequence_ok = {logged}\nq1b_high_min = 0.2\nq2b_delay_max_ns = 0.75\n"
    assert run_main(tmp_path, monkeypatch, log, waves(glitch=5)) == code
    assert capsys.readouterr().out.splitlines()[0] == "raw_sequence_ok = 0"


def test_main_accepts_a_broken_sequence_without_held_level(tmp_path, monkeypatch, capsys):
    log = "sequence_ok = 0\nno cycle of 1 to 30 holds state 11\nq2b_delay_max_ns = 0.75\n"
    assert run_main(tmp_path, monkeypatch, log, waves(glitch=5)) == 0
    assert run_main(tmp_path, monkeypatch, log) == 1


# At a period of 1 ns the two delays may differ by 4 ps.
@pytest.mark.parametrize("logged, code", [(0.1039, 0), (0.1041, 1), (0.0961, 0), (0.0959, 1)])
def test_main_compares_the_delay_within_period_over_250(tmp_path, monkeypatch, capsys, logged, code):
    log = f"sequence_ok = 1\nq1b_high_min = 0.93\nq2b_delay_max_ns = {logged}\n"
    assert run_main(tmp_path, monkeypatch, log) == code
    assert ("more than 0.0040 apart" in capsys.readouterr().err) == bool(code)


@pytest.mark.parametrize("line", ["", "q2b_delay_max_ns = 0.1x\n", "q2b_delay_max_ns = nan\n",
                                  "q2b_delay_max_ns =\n"])
def test_main_fails_without_a_delay_in_the_log(tmp_path, monkeypatch, capsys, line):
    assert run_main(tmp_path, monkeypatch, "sequence_ok = 1\nq1b_high_min = 0.93\n" + line) == 1
    assert "no line 'q2b_delay_max_ns = number'" in capsys.readouterr().err


def test_main_fails_when_q2b_never_crosses(tmp_path, monkeypatch, capsys):
    log = "sequence_ok = 0\nno cycle of 1 to 30 holds state 11\nQ2B crosses VDD/2 nowhere in cycles 1 to 30\n"
    assert run_main(tmp_path, monkeypatch, log, waves(wrong={k: "00" for k in range(32)}, q2b_peak=0)) == 1
    captured = capsys.readouterr()
    assert "nowhere" in captured.err and "raw_q2b_delay_max_ns" not in captured.out


# NGSPICE

def test_ngspice_raw_files_in_both_formats(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    (tmp_path / "run.log").write_text(run.stdout)

    for name in ("seq3.raw", "seq3_ascii.raw"):
        read = seqraw.read_raw(tmp_path / name, seqraw.WANTED)
        times = read["time"]
        levels = [read[vector] for vector in seqraw.WANTED[:3]]
        assert seqraw.sequence_ok(times, *levels, VDD) == 1
        assert seqraw.q1b_high_min(times, *levels, read["v(xdut.q1b_inner)"], VDD) == pytest.approx(0.95)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert seqraw.main(["seqraw", str(tmp_path / name)]) == 0
    assert (tmp_path / "seq3.raw").read_bytes().count(b"Binary:") == 1
    assert b"Values:" in (tmp_path / "seq3_ascii.raw").read_bytes()
