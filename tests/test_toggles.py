import pytest

from alder import toggles
from test_seqraw import write_raw

VDD = 1.2
PERIOD = 60e-9
STEP = 0.1e-9
NAMES = ["time", "v(clk)", "v(q)", "v(vdd)"]


def waves(periods=12, skip=None, glitch=None, q_peak=VDD):
    """CLK with 30 ns at each level and a Q that toggles 1 ns after each rising edge."""
    times = [k * STEP for k in range(int(periods * PERIOD / STEP))]
    clk, q = [], []
    for t in times:
        phase = t / PERIOD
        clk.append(VDD if phase % 1 >= 0.5 else 0.0)
        edges = int(phase - 0.5 - 1e-9 / PERIOD) + 1 if phase >= 0.5 + 1e-9 / PERIOD else 0
        if skip is not None and edges > skip:
            edges -= 1
        level = q_peak if edges % 2 else 0.0
        if glitch is not None and glitch * PERIOD <= t < glitch * PERIOD + 2e-9:
            level = VDD - level
        q.append(level)
    return [times, clk, q, [VDD] * len(times)]


def counts(columns):
    times, clk, q, _ = columns
    return toggles.toggles(times, clk, q, VDD)


def test_one_toggle_per_period():
    assert counts(waves()) == [1] * 10


def test_missed_toggle_is_counted():
    assert counts(waves(skip=5)).count(0) == 1


def test_glitch_is_counted():
    assert max(counts(waves(glitch=4.2))) == 3


@pytest.mark.parametrize("peak, expected", [(VDD / 2 - 1e-3, [0] * 10), (VDD / 2 + 1e-3, [1] * 10)])
def test_q_just_under_and_over_half_vdd(peak, expected):
    assert counts(waves(q_peak=peak)) == expected


def test_run_one_edge_short_fails():
    with pytest.raises(toggles.RawError, match="cut short"):
        counts(waves(periods=11))


@pytest.mark.parametrize("binary", [True, False])
def test_main_prints_both_figures(tmp_path, monkeypatch, capsys, binary):
    write_raw(tmp_path / "div2_hold.raw", waves(), binary=binary, names=NAMES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert toggles.main(["toggles"]) == 0
    assert capsys.readouterr().out.splitlines() == ["q_toggles_ok = 1", "q_toggles = 10"]


def test_main_reports_a_missed_toggle(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "div2_hold.raw", waves(skip=3), names=NAMES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert toggles.main(["toggles"]) == 0
    assert capsys.readouterr().out.splitlines() == ["q_toggles_ok = 0", "q_toggles = 9"]


@pytest.mark.parametrize("case", ["missing", "truncated", "missing vector"])
def test_main_fails_on_a_broken_raw_file(tmp_path, monkeypatch, capsys, case):
    path = tmp_path / "div2_hold.raw"
    if case == "truncated":
        write_raw(path, waves(), names=NAMES)
        path.write_bytes(path.read_bytes()[:-100])
    elif case == "missing vector":
        write_raw(path, waves(), names=["time", "v(clk)", "v(qx)", "v(vdd)"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert toggles.main(["toggles"]) == 1
    assert "error:" in capsys.readouterr().err
