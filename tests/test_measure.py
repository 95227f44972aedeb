import math

import pytest

from wanfive import measure, ngspice, trim


def ramp_table(path, rows):
    path.write_text("time v(bl)\n" + "".join(f"{time:.6e} {value:.6e}\n" for time, value in rows))
    return path


# KNOWN ANSWERS

def test_crossing_of_a_known_ramp():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    values = [0.0, 0.0, 1.2, 1.2]
    assert measure.crossing(time, values, 0.6, "rise") == pytest.approx(1.5e-9, rel=1e-9)
    assert measure.crossing(time, [1.2 - value for value in values], 0.3, "fall") == pytest.approx(1.75e-9, rel=1e-9)


def test_rising_edge_is_not_taken_for_a_falling_one():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert measure.crossing(time, values, 0.5, "fall") == pytest.approx(2.5e-9)
    assert measure.crossing(time, values, 0.5, "rise") == pytest.approx(0.5e-9)


def test_window_minimum_of_a_dip():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    values = [1.2, 0.9, 1.0, 1.2]
    assert measure.window_min(time, values, 0.5e-9, 2.5e-9) == pytest.approx(0.9)
    assert measure.window_min(time, values, 1.5e-9, 2.5e-9) == pytest.approx(0.95)


def test_pulses_are_counted():
    time = [index * 1e-9 for index in range(9)]
    values = [0, 1, 0, 0, 1, 1, 0, 1, 0]
    assert len(measure.pulses(time, values, 0.5)) == 3


def test_table_reads_back(tmp_path):
    table = measure.read_table(ramp_table(tmp_path / "w.txt", [(0, 0), (1e-9, 0.5), (2e-9, 1.0)]), ["v(bl)"])
    assert table["v(bl)"] == [0, 0.5, 1.0]


# WORST AND NEAREST PICKS IN BOTH ORDERS

def test_nearest_code_in_both_orders():
    target = 0.8
    assert measure.nearest([0.70, 0.78, 0.86, 0.95], target) == 1
    assert measure.nearest([0.95, 0.86, 0.78, 0.70], target) == 2


def test_worst_margin_and_error_in_both_orders():
    assert measure.worst([0.15, 0.11, 0.19]) == 0.11
    assert measure.worst([0.19, 0.11, 0.15]) == 0.11
    assert measure.worst([3.0, 12.0, 7.0], lowest=False) == 12.0
    assert measure.worst([12.0, 7.0, 3.0], lowest=False) == 12.0


def echoing_run(levels, codes=None):
    """A stand-in for ngspice.run that echoes the levels of the codes a bisection visits."""
    def run(text, folder, name, **kwargs):
        visited = codes if codes is not None else sorted(measure.rising_nearest(lambda code: levels[code], 8, 0.8)[1])
        return "".join(f"trim level{code} = {levels[code]}\ntrim stored{code} = 1.2\n" for code in visited)
    return run


def test_trim_search_picks_from_echoed_levels(monkeypatch, tmp_path):
    levels = [0.60, 0.66, 0.72, 0.78, 0.84, 0.90, 0.96, 1.02]
    monkeypatch.setattr(ngspice, "run", echoing_run(levels))
    found, stored, code = trim.search(1.2, tmp_path, "h", "n")
    assert code == 3
    assert found[3] == 0.78 and found[4] == 0.84 and len(found) <= 4
    assert stored[3] == 1.2


def test_trim_deck_bisects_in_one_session():
    text = trim.deck(1.2, "h", "n")
    assert sum(line.strip().startswith("tran ") for line in text.splitlines()) == 1 and "while low < high" in text
    assert "if $level < 0.8" in text and "sram_array" not in text


def test_bisection_picks_the_nearer_of_its_bracket_either_way():
    levels = [0.60, 0.66, 0.72, 0.78, 0.84, 0.90, 0.96, 1.02]
    assert measure.rising_nearest(lambda code: levels[code], 8, 0.79)[0] == 3
    assert measure.rising_nearest(lambda code: levels[code], 8, 0.83)[0] == 4
    assert measure.rising_nearest(lambda code: levels[code], 8, 0.50)[0] == 0
    assert measure.rising_nearest(lambda code: levels[code], 8, 1.50)[0] == 7


def test_bisection_simulates_the_middle_code_and_few_others():
    visited = []
    levels = [0.60, 0.66, 0.72, 0.78, 0.84, 0.90, 0.96, 1.02]

    def level_of(code):
        visited.append(code)
        return levels[code]

    measure.rising_nearest(level_of, 8, 0.70)
    assert visited[0] == 4 and len(visited) == len(set(visited)) <= 4


# MISSING AND GARBLED INPUTS FAIL

def test_truncated_waveform_fails():
    time = [0.0, 1e-9, 2e-9]
    values = [0.0, 0.3, 0.5]
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, values, 0.6, "rise")
    with pytest.raises(measure.MeasureError):
        measure.window_min(time, values, 0.5e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, values, 3e-9)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(bl)\n0 0\n1e-9 0.4 7\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(bl)"])
    path.write_text("time v(bl)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(bl)"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["v(bl)"])


def test_not_a_number_fails():
    with pytest.raises(measure.MeasureError):
        measure.nearest([0.7, math.nan], 0.8)
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_trim_run_missing_a_level_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: "trim stored4 = 1.2\n")
    with pytest.raises(ngspice.SimulationError):
        trim.search(1.2, tmp_path, "h", "n")


def test_trim_run_off_the_bisection_fails(monkeypatch, tmp_path):
    levels = [0.60, 0.66, 0.72, 0.78, 0.84, 0.90, 0.96, 1.02]
    monkeypatch.setattr(ngspice, "run", echoing_run(levels, codes=[4, 2]))
    with pytest.raises(ngspice.SimulationError):
        trim.search(1.2, tmp_path, "h", "n")
    monkeypatch.setattr(ngspice, "run", echoing_run(levels, codes=[4, 2, 3, 6]))
    with pytest.raises(ngspice.SimulationError):
        trim.search(1.2, tmp_path, "h", "n")


def test_levels_that_fall_with_the_code_fail():
    levels = [1.02, 0.96, 0.90, 0.84, 0.78, 0.72, 0.66, 0.60]
    with pytest.raises(measure.MeasureError):
        measure.rising_nearest(lambda code: levels[code], 8, 0.80)
    with pytest.raises(measure.MeasureError):
        measure.rising_nearest(lambda code: math.nan, 8, 0.80)


def test_garbled_echo_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.results("trim level0 = 0.8x\n", "trim")
