import pytest

from alder import follow

VDD = 1.2
PERIOD = 1e-9
STEP = PERIOD / 100
BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 0, 1, 1, 1, 0, 1]


def waves(q_level=None, edges=17):
    """CLK, D and an ideal Q sampled every STEP; q_level maps an edge index to a level of Q."""
    q_level = q_level or {}
    times = [k * STEP for k in range(int((edges + 1) * PERIOD / STEP))]
    clock, data, output = [], [], []
    for t in times:
        phase = t / PERIOD
        clock.append(VDD if (phase % 1) >= 0.5 else 0.0)
        cycle = int(phase - 0.75) if phase >= 0.75 else -1
        data.append(VDD * BITS[min(max(cycle, 0), len(BITS) - 1)] if cycle >= 0 else 0.0)
        last = int(phase - 0.5) if phase >= 0.5 else None
        if last is None:
            output.append(0.0)
        else:
            bit = BITS[last - 1] if last >= 1 else 0
            output.append(q_level.get(last, VDD * bit))
    return (times, clock), (times, data), (times, output)


def write(path, columns):
    with open(path, "w") as out:
        for row in zip(*[value for pair in columns for value in pair]):
            out.write(" ".join(f"{v:.6e}" for v in row) + "\n")
    return path


def test_ideal_waves_follow():
    result = follow.figures(follow.judge(*waves(), VDD))
    assert result == {"q_follows_d": 1, "q_errors": 0, "q_margin": 1.0}


def test_sampled_bits_are_those_of_d_at_each_edge():
    bits = [bit for bit, _ in follow.judge(*waves(), VDD)]
    assert bits == [0] + BITS[:16]


@pytest.mark.parametrize("level, errors", [(0.899, 1), (0.901, 0)])
def test_one_held_just_inside_and_just_past_the_rail_limit(level, errors):
    one = next(k for k in range(2, 16) if BITS[k - 1] == 1)
    result = follow.figures(follow.judge(*waves({one: level * VDD}), VDD))
    assert result["q_errors"] == errors
    assert result["q_follows_d"] == 1 - errors
    assert result["q_margin"] == pytest.approx(level)


@pytest.mark.parametrize("level, errors", [(0.101, 1), (0.099, 0)])
def test_zero_held_just_inside_and_just_past_the_rail_limit(level, errors):
    zero = next(k for k in range(2, 16) if BITS[k - 1] == 0)
    result = follow.figures(follow.judge(*waves({zero: level * VDD}), VDD))
    assert result["q_errors"] == errors
    assert result["q_margin"] == pytest.approx(1 - level)


@pytest.mark.parametrize("first, second", [(0.95, 0.92), (0.92, 0.95)])
def test_margin_is_the_least_in_either_order(first, second):
    ones = [k for k in range(2, 16) if BITS[k - 1] == 1][:2]
    levels = {ones[0]: first * VDD, ones[1]: second * VDD}
    assert follow.figures(follow.judge(*waves(levels), VDD))["q_margin"] == pytest.approx(0.92)


def test_q_on_the_wrong_rail_is_an_error():
    one = next(k for k in range(2, 16) if BITS[k - 1] == 1)
    result = follow.figures(follow.judge(*waves({one: 0.0}), VDD))
    assert result["q_follows_d"] == 0
    assert result["q_margin"] == pytest.approx(0.0)


def test_too_few_edges_fail():
    with pytest.raises(follow.WaveError, match="fewer than 16"):
        follow.figures(follow.judge(*waves(edges=12), VDD))


def test_wrdata_file_is_read_back(tmp_path):
    columns = waves()
    path = write(tmp_path / "w.txt", columns)
    read = follow.read_wrdata(path, 3)
    assert len(read) == 3
    assert read[2][1][-1] == pytest.approx(columns[2][1][-1])


@pytest.mark.parametrize("text, words", [
    ("", "holds no samples"),
    ("0 0 0 0 0 0\n1e-12 0 1e-12 0 1e-12\n", ":2: 5 columns, not 6"),
    ("0 0 0 0 0 0\n1e-12 0 1e-12 nan? 1e-12 0\n", ":2: not a number"),
])
def test_garbled_wrdata_fails(tmp_path, text, words):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(follow.WaveError, match=words.replace("?", r"\?")):
        follow.read_wrdata(path, 3)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(follow.WaveError, match="can't be read"):
        follow.read_wrdata(tmp_path / "absent.txt", 3)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "dff_schematic.txt", waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert follow.main(["follow"]) == 0
    assert capsys.readouterr().out.splitlines() == ["q_follows_d = 1", "q_errors = 0", "q_margin = 1.0000"]


@pytest.mark.parametrize("vdd, make_file", [(None, True), ("1.2", False), ("one", True)])
def test_main_fails_without_vdd_or_file(tmp_path, monkeypatch, capsys, vdd, make_file):
    if make_file:
        write(tmp_path / "dff_schematic.txt", waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert follow.main(["follow"]) == 1
    assert "error:" in capsys.readouterr().err
